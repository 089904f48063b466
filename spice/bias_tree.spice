* Reference mirror tree for the op-amps
.subckt bias_tree ibias ib1 ib2 vdd vss

* input composite, self-cascode
xrefhi ibias ibias nref vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ saturated cascode half
xreflo nref ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ triode half, about 0.13 V at nref

* NMOS output into the PMOS input
xsinkhi pgate ibias nsink vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xrefhi
xsinklo nsink ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xreflo

* PMOS input composite, lvt for headroom at ss_cold
xpinhi pgate pgate pin vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ saturated cascode half
xpinlo pin pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ triode half

* outputs
xout1hi ib1 pgate pout1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xpinhi
xout1lo pout1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xpinlo
xout2hi ib2 pgate pout2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xpinhi
xout2lo pout2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xpinlo
.ends bias_tree
