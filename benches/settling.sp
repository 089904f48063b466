Integrator settling of the resonator core with both op-amps, 0.4 V steps

* supplies, references and bench sources
vsupply vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
iref vdd ibias 10u
rref vdd ibias 10meg

* Instance order as in modulator_loop, so that a mismatch sample draws the same
* devices as the loop benches do. The clock generator only takes its draws, on
* nets of its own. The dither and test plates take vcm.
xclock 0 idle_phi1 idle_phi1b idle_phi1d idle_phi1db idle_phi2 idle_phi2b idle_phi2d idle_phi2db
+ idle_latch vdd 0 clock_gen
xbias ibias ib1 ib2 vdd 0 bias_tree
xop1 vcm vg1 v1 ib1 vdd 0 opamp
xop2 vcm vg2 v2 ib2 vdd 0 opamp
xcore vin vcm v1 vg1 v2 vg2 dac1 dac2 vcm vcm test testb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 resonator_core
xcomp v2 vcm latch y yb vdd 0 comparator

* wiring between the blocks, as estimated in modulator_loop
cw_v1 v1 0 50f
cw_v2 v2 0 50f
cw_vg1 vg1 0 15f
cw_vg2 vg2 0 15f

* normal mode
vtest test 0 0
vtestb testb 0 {vdd}

* Stand-in, not the loop: the phases below come from PWL sources and the DAC
* plates from ideal levels through 50 ohm, where the loop runs them from
* clock_gen and through feedback_dac's switches. This bench has not been rebuilt
* on those two blocks yet, and signoff/pending lists that as
* settling_on_clock_gen. What differs: clock_gen delays each late phase through
* one poly RC on both edges, so in the loop phi1d and phi2d also rise late, and
* the window from the late phase's rise to the early phase's fall is shorter
* than here (the clocks bench does not measure that rising delay, so the
* difference is not known). The plate levels sit a few mV off the ideal ratios
* (see the plate sources), which plates switched to vrefp and vrefn can't do.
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

* comparator clock, phi1d inverted half a nanosecond late
vlatch latch_src 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 16.0000n 0 93.3333n 0
+ 94.3333n {vdd} 181.6667n {vdd} 182.6667n 0 260.0000n 0
+ 261.0000n {vdd} 348.3333n {vdd} 349.3333n 0 426.6667n 0
+ 427.6667n {vdd} 515.0000n {vdd} 516.0000n 0 593.3333n 0
+ 594.3333n {vdd})
rlatch latch_src latch 100

* Plate sources, stepped between phases
* I2 samples V1 through k2, so it can move 0.4 V only while V1 sits at the
* edge of the swing. V1 runs 0.9, 0.5, 0.9, 1.3, 0.9 at the ends of phi2, and
* V2 runs 1.1, 0.7, 0.7, 1.1 at the ends of phi1, holding while V1 is at vcm.
* The levels are a few mV off the ideal ratios, so that every judged step of the
* extracted core stays within 2% of 0.4 V at all four corners despite switch charge.
vvin vin_src 0 pwl(
+ 0.0000n 0.4435 132.8333n 0.4435 133.8333n 1.3610 299.5000n 1.3610
+ 300.5000n 1.3633 466.1667n 1.3633 467.1667n 0.4516)
rvin vin_src vin 1k
vdac1 dac1_src 0 pwl(
+ 0.0000n 1.3 216.1667n 1.3 217.1667n 0.5 549.5000n 0.5
+ 550.5000n 1.3)
rdac1 dac1_src dac1 50
vdac2 dac2_src 0 pwl(
+ 0.0000n 0.8937 132.8333n 0.8937 133.8333n 1.3781 299.5000n 1.3781
+ 300.5000n 0.9013 466.1667n 0.9013 467.1667n 0.4254)
rdac2 dac2_src dac2 50

* I1 starts at vcm and I2 0.2 V above it, with their virtual grounds at vcm.
.ic v(v1)=0.9 v(vg1)=0.9 v(v2)=1.1 v(vg2)=0.9

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.save v(v1) v(v2) v(vg1) v(vg2)

.control
tran 0.05n 676.6667n 0 0.05n

* Each phase is judged against its output where the virtual-ground switch starts
* to open, because the opening kick is the next phase's business. The step is
* taken from where the phase edge starts, since the output already moves within
* the edge. Slew is the steepest output slope from 3 ns into the phase, after
* the switch kick.
let worst1 = 0
let worst2 = 0
let slew1 = 1e6
let slew2 = 1e6
let failed = 0

meas tran v_start find v(v1) at = 264.5000n
meas tran v_end find v(v1) at = 340.8333n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(v1) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 265.0000n to = 340.8333n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 265.0000
echo "I1 up from 0.5 V: step $&step V, settled after $&settle ns"
if settle > worst1
  let worst1 = settle
end
let rate = abs(deriv(v(v1)))
meas tran slew_max max rate from = 268.0000n to = 295.0000n
let slew = slew_max/1e6
if slew < slew1
  let slew1 = slew
end

meas tran v_start find v(v1) at = 431.1667n
meas tran v_end find v(v1) at = 507.5000n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(v1) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 431.6667n to = 507.5000n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 431.6667
echo "I1 up from 0.9 V: step $&step V, settled after $&settle ns"
if settle > worst1
  let worst1 = settle
end
let rate = abs(deriv(v(v1)))
meas tran slew_max max rate from = 434.6667n to = 461.6667n
let slew = slew_max/1e6
if slew < slew1
  let slew1 = slew
end

meas tran v_start find v(v1) at = 597.8333n
meas tran v_end find v(v1) at = 674.1667n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(v1) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 598.3333n to = 674.1667n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 598.3333
echo "I1 down from 1.3 V: step $&step V, settled after $&settle ns"
if settle > worst1
  let worst1 = settle
end
let rate = abs(deriv(v(v1)))
meas tran slew_max max rate from = 601.3333n to = 628.3333n
let slew = slew_max/1e6
if slew < slew1
  let slew1 = slew
end

meas tran v_start find v(v2) at = 181.1667n
meas tran v_end find v(v2) at = 257.5000n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(v2) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 181.6667n to = 257.5000n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 181.6667
echo "I2 down from 1.1 V: step $&step V, settled after $&settle ns"
if settle > worst2
  let worst2 = settle
end
let rate = abs(deriv(v(v2)))
meas tran slew_max max rate from = 184.6667n to = 211.6667n
let slew = slew_max/1e6
if slew < slew2
  let slew2 = slew
end

meas tran v_start find v(v2) at = 514.5000n
meas tran v_end find v(v2) at = 590.8333n
let step = v_end - v_start
let band = 0.001*abs(step)
let distance = abs(v(v2) - v_end)
let t_last = -1
meas tran t_last when distance = $&band cross = last from = 515.0000n to = 590.8333n
if t_last < 0 | abs(abs(step) - 0.4) > 0.008
  let failed = 1
end
let settle = t_last*1e9 - 515.0000
echo "I2 up from 0.7 V: step $&step V, settled after $&settle ns"
if settle > worst2
  let worst2 = settle
end
let rate = abs(deriv(v(v2)))
meas tran slew_max max rate from = 518.0000n to = 545.0000n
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
