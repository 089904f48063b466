Integrator settling, I1 and I2 clocked in their own networks

* supplies, references and bench sources
vsupply vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
iref vdd ibias 10u
rref vdd ibias 10meg

* Phases at 6 MHz with 5 ns non-overlap, the delayed ones falling 2 ns late.
* The run opens in a short phi2, so the k2 branch holds a defined sample
* before the first phi1.
vphi1 phi1_src 0 pwl(
+ 0.0000n 0 14.5000n 0 15.5000n {vdd} 90.8333n {vdd}
+ 91.8333n 0 181.1667n 0 182.1667n {vdd} 257.5000n {vdd}
+ 258.5000n 0 347.8333n 0 348.8333n {vdd} 424.1667n {vdd}
+ 425.1667n 0 514.5000n 0 515.5000n {vdd} 590.8333n {vdd}
+ 591.8333n 0)
rphi1 phi1_src phi1 100
vphi1b phi1b_src 0 pwl(
+ 0.0000n {vdd} 14.5000n {vdd} 15.5000n 0 90.8333n 0
+ 91.8333n {vdd} 181.1667n {vdd} 182.1667n 0 257.5000n 0
+ 258.5000n {vdd} 347.8333n {vdd} 348.8333n 0 424.1667n 0
+ 425.1667n {vdd} 514.5000n {vdd} 515.5000n 0 590.8333n 0
+ 591.8333n {vdd})
rphi1b phi1b_src phi1b 100
vphi1d phi1d_src 0 pwl(
+ 0.0000n 0 14.5000n 0 15.5000n {vdd} 92.8333n {vdd}
+ 93.8333n 0 181.1667n 0 182.1667n {vdd} 259.5000n {vdd}
+ 260.5000n 0 347.8333n 0 348.8333n {vdd} 426.1667n {vdd}
+ 427.1667n 0 514.5000n 0 515.5000n {vdd} 592.8333n {vdd}
+ 593.8333n 0)
rphi1d phi1d_src phi1d 100
vphi1db phi1db_src 0 pwl(
+ 0.0000n {vdd} 14.5000n {vdd} 15.5000n 0 92.8333n 0
+ 93.8333n {vdd} 181.1667n {vdd} 182.1667n 0 259.5000n 0
+ 260.5000n {vdd} 347.8333n {vdd} 348.8333n 0 426.1667n 0
+ 427.1667n {vdd} 514.5000n {vdd} 515.5000n 0 592.8333n 0
+ 593.8333n {vdd})
rphi1db phi1db_src phi1db 100
vphi2 phi2_src 0 pwl(
+ 0.0000n {vdd} 7.5000n {vdd} 8.5000n 0 97.8333n 0
+ 98.8333n {vdd} 174.1667n {vdd} 175.1667n 0 264.5000n 0
+ 265.5000n {vdd} 340.8333n {vdd} 341.8333n 0 431.1667n 0
+ 432.1667n {vdd} 507.5000n {vdd} 508.5000n 0 597.8333n 0
+ 598.8333n {vdd} 674.1667n {vdd} 675.1667n 0)
rphi2 phi2_src phi2 100
vphi2b phi2b_src 0 pwl(
+ 0.0000n 0 7.5000n 0 8.5000n {vdd} 97.8333n {vdd}
+ 98.8333n 0 174.1667n 0 175.1667n {vdd} 264.5000n {vdd}
+ 265.5000n 0 340.8333n 0 341.8333n {vdd} 431.1667n {vdd}
+ 432.1667n 0 507.5000n 0 508.5000n {vdd} 597.8333n {vdd}
+ 598.8333n 0 674.1667n 0 675.1667n {vdd})
rphi2b phi2b_src phi2b 100
vphi2d phi2d_src 0 pwl(
+ 0.0000n {vdd} 9.5000n {vdd} 10.5000n 0 97.8333n 0
+ 98.8333n {vdd} 176.1667n {vdd} 177.1667n 0 264.5000n 0
+ 265.5000n {vdd} 342.8333n {vdd} 343.8333n 0 431.1667n 0
+ 432.1667n {vdd} 509.5000n {vdd} 510.5000n 0 597.8333n 0
+ 598.8333n {vdd} 676.1667n {vdd} 677.1667n 0)
rphi2d phi2d_src phi2d 100
vphi2db phi2db_src 0 pwl(
+ 0.0000n 0 9.5000n 0 10.5000n {vdd} 97.8333n {vdd}
+ 98.8333n 0 176.1667n 0 177.1667n {vdd} 264.5000n {vdd}
+ 265.5000n 0 342.8333n 0 343.8333n {vdd} 431.1667n {vdd}
+ 432.1667n 0 509.5000n 0 510.5000n {vdd} 597.8333n {vdd}
+ 598.8333n 0 676.1667n 0 677.1667n {vdd})
rphi2db phi2db_src phi2db 100

