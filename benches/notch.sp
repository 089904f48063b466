sable-notch notch bench: resonator state matrix from 24 idle clocks of the loop
.include spice/sable_notch.spice
.include benches/ports.inc

* mode and input
vtest test_s 0 0
rtest test_s test 1k
vsig sig 0 0.9
rin sig vin 1k

* the loop alone, with the dither parked as in normal mode
xloop vdd 0 vin vcm vrefp vrefn ibias clk test 0 y modulator_loop
cy y 0 55f

.ic v(xloop.v1)=0.9 v(xloop.vg1)=0.9 v(xloop.v2)=0.9 v(xloop.vg2)=0.9

.save v(y) v(xloop.v1) v(xloop.v2)
* Gear, because trapezoidal ringing on the comparator clock can glitch a decision
* after the instant at which the fit samples y.
.option method=gear
.tran 1n 4.3u

.control
set wr_singlescale
set wr_vecnames
run
let x1 = v(xloop.v1)
let x2 = v(xloop.v2)
wrdata notch.txt y x1 x2
.endc
.end
