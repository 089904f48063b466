* Two-stage Miller op-amp, NMOS input pair, class-AB sink
.subckt opamp inp inn out ib vdd vss

* bias, every tail and sink a copy of the 10 uA diode
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit sink, short so the ib node recovers in a few ns
xtail1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 6 x 10 uA for slew into the Miller capacitor
xtail2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 6 x 10 uA for slew into the Miller capacitor
xtail3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 6 x 10 uA for slew into the Miller capacitor
xtail4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 6 x 10 uA for slew into the Miller capacitor
xtail5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 6 x 10 uA for slew into the Miller capacitor
xtail6 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 6 x 10 uA for slew into the Miller capacitor

* input pair and mirror load
xin1 o1 inp tail vss sky130_fd_pr__nfet_01v8 w=68 l=2.2 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ area for offset, weak inversion keeps the tail above 0.1 V
xin2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=68 l=2.2 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ matched to xin1
xload1 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ area for offset, vsg low enough for the pair at ss_cold
xload2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to xload1

* second stage
xdrive out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 80 uA, wide enough to hold o1 up for the pair's gain at ss_cold, small gate for the output pole
xsink1 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 8 x 10 uA at rest
xsink2 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 8 x 10 uA at rest
xsink3 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 8 x 10 uA at rest
xsink4 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 8 x 10 uA at rest
xsink5 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 8 x 10 uA at rest
xsink6 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 8 x 10 uA at rest
xsink7 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 8 x 10 uA at rest
xsink8 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 8 x 10 uA at rest

* class-AB drive of the sinks
* The sink gate follows o1 through the coupling capacitors, so a falling output
* draws more than the sinks' rest current. The bleed devices only set its dc level
* at ib. Three long ones sit in series, so the sink gate holds its charge for more
* than a clock (0.25 us at ff_cold) and a step's kick does not leak into the next one.
* A single 20 um device would stop ngspice at ss, where its model bin has a negative Pclm.
xbleed1 sink_gate vdd bleed_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bleed, the three give 0.3 Mohm at ff_cold and 1.5 Mohm at ss
xbleed2 bleed_a vdd bleed_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bleed, no dc current
xbleed3 bleed_b vdd ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bleed, no dc current
xcouple1 o1 sink_gate sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ coupling unit, 3 x 0.18 pF, about 0.6 of o1's swing reaches the sinks
xcouple2 o1 sink_gate sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ coupling unit, 3 x 0.18 pF, about 0.6 of o1's swing reaches the sinks
xcouple3 o1 sink_gate sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ coupling unit, 3 x 0.18 pF, about 0.6 of o1's swing reaches the sinks

* compensation
xnull o1 mid vss sky130_fd_pr__res_high_po_0p35 l=4 $ left-half-plane zero, longer costs the hold-phase loop its phase at ss_cold
xmiller1 mid out sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ Miller unit, 4 x 0.18 pF
xmiller2 mid out sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ Miller unit, 4 x 0.18 pF
xmiller3 mid out sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ Miller unit, 4 x 0.18 pF
xmiller4 mid out sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ Miller unit, 4 x 0.18 pF
.ends opamp
