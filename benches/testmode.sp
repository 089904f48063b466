sable-notch test-mode bench: relay oscillation from rest with the test logic, 300 clocks, whole circuit
.include spice/sable_notch.spice
.include benches/ports.inc

* test_logic, run from its RTL with this bench's clk, rst_n and test (make netlists)
.include build/dither/testmode.inc

* mode
vtest test_s 0 {vdd}
rtest test_s test 1k

* input at vcm, which test mode selects inside the IP as well
vsig sig 0 0.9
rin sig vin 1k

xloop vdd 0 vin vcm vrefp vrefn ibias clk test dither y modulator_loop
cw_dither dither 0 20f
cy y 0 50f

* integrators start from rest, as after power-up
.ic v(xloop.v1)=0.9 v(xloop.vg1)=0.9 v(xloop.v2)=0.88 v(xloop.vg2)=0.9

* first decision
* The clock starts low, so the comparator evaluates from time zero on its hold capacitors.
* Those float in the operating point and leak to one voltage, which left the decision
* metastable until the first clock edge kicked it either way. They start at x2 and vcm,
* so the first decision sees x2 20 mV low and gives y low, as the cell's latch starts.
.ic v(xloop.xcomp.gp)=0.88 v(xloop.xcomp.gn)=0.9

.save v(y) v(xloop.v1) v(xloop.v2) v(vcm) v(dither) v(xloop.xcomp.latchc) v(xloop.xcomp.gp) v(xloop.xcomp.gn)
* The trapezoidal rule takes half the time points, but it drifts a few mV from a tight
* reference within about 120 clocks and then flips a marginal decision, so the
* whole-circuit runs use Gear (make method-check).
.option method=gear
.tran 10n 50.01u

.control
set wr_singlescale
set wr_vecnames
run
let v1 = v(xloop.v1)
let v2 = v(xloop.v2)
let latchc = v(xloop.xcomp.latchc)
let gp = v(xloop.xcomp.gp)
let gn = v(xloop.xcomp.gn)
wrdata testmode.txt y v1 v2 vcm dither latchc gp gn
.endc
.end
