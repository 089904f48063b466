* sable-notch coefficient circuit: the loop's blocks, their supplies and the phase lines set by selects

* Instance order as in modulator_loop up to the core, so that a mismatch sample
* draws the same devices as the loop benches do. The clock generator only takes
* its draws, on nets of its own.
.subckt coefficient_core vdd vss vin vcm ibias inn1 out1 inn2 out2 v1 vg1 v2 vg2
+ dac1 dac2 dact dith test testb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
xclock vss idle_phi1 idle_phi1b idle_phi1d idle_phi1db idle_phi2 idle_phi2b idle_phi2d idle_phi2db
+ idle_latch vdd vss clock_gen

* The idle clock generator's poly RC nodes made every operating point fall back to gmin
* stepping at ss_hot (17 s a run against 4 s), so they start where they settle with clk low.
.nodeset v(xclock.d1)=0 v(xclock.d2)={vdd} v(xclock.f1)={vdd} v(xclock.f2)=0
xbias ibias ib1 ib2 vdd vss bias_tree
xop1 vcm inn1 out1 ib1 vdd vss opamp
xop2 vcm inn2 out2 ib2 vdd vss opamp
xcore vin vcm v1 vg1 v2 vg2 dac1 dac2 dact dith test testb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss resonator_core
.ends coefficient_core

* supply, reference and bias as in the loop benches
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias vdd ibias 10u
ribias vdd ibias 10meg

* normal mode
vtest test 0 0
vtestb testb 0 {vdd}

* phase lines, each pair set by one select source
vsel1 sel1 0 0
vsel1d sel1d 0 0
vsel2 sel2 0 0
vsel2d sel2d 0 0
bphi1 phi1 0 v = v(sel1)*v(vdd)
bphi1b phi1b 0 v = (1 - v(sel1))*v(vdd)
bphi1d phi1d 0 v = v(sel1d)*v(vdd)
bphi1db phi1db 0 v = (1 - v(sel1d))*v(vdd)
bphi2 phi2 0 v = v(sel2)*v(vdd)
bphi2b phi2b 0 v = (1 - v(sel2))*v(vdd)
bphi2d phi2d 0 v = v(sel2d)*v(vdd)
bphi2db phi2db 0 v = (1 - v(sel2d))*v(vdd)
