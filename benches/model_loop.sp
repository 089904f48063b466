sable-notch model block runs: a clock and a half of the loop in test mode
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

* The operating point is phi2, with every plate already on its phi2 net, so the first
* phi1 is a whole I2 update from these states. I1 starts 0.3 V below vcm and I2 0.3 V
* above, so that x2 takes two values far apart and the damping can be told from I2's
* constant step. The comparator's first decision, on its hold capacitors, is high.
.ic v(xloop.v1)=0.6 v(xloop.vg1)=0.9 v(xloop.v2)=1.2 v(xloop.vg2)=0.9
.ic v(xloop.xcomp.gp)=1.2 v(xloop.xcomp.gn)=0.9

* the loop benches' integration method, so that the constants are those the loop runs see
.option method=gear

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
* one I2 update from the start, then a whole clock
save v(y) v(xloop.v1) v(xloop.v2)
tran 10n 261n
let x1 = v(xloop.v1)
let x2 = v(xloop.v2)
wrdata loop.txt y x1 x2
.endc
.end
