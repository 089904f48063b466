sable-notch tone run: 455 kHz at -6 dBFS through 1 kohm, 450 clocks, whole circuit
.include spice/sable_notch.spice
.include benches/ports.inc

* test_logic, run from its RTL with this bench's clk, rst_n and test (make netlists)
.include build/dither/normal.inc

* mode
vtest test_s 0 0
rtest test_s test 1k

* -6 dBFS tone, full scale is 0.4 V about vcm
vsig sig 0 sin(0.9 0.2 455k)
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

.save v(y) v(vdd) i(vdd) v(vcm) v(vcm_s) v(vrefp) v(vrefp_s) v(vrefn) v(vrefn_s) v(ibias) v(clk) v(clk_s) v(xloop.v1) v(xloop.v2)
* The trapezoidal rule takes half the time points, but it drifts a few mV from a tight
* reference within about 120 clocks and then flips a marginal decision, so the
* whole-circuit runs use Gear (make method-check).
.option method=gear
.tran 10n 75.1u

.control
set wr_singlescale
set wr_vecnames
run
let pwr = v(vdd)*(-i(vdd)) + v(vcm)*(v(vcm_s)-v(vcm))/50 + v(vrefp)*(v(vrefp_s)-v(vrefp))/50 + v(vrefn)*(v(vrefn_s)-v(vrefn))/50 + v(ibias)*(10u+(v(vdd)-v(ibias))/10meg) + v(clk)*(v(clk_s)-v(clk))/100
meas tran pavg avg pwr from=8.3333u to=75u
let power_mw = pavg*1000
echo "power_mw = $&power_mw" > power.txt
let v1 = v(xloop.v1)
let v2 = v(xloop.v2)
wrdata tone.txt y v1 v2
.endc
.end
