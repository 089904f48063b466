* sable-notch resonator core: capacitors and switches of both LDI integrators
*
* Transmission gates are nfet_01v8_lvt and pfet_01v8_lvt at l = 0.35 because the
* standard-threshold pair does not turn on at vcm at ss_cold (about 22 kohm for 2/4 um).
* Each MIM unit is its own 5 um x 5 um instance, exactly as the array draws it.
* c0 (top plate, lower parasitic) faces the virtual ground or the toggled plate.

.subckt resonator_core vin vcm v1 vg1 v2 vg2 dac1 dac2 dact dith test testb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* input select, static in each mode
xsin_n vin testb vsel vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ passes vin into the 9-unit branch, 1 kohm source dominates
xsin_p vin test vsel vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the n width for the weaker hole mobility
xstn_n vcm test vsel vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ grounds the input in test mode
xstn_p vcm testb vsel vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* I1 input branch b, 9 units, plate a
xs1ba_n vsel phi1d b1a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tau about 1.5 ns into 0.55 pF at ss_cold
xs1ba_p vsel phi1db b1a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1bc_n vcm phi2d b1a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1bc_p vcm phi2db b1a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcb1_1 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1_2 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1_3 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1_4 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1_5 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1_6 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1_7 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1_8 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb1_9 n1 b1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* I1 DAC branch a1, 7 units, plate a
xs1aa_n vcm phi1d a1a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1aa_p vcm phi1db a1a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1ar_n dac1 phi2d a1a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ passes vrefp and vrefn, both inside the lvt pair's range
xs1ar_p dac1 phi2db a1a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xca1_1 n1 a1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca1_2 n1 a1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca1_3 n1 a1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca1_4 n1 a1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca1_5 n1 a1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca1_6 n1 a1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca1_7 n1 a1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* I1 resonator branch k1, 7 units from V2, plate a
xs1ka_n vcm phi1d k1a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1ka_p vcm phi1db k1a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1kv_n v2 phi2d k1a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1kv_p v2 phi2db k1a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck1_1 n1 k1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck1_2 n1 k1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck1_3 n1 k1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck1_4 n1 k1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck1_5 n1 k1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck1_6 n1 k1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck1_7 n1 k1a sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* I1 dither branch, 0.15 unit, plate a
xs1da_n vcm phi1d d1a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fF load, smallest practical gate
xs1da_p vcm phi1db d1a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1dr_n dith phi2d d1a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1dr_p dith phi2db d1a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd1 n1 d1a sky130_fd_pr__cap_mim_m3_1 w=1.845 l=1.845 $ 0.15 unit with the kit's 0.15 um edge term

* I1 plate b, shared by every I1 branch
* All four branches park plate b at vcm in phi1 and join the virtual ground in phi2,
* so one pair of switches serves them; the shared node stays parasitic-insensitive.
xs1nc_n vcm phi1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries 23 units of charge
xs1nc_p vcm phi1b n1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs1ng_n vg1 phi2 n1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.9 kohm at ss_cold, pole well above the loop's 22 MHz
xs1ng_p vg1 phi2b n1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* I1 integrating capacitor, 20 units and a 0.92-unit trim cell
* The trim cell raises k1 k2 by 0.14% above the ideal 0.22277 against the notch
* pull of a 70 dB op-amp (about 4.1/A) and the rounding of the 7 and 14 counts.
xci1_1 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_2 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_3 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_4 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_5 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_6 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_7 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_8 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_9 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_10 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_11 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_12 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_13 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_14 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_15 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_16 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_17 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_18 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_19 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_20 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1_trim vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=4.79 l=4.79 $ 0.920 unit: (5.15 sqrt(0.92) - 0.15) um per side

* I2 resonator branch k2, 14 units from V1, plate a
xs2kv_n v1 phi2d k2a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ samples V1 while I1 settles, so kept small against I1's load
xs2kv_p v1 phi2db k2a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2kc_n vcm phi1d k2a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2kc_p vcm phi1db k2a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck2_1 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_2 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_3 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_4 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_5 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_6 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_7 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_8 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_9 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_10 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_11 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_12 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_13 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2_14 n2 k2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* I2 DAC branch a2, 6 units, plate a
xs2ac_n vcm phi2d a2a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2ac_p vcm phi2db a2a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2ar_n dac2 phi1d a2a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2ar_p dac2 phi1db a2a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xca2_1 n2 a2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca2_2 n2 a2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca2_3 n2 a2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca2_4 n2 a2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca2_5 n2 a2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca2_6 n2 a2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* I2 test DAC, 0.47 unit, plate a
xs2tc_n vcm phi2d t2a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF load
xs2tc_p vcm phi2db t2a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2tr_n dact phi1d t2a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2tr_p dact phi1db t2a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct2 n2 t2a sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38 $ 0.47 unit with the kit's 0.15 um edge term, keeps I1's half-cycle peaks clear of 30% at ff_cold

* I2 plate b, shared by k2, a2 and the test DAC
xs2nc_n vcm phi2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries 20.4 units of charge
xs2nc_p vcm phi2b n2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs2ng_n vg2 phi1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2ng_p vg2 phi1b n2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* I2 damping, 1 unit, test mode only
* The toggled plate takes V2 in phi2 and dumps it on the virtual ground in phi1, so
* I2 loses d x2[n] of the held state. A parasitic-insensitive inverting branch
* would subtract d x2[n+1] instead and pull the relay 2.3% low.
xs2dv_n v2 phi2d dmp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smallest gate, its junctions add to the damping
xs2dv_p v2 phi2db dmp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2dg_n dmpg phi1 dmp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2dg_p dmpg phi1b dmp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2dt_n vg2 test dmpg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the damping path in normal mode
xs2dt_p vg2 testb dmpg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2dc_n vcm testb dmpg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds dmpg at vcm in normal mode, so no state rides on it from clock to clock
xs2dc_p vcm test dmpg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd2 dmp vcm sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68 $ 0.88 unit; with the plate's junctions and drawn wiring, d is about 1/19

* I2 integrating capacitor, 21 units
xci2_1 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_2 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_3 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_4 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_5 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_6 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_7 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_8 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_9 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_10 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_11 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_12 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_13 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_14 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_15 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_16 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_17 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_18 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_19 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_20 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2_21 vg2 v2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends resonator_core
