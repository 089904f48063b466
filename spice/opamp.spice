* Two-stage Miller op-amp, NMOS input pair
.subckt opamp inp inn out ib vdd vss

* bias, every sink a copy of the 10 uA diode
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit sink, short so the ib node recovers in a few ns
xtail1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 4 x 10 uA
xtail2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 4 x 10 uA
xtail3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 4 x 10 uA
xtail4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, 4 x 10 uA

* input pair and mirror load
xin1 o1 inp tail vss sky130_fd_pr__nfet_01v8 w=68 l=2.2 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ area for offset, weak inversion keeps the tail above 0.1 V
xin2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=68 l=2.2 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ matched to xin1
xload1 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ area for offset, vsg low enough for the pair at ss_cold
xload2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1.8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to xload1

* second stage
xdrive out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ vsg equal to the load's at 90 uA, small gate for the output pole
xsink1 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF
xsink2 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF
xsink3 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF
xsink4 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF
xsink5 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF
xsink6 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF
xsink7 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF
xsink8 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF
xsink9 out ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink unit, 9 x 10 uA for slew into 2.2 pF

* compensation
xnull o1 mid vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ left-half-plane zero, sized for phase at ff_cold and bandwidth at ss_hot on the extracted core
xmiller1 mid out sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ Miller unit, 4 x 0.18 pF
xmiller2 mid out sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ Miller unit, 4 x 0.18 pF
xmiller3 mid out sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ Miller unit, 4 x 0.18 pF
xmiller4 mid out sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ Miller unit, 4 x 0.18 pF
.ends opamp