* Plate sources are stepped between phases so that every integrating phase
* moves its output by 0.4 V about vcm, alternating up and down. vin and x1
* sit 16 mV and 5 mV high to cancel the switch charge, which otherwise walks
* each output down by about 7 mV and 3.5 mV a clock.
vvin vin_src 0 pwl(
+ 0.0000n 1.227444 132.8333n 1.227444 133.8333n 0.605222 299.5000n 0.605222
+ 300.5000n 1.227444 466.1667n 1.227444 467.1667n 0.605222 632.8333n 0.605222
+ 633.8333n 1.227444)
rvin vin_src vin 1k
vx2 x2_src 0 pwl(
+ 0.0000n 0.5 216.1667n 0.5 217.1667n 1.3 382.8333n 1.3
+ 383.8333n 0.5 549.5000n 0.5 550.5000n 1.3)
rx2 x2_src x2 50
vdac1 dac1_src 0 pwl(
+ 0.0000n 0.5 216.1667n 0.5 217.1667n 1.3 382.8333n 1.3
+ 383.8333n 0.5 549.5000n 0.5 550.5000n 1.3)
rdac1 dac1_src dac1 50
vx1 x1_src 0 pwl(
+ 0.0000n 1.333821 49.5000n 1.333821 50.5000n 0.476679 216.1667n 0.476679
+ 217.1667n 1.333821 382.8333n 1.333821 383.8333n 0.476679 549.5000n 0.476679
+ 550.5000n 1.333821)
rx1 x1_src x1 50
vdac2 dac2_src 0 pwl(
+ 0.0000n 0.5 132.8333n 0.5 133.8333n 1.3 299.5000n 1.3
+ 300.5000n 0.5 466.1667n 0.5 467.1667n 1.3 632.8333n 1.3
+ 633.8333n 0.5)
rdac2 dac2_src dac2 50

.subckt tg_large a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends tg_large

.subckt tg_small a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends tg_small

* unit arrays, c0 top plate toward the virtual ground
.subckt units6 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends units6

.subckt units7 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends units7

.subckt units9 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc9 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends units9

.subckt units14 top bottom
xa top bottom units7
xb top bottom units7
.ends units14

.subckt units21 top bottom
xa top bottom units7
xb top bottom units7
xc top bottom units7
.ends units21

* bias
xbias ibias ib1 ib2 vdd 0 bias_tree

* I1, integrating in phi2
xamp1 vcm vg1 out1 ib1 vdd 0 opamp
cwire_vg1 vg1 0 30f
cwire_out1 out1 0 50f
xint1 vg1 out1 units21

* input branch b, samples vin in phi1
xb_vg b_top vg1 phi2 phi2b vdd 0 tg_large
xb_rst b_top vcm phi1 phi1b vdd 0 tg_large
xb_cap b_top b_bot units9
xb_cm b_bot vcm phi2d phi2db vdd 0 tg_large
xb_in b_bot vin phi1d phi1db vdd 0 tg_large

* DAC branch a1
xa1_vg a1_top vg1 phi2 phi2b vdd 0 tg_small
xa1_rst a1_top vcm phi1 phi1b vdd 0 tg_small
xa1_cap a1_top a1_bot units7
xa1_ref a1_bot dac1 phi2d phi2db vdd 0 tg_small
xa1_cm a1_bot vcm phi1d phi1db vdd 0 tg_small

* resonator branch k1, inverting from x2
xk1_vg k1_top vg1 phi2 phi2b vdd 0 tg_small
xk1_rst k1_top vcm phi1 phi1b vdd 0 tg_small
xk1_cap k1_top k1_bot units7
xk1_x2 k1_bot x2 phi2d phi2db vdd 0 tg_small
xk1_cm k1_bot vcm phi1d phi1db vdd 0 tg_small

* load on x1: I2's k2 branch, its virtual ground held at vcm
xk2s_pl k2s_bot out1 phi2d phi2db vdd 0 tg_large
xk2s_cmp k2s_bot vcm phi1d phi1db vdd 0 tg_large
xk2s_cap k2s_top k2s_bot units14
xk2s_cm k2s_top vcm phi2 phi2b vdd 0 tg_large
xk2s_vg k2s_top vcm phi1 phi1b vdd 0 tg_large

