sable-notch loop fit bench: resonator state matrix from 12 clocks of the loop ringing down from a set start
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

* I1 starts 0.3 V above vcm. From rest the nominal loop falls straight into a
* six-clock limit cycle, and its few distinct states leave the fit at the mercy of
* numerical noise. The ring-down passes through new states every clock.
.ic v(xloop.v1)=1.2 v(xloop.vg1)=0.9 v(xloop.v2)=0.9 v(xloop.vg2)=0.9

.save v(y) v(xloop.v1) v(xloop.v2)
* Gear, because trapezoidal ringing on the comparator clock can glitch a decision
* after the instant at which the fit samples y. At the default reltol the fitted
* notch moved by up to 0.05% against reltol=1e-4, mostly through the time step,
* because reltol=1e-4 with default-sized steps (trtol=70) was as far off. reltol=1e-4
* doubles the time points, so the run stops after the 12 clocks that the fit uses.
.option method=gear reltol=1e-4
.tran 1n 2u

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
run
let x1 = v(xloop.v1)
let x2 = v(xloop.v2)
wrdata notch.txt y x1 x2

* mismatch draws of one device in each block, for the loop fit bench to compare. The core
* has none, because its extraction renumbers the devices and ngspice can't find them by name.
let clock_first = @m.xloop.xclock.xinan.msky130_fd_pr__nfet_01v8[delvto]
let clock_delay_cap = @c.xloop.xclock.xcd2.c1[capacitance]
let bias_first = @m.xloop.xbias.xrefhi.msky130_fd_pr__nfet_01v8[delvto]
let bias_last = @m.xloop.xbias.xout2lo.msky130_fd_pr__pfet_01v8_lvt[delvto]
let opamp1_input = @m.xloop.xop1.xin1.msky130_fd_pr__nfet_01v8[delvto]
let opamp1_miller = @c.xloop.xop1.xmiller4.c1[capacitance]
let opamp2_input = @m.xloop.xop2.xin2.msky130_fd_pr__nfet_01v8[delvto]
print clock_first clock_delay_cap bias_first bias_last opamp1_input opamp1_miller > draws.txt
print opamp2_input >> draws.txt
.endc
.end
