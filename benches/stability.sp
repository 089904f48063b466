Loop gain of both op-amps in the resonator core, switches set as in each integrating phase

* The integrators have no dc feedback, so a 1e12 H inductor from each output to
* its virtual ground sets the operating point and is open at every frequency
* swept. The loop is cut at the op-amp's inverting pin and measured by Tian's
* method, a voltage and a current injection, which needs no impedance ratio.

* supplies and references
vsupply vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
vvrefp vrefp_src 0 1.3
rvrefp vrefp_src vrefp 50
vvin vin_src 0 0.9
rvin vin_src vin 1k
iref vdd ibias 10u
rref vdd ibias 10meg

* Instance order as in modulator_loop, so that a mismatch sample draws the same
* devices as the loop benches do. The clock generator only takes its draws, on
* nets of its own. Both DAC plates take vrefp, the dither and test plates vcm.
xclock 0 idle_phi1 idle_phi1b idle_phi1d idle_phi1db idle_phi2 idle_phi2b idle_phi2d idle_phi2db
+ idle_latch vdd 0 clock_gen
xbias ibias ib1 ib2 vdd 0 bias_tree
xop1 vcm inn1 v1 ib1 vdd 0 opamp
xop2 vcm inn2 v2 ib2 vdd 0 opamp
xcore vin vcm v1 vg1 v2 vg2 vrefp vrefp vcm vcm test testb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 resonator_core
xcomp v2 vcm latch y yb vdd 0 comparator

* wiring between the blocks, as estimated in modulator_loop
cw_v1 v1 0 50f
cw_v2 v2 0 50f
cw_vg1 vg1 0 15f
cw_vg2 vg2 0 15f

* loop cuts, I1 between inn1 and vg1, I2 between inn2 and vg2
vprobe1 inn1 vg1 dc 0 ac 0
iprobe1 0 vg1 dc 0 ac 0
ldc1 v1 vg1 1e12
vprobe2 inn2 vg2 dc 0 ac 0
iprobe2 0 vg2 dc 0 ac 0
ldc2 v2 vg2 1e12

* normal mode
vtest test 0 0
vtestb testb 0 {vdd}

* phase lines, each pair set by one select source; the comparator samples in phi1
vsel1 sel1 0 0
vsel1d sel1d 0 0
vsel2 sel2 0 1
vsel2d sel2d 0 1
bphi1 phi1 0 v = v(sel1)*v(vdd)
bphi1b phi1b 0 v = (1 - v(sel1))*v(vdd)
bphi1d phi1d 0 v = v(sel1d)*v(vdd)
bphi1db phi1db 0 v = (1 - v(sel1d))*v(vdd)
bphi2 phi2 0 v = v(sel2)*v(vdd)
bphi2b phi2b 0 v = (1 - v(sel2))*v(vdd)
bphi2d phi2d 0 v = v(sel2d)*v(vdd)
bphi2db phi2db 0 v = (1 - v(sel2d))*v(vdd)
blatch latch 0 v = (1 - v(sel1d))*v(vdd)

.control
* I1 integrating in phi2, I2 holding: voltage then current injection
op
print v(v1) v(v2) v(vg1) v(vg2) v(ib1) v(ib2)
alter @vprobe1[acmag] = 1
ac dec 100 10 2g
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 100 10 2g
alter @iprobe1[acmag] = 0

* I2 integrating in phi1, I1 holding
alter vsel2 dc = 0
alter vsel2d dc = 0
alter vsel1 dc = 1
alter vsel1d dc = 1
op
print v(v1) v(v2) v(vg1) v(vg2) v(ib1) v(ib2)
alter @vprobe2[acmag] = 1
ac dec 100 10 2g
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 100 10 2g

* Tian's loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac4
let tv1 = -ac1.v(vg1)/ac1.v(inn1)
let fwd1 = -ac2.vprobe1#branch
let ti1 = (1 - fwd1)/fwd1
let loop1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let gain1 = -ac1.v(v1)/ac1.v(inn1)
let tv2 = -ac3.v(vg2)/ac3.v(inn2)
let fwd2 = -ac4.vprobe2#branch
let ti2 = (1 - fwd2)/fwd2
let loop2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let gain2 = -ac3.v(v2)/ac3.v(inn2)