* I2, integrating in phi1
xamp2 vcm vg2 out2 ib2 vdd 0 opamp
cwire_vg2 vg2 0 30f
cwire_out2 out2 0 50f
ccomp out2 0 20f
xint2 vg2 out2 units21

* resonator branch k2, samples x1 in phi2
xk2_vg k2_top vg2 phi1 phi1b vdd 0 tg_large
xk2_cm k2_top vcm phi2 phi2b vdd 0 tg_large
xk2_cap k2_top k2_bot units14
xk2_pl k2_bot vcm phi1d phi1db vdd 0 tg_large
xk2_x1 k2_bot x1 phi2d phi2db vdd 0 tg_large

* DAC branch a2
xa2_vg a2_top vg2 phi1 phi1b vdd 0 tg_small
xa2_rst a2_top vcm phi2 phi2b vdd 0 tg_small
xa2_cap a2_top a2_bot units6
xa2_ref a2_bot dac2 phi1d phi1db vdd 0 tg_small
xa2_cm a2_bot vcm phi2d phi2db vdd 0 tg_small

* load on x2: I1's k1 branch, its virtual ground held at vcm
xk1s_x2 k1s_bot out2 phi2d phi2db vdd 0 tg_small
xk1s_cm k1s_bot vcm phi1d phi1db vdd 0 tg_small
xk1s_cap k1s_top k1s_bot units7
xk1s_vg k1s_top vcm phi2 phi2b vdd 0 tg_small
xk1s_rst k1s_top vcm phi1 phi1b vdd 0 tg_small

* Both integrators start 0.2 V below vcm with their virtual grounds at vcm.
.ic v(out1)=0.7 v(vg1)=0.9 v(out2)=0.7 v(vg2)=0.9

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.save v(out1) v(out2) v(vg1) v(vg2)

.control
tran 0.05n 676.6667n 0 0.05n

* Each phase is judged against its output where the virtual-ground switch starts
* to open, because the opening kick is the next phase's business. Slew is
* the steepest output slope from 3 ns into the phase, after the switch kick.
let worst1 = 0
let worst2 = 0
let slew1 = 1e6
let slew2 = 1e6
let failed = 0

meas tran v_start find v(out1) at = 265.0000n
meas tran v_end find v(out1) at = 340.8333n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(out1) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 265.0000n to = 340.8333n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 265.0000
echo "I1 down: step $&step V, settled after $&settle ns"
if settle > worst1
  let worst1 = settle
end
let rate = abs(deriv(v(out1)))
meas tran slew_max max rate from = 268.0000n to = 295.0000n
let slew = slew_max/1e6
if slew < slew1
  let slew1 = slew
end

meas tran v_start find v(out1) at = 431.6667n
meas tran v_end find v(out1) at = 507.5000n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(out1) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 431.6667n to = 507.5000n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 431.6667
echo "I1 up: step $&step V, settled after $&settle ns"
if settle > worst1
  let worst1 = settle
end
let rate = abs(deriv(v(out1)))
meas tran slew_max max rate from = 434.6667n to = 461.6667n
let slew = slew_max/1e6
if slew < slew1
  let slew1 = slew
end

meas tran v_start find v(out2) at = 181.6667n
meas tran v_end find v(out2) at = 257.5000n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(out2) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 181.6667n to = 257.5000n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 181.6667
echo "I2 down: step $&step V, settled after $&settle ns"
if settle > worst2
  let worst2 = settle
end
let rate = abs(deriv(v(out2)))
meas tran slew_max max rate from = 184.6667n to = 211.6667n
let slew = slew_max/1e6
if slew < slew2
  let slew2 = slew
end

meas tran v_start find v(out2) at = 348.3333n
meas tran v_end find v(out2) at = 424.1667n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(out2) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 348.3333n to = 424.1667n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 348.3333
echo "I2 up: step $&step V, settled after $&settle ns"
if settle > worst2
  let worst2 = settle
end
let rate = abs(deriv(v(out2)))
meas tran slew_max max rate from = 351.3333n to = 378.3333n
let slew = slew_max/1e6
if slew < slew2
  let slew2 = slew
end

if failed = 1
  echo "error: a step was off 0.4 V by more than 2% or never entered its band"
  quit 1
end
echo "I1 in phi2"
let settle_ns = worst1
let slew_v_per_us = slew1
print settle_ns
print slew_v_per_us
echo "I2 in phi1"
let settle_ns = worst2
let slew_v_per_us = slew2
print settle_ns
print slew_v_per_us
.endc
.end
