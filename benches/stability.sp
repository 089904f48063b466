Loop gain of both op-amps in their integrating-phase networks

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

* switches held by dc gates
von on 0 {vdd}
voff off 0 0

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

* I1 in phi2: loop cut between inn1 and vg1
xamp1 vcm inn1 out1 ib1 vdd 0 opamp
vprobe1 inn1 vg1 dc 0 ac 0
iprobe1 0 vg1 dc 0 ac 0
ldc1 out1 vg1 1e12
cwire_vg1 vg1 0 30f
xint1 vg1 out1 units21

* input branch b, plate at vcm
xb_vg b_top vg1 on off vdd 0 tg_large
xb_rst b_top vcm off on vdd 0 tg_large
xb_cap b_top b_bot units9
xb_pl b_bot vcm on off vdd 0 tg_large
xb_in b_bot vin off on vdd 0 tg_large

* DAC branch a1, plate at vrefp
xa1_vg a1_top vg1 on off vdd 0 tg_small
xa1_rst a1_top vcm off on vdd 0 tg_small
xa1_cap a1_top a1_bot units7
xa1_ref a1_bot vrefp on off vdd 0 tg_small
xa1_cm a1_bot vcm off on vdd 0 tg_small

* resonator branch k1, plate at the held x2, here vcm
xk1_vg k1_top vg1 on off vdd 0 tg_small
xk1_rst k1_top vcm off on vdd 0 tg_small
xk1_cap k1_top k1_bot units7
xk1_x2 k1_bot vcm on off vdd 0 tg_small
xk1_cm k1_bot vcm off on vdd 0 tg_small

* load: I2's k2 branch sampling x1, wire
xk2s_pl k2s_bot out1 on off vdd 0 tg_large
xk2s_cmp k2s_bot vcm off on vdd 0 tg_large
xk2s_cap k2s_top k2s_bot units14
xk2s_cm k2s_top vcm on off vdd 0 tg_large
xk2s_vg k2s_top vcm off on vdd 0 tg_large
cwire_out1 out1 0 50f

* I2 in phi1: loop cut between inn2 and vg2
xamp2 vcm inn2 out2 ib2 vdd 0 opamp
vprobe2 inn2 vg2 dc 0 ac 0
iprobe2 0 vg2 dc 0 ac 0
ldc2 out2 vg2 1e12
cwire_vg2 vg2 0 30f
xint2 vg2 out2 units21

* resonator branch k2, plate at vcm
xk2_vg k2_top vg2 on off vdd 0 tg_large
xk2_cm k2_top vcm off on vdd 0 tg_large
xk2_cap k2_top k2_bot units14
xk2_pl k2_bot vcm on off vdd 0 tg_large
xk2_x1 k2_bot vcm off on vdd 0 tg_large

* DAC branch a2, plate at vrefp
xa2_vg a2_top vg2 on off vdd 0 tg_small
xa2_rst a2_top vcm off on vdd 0 tg_small
xa2_cap a2_top a2_bot units6
xa2_ref a2_bot vrefp on off vdd 0 tg_small
xa2_cm a2_bot vcm off on vdd 0 tg_small

* load: open k1 plate switch, comparator input, wire
xk1o_x2 k1o_bot out2 off on vdd 0 tg_small
xk1o_cm k1o_bot vcm on off vdd 0 tg_small
ccomp out2 0 20f
cwire_out2 out2 0 50f

.control
op
print v(out1) v(out2) v(vg1) v(vg2) v(ib1) v(ib2)

* four runs: voltage then current injection, I1 then I2
alter @vprobe1[acmag] = 1
ac dec 100 10 2g
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 100 10 2g
alter @iprobe1[acmag] = 0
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
let gain1 = -ac1.v(out1)/ac1.v(inn1)
let tv2 = -ac3.v(vg2)/ac3.v(inn2)
let fwd2 = -ac4.vprobe2#branch
let ti2 = (1 - fwd2)/fwd2
let loop2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let gain2 = -ac3.v(out2)/ac3.v(inn2)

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
if abs(loop1_deg[0]) > 10 | abs(loop2_deg[0]) > 10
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
.endc
.end
