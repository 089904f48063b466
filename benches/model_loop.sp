sable-notch model block runs: two and a half clocks of the loop in test mode
.include spice/sable_notch.spice
.include benches/ports.inc

* test mode, input at vcm
vtest test_s 0 {vdd}
rtest test_s test 1k
vsig sig 0 0.9
rin sig vin 1k

* Dither held low, so I1 takes the same dither step every clock.
xloop vdd 0 vin vcm vrefp vrefn ibias clk test 0 y modulator_loop
cy y 0 55f

* I1 starts 0.31 V below vcm and I2 0.335 V above, so that x2 takes about +0.12 and -0.10 V
* at the first two ends of phi1, either side of vcm as in the relay, and the damping and
* I2's constant step are read where the relay swings. The comparator's first decision, on
* its hold capacitors, is high.
.ic v(xloop.v1)=0.59 v(xloop.vg1)=0.9 v(xloop.v2)=1.235 v(xloop.vg2)=0.9
.ic v(xloop.xcomp.gp)=1.2 v(xloop.xcomp.gn)=0.9

* the loop benches' integration method, so that the constants are those the loop runs see
.option method=gear

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
* the op-amps settle from the set start in the first phi1, then two whole clocks
save v(y) v(xloop.v1) v(xloop.v2)
tran 10n 428n
let x1 = v(xloop.v1)
let x2 = v(xloop.v2)
wrdata loop.txt y x1 x2
.endc
.end
