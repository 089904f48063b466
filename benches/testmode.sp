sable-notch test-mode bench: relay oscillation from rest with the test logic, 300 clocks, whole circuit
.include spice/sable_notch.spice
.include benches/ports.inc

* mode and reset
vtest test_s 0 {vdd}
rtest test_s test 1k
vrst rst_s 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_s rst_n 1k

* input at vcm, which test mode selects inside the IP as well
vsig sig 0 0.9
rin sig vin 1k

xdut vdd 0 vin vcm vrefp vrefn ibias clk test rst_n y sable_notch
cy y 0 50f

* integrators start from rest, as after power-up
.ic v(xdut.xloop.v1)=0.9 v(xdut.xloop.vg1)=0.9 v(xdut.xloop.v2)=0.9 v(xdut.xloop.vg2)=0.9

.save v(y) v(xdut.xloop.v1) v(xdut.xloop.v2)
* Trapezoidal integration rings on the comparator clock at this step and flips
* decisions of up to tens of mV, so the whole-circuit runs use Gear.
.option method=gear
.tran 10n 50.01u

.control
set wr_singlescale
set wr_vecnames
run
let v1 = v(xdut.xloop.v1)
let v2 = v(xdut.xloop.v2)
wrdata testmode.txt y v1 v2
.endc
.end
