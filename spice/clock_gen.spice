* Two-phase non-overlapping clock generator of sable-notch

.subckt clock_gen clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db latch vdd vss

* Clock input buffer
xinan clkb_i clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the pad net
xinap clkb_i clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for a mid-rail threshold
xinbn clk_i clkb_i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one NOR input
xinbp clk_i clkb_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for a mid-rail threshold

* Cross-coupled NOR pair
xnor1na n1 clkb_i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ends phi1 as clk falls
xnor1nb n1 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds phi1 off while phi2d is high
xnor1pa nor1s clkb_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pair, 4x the pull-down
xnor1pb n1 fb2 nor1s vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pair, 4x the pull-down
xnor2na n2 clk_i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ends phi2 as clk rises
xnor2nb n2 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds phi2 off while phi1d is high
xnor2pa nor2s clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pair, 4x the pull-down
xnor2pb n2 fb1 nor2s vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pair, 4x the pull-down

* Early phases
* The complement goes through an always-on transmission gate in place of an inverter, so
* phi and phib switch within a few hundred ps of each other.
xa1n a1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ predriver, fan-out about 5
xa1p a1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ predriver, fan-out about 5
xdrv1n phi1 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edges into 0.3 pF at tt
xdrv1p phi1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edges into 0.3 pF at tt
xt1n t1 vdd n1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches the predriver delay
xt1p t1 vss n1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches the predriver delay
xdrvb1n phi1b t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edges into 0.3 pF at tt
xdrvb1p phi1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edges into 0.3 pF at tt

xa2n a2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ predriver, fan-out about 5
xa2p a2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ predriver, fan-out about 5
xdrv2n phi2 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edges into 0.3 pF at tt
xdrv2p phi2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edges into 0.3 pF at tt
xt2n t2 vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches the predriver delay
xt2p t2 vss n2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches the predriver delay
xdrvb2n phi2b t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edges into 0.3 pF at tt
xdrvb2p phi2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edges into 0.3 pF at tt

* Late phases
* Gate delays alone spread 2.5:1 from ss_cold to ff_cold, more than the 2:1 window of the
* late-phase delay, so the delay is a poly RC (1.7:1) squared up by a low-threshold inverter.
xrd1 n1 d1 vss sky130_fd_pr__res_high_po w=0.69 l=37.6 $ 18 kohm, 2.2 ns late-phase delay at tt
xcd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF with rd1
xs1n y1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps overdrive on a slow ramp at ss_cold
xs1p y1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt minimum length, 3x for the longer channel
xz1n z1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ predriver, fan-out about 5
xz1p z1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ predriver, fan-out about 5
xdrvdb1n phi1db z1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edges into 0.3 pF at tt
xdrvdb1p phi1db z1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edges into 0.3 pF at tt
xu1n u1 vdd y1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches the predriver delay
xu1p u1 vss y1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches the predriver delay
xdrvd1n phi1d u1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edges into 0.3 pF at tt
xdrvd1p phi1d u1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edges into 0.3 pF at tt

xrd2 n2 d2 vss sky130_fd_pr__res_high_po w=0.69 l=37.6 $ 18 kohm, 2.2 ns late-phase delay at tt
xcd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF with rd2
xs2n y2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps overdrive on a slow ramp at ss_cold
xs2p y2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt minimum length, 3x for the longer channel
xz2n z2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ predriver, fan-out about 5
xz2p z2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ predriver, fan-out about 5
xdrvdb2n phi2db z2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edges into 0.3 pF at tt
xdrvdb2p phi2db z2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edges into 0.3 pF at tt
xu2n u2 vdd y2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches the predriver delay
xu2p u2 vss y2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches the predriver delay
xdrvd2n phi2d u2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edges into 0.3 pF at tt
xdrvd2p phi2d u2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edges into 0.3 pF at tt

* Non-overlap feedback
* Taken from the driven late complement, so the gap counts from the loaded phi1d and phi2d edges.
xrf1 phi1db f1 vss sky130_fd_pr__res_high_po w=0.69 l=79.8 $ 38 kohm, about 5 ns of non-overlap at tt
xcf1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF with rf1
xg1n fb1 f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps overdrive on a slow ramp at ss_cold
xg1p fb1 f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt minimum length, 3x for the longer channel

xrf2 phi2db f2 vss sky130_fd_pr__res_high_po w=0.69 l=79.8 $ 38 kohm, about 5 ns of non-overlap at tt
xcf2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF with rf2
xg2n fb2 f2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps overdrive on a slow ramp at ss_cold
xg2p fb2 f2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt minimum length, 3x for the longer channel

* Comparator clock
* Taken from the driven phi1d, so latch rises only after phi1d has fallen.
xlatn latch phi1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator clock buffer plus 30 fF
xlatp latch phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator clock buffer plus 30 fF

.ends clock_gen