let loop1_db = db(loop1)
let loop1_deg = 180/pi*cph(loop1)
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
let gain1_db = db(gain1)
let gain2_db = db(gain2)

* each crossing is preset, so a measure that misses is seen
let cross1 = -1
let cross2 = -1
meas ac cross1 when loop1_db = 0 fall = 1
meas ac cross2 when loop2_db = 0 fall = 1
let npoints = length(frequency)
let ok = 1
if cross1 <= 0 | cross2 <= 0
  let ok = 0
end
* Negative feedback is judged at 1 kHz, because off-switch leakage on the virtual
* ground sets a zero of a few hertz at the cold corner, which tilts the phase at 10 Hz.
meas ac sign1 find loop1_deg at = 1e3
meas ac sign2 find loop2_deg at = 1e3
if abs(sign1) > 45 | abs(sign2) > 45
  let ok = 0
end
if loop1_db[npoints-1] > -10 | loop2_db[npoints-1] > -10
  let ok = 0
end
if ok = 0
  echo "error: a loop gain crossing was not found or the loop is not negative feedback"
  quit 1
end
meas ac phase1 find loop1_deg at = cross1
meas ac phase2 find loop2_deg at = cross2

echo "I1 in phi2"
let phase_margin_deg = 180 + phase1
let unity_gain_mhz = cross1/1e6
let dc_gain_db = gain1_db[0]
print phase_margin_deg
print unity_gain_mhz
print dc_gain_db
echo "I2 in phi1"
let phase_margin_deg = 180 + phase2
let unity_gain_mhz = cross2/1e6
let dc_gain_db = gain2_db[0]
print phase_margin_deg
print unity_gain_mhz
print dc_gain_db

* Holding loops, no row of their own. In its hold phase each op-amp is closed
* by its integrating capacitor alone, nearly a follower, so that loop runs
* about twice as fast as the integrating one and can have the least margin.
alter @iprobe2[acmag] = 0
alter @vprobe1[acmag] = 1
ac dec 100 10 2g
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 100 10 2g
alter @iprobe1[acmag] = 0
alter vsel1 dc = 0
alter vsel1d dc = 0
alter vsel2 dc = 1
alter vsel2d dc = 1
op
alter @vprobe2[acmag] = 1
ac dec 100 10 2g
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 100 10 2g

let tv1 = -ac5.v(vg1)/ac5.v(inn1)
let fwd1 = -ac6.vprobe1#branch
let ti1 = (1 - fwd1)/fwd1
let hold1_db = db((tv1*ti1 - 1)/(tv1 + ti1 + 2))
let hold1_deg = 180/pi*cph((tv1*ti1 - 1)/(tv1 + ti1 + 2))
let tv2 = -ac7.v(vg2)/ac7.v(inn2)
let fwd2 = -ac8.vprobe2#branch
let ti2 = (1 - fwd2)/fwd2
let hold2_db = db((tv2*ti2 - 1)/(tv2 + ti2 + 2))
let hold2_deg = 180/pi*cph((tv2*ti2 - 1)/(tv2 + ti2 + 2))
let hold_cross1 = -1
let hold_cross2 = -1
meas ac hold_cross1 when hold1_db = 0 fall = 1
meas ac hold_cross2 when hold2_db = 0 fall = 1
if hold_cross1 <= 0 | hold_cross2 <= 0
  echo "error: a holding loop's gain crossing was not found"
  quit 1
end
meas ac hold_phase1 find hold1_deg at = hold_cross1
meas ac hold_phase2 find hold2_deg at = hold_cross2
echo "I1 holding in phi1"
let hold_margin_deg = 180 + hold_phase1
let hold_unity_gain_mhz = hold_cross1/1e6
print hold_margin_deg
print hold_unity_gain_mhz
echo "I2 holding in phi2"
let hold_margin_deg = 180 + hold_phase2
let hold_unity_gain_mhz = hold_cross2/1e6
print hold_margin_deg
print hold_unity_gain_mhz
.endc
.end
