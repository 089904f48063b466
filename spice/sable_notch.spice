* sable-notch top level

.subckt sable_notch vdd vss vin vcm vrefp vrefn ibias clk test rst_n y
xloop vdd vss vin vcm vrefp vrefn ibias clk test dither y modulator_loop
* Only the dither part of test_logic is on transistors. Its synchronised test and reset feed
* the notch counter, which is verified in RTL and through the flow.
xlogic clk rst_n test dither test_sync sync_rst_n vdd vss dither_lfsr
cw_dither dither vss 20f
.ends sable_notch

* the analog loop, also simulated alone by the notch bench
.subckt modulator_loop vdd vss vin vcm vrefp vrefn ibias clk test dither y

* clocks and bias
xclock clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db latch vdd vss clock_gen
xbias ibias ib1 ib2 vdd vss bias_tree

* integrators
xop1 vcm vg1 v1 ib1 vdd vss opamp
xop2 vcm vg2 v2 ib2 vdd vss opamp
xcore vin vcm v1 vg1 v2 vg2 dac1 dac2 dact dith test testb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss resonator_core

* quantizer and feedback
xcomp v2 vcm latch y yb vdd vss comparator
xdac y test dither vrefp vrefn vcm dac1 dac2 dact dith testb vdd vss feedback_dac

* estimated wiring between blocks
* Phase lines run the length of the switch row beside the array (about 250 um
* of metal 1 and 2 at 0.1 to 0.15 fF/um); the rest are shorter block-to-block hops.
cw_phi1 phi1 vss 35f
cw_phi1b phi1b vss 35f
cw_phi1d phi1d vss 35f
cw_phi1db phi1db vss 35f
cw_phi2 phi2 vss 35f
cw_phi2b phi2b vss 35f
cw_phi2d phi2d vss 35f
cw_phi2db phi2db vss 35f
cw_v1 v1 vss 50f
cw_v2 v2 vss 50f
cw_vg1 vg1 vss 15f
cw_vg2 vg2 vss 15f
cw_dac1 dac1 vss 20f
cw_dac2 dac2 vss 20f
cw_dact dact vss 20f
cw_dith dith vss 20f
cw_vcm vcm vss 60f
cw_test test vss 20f
cw_testb testb vss 30f
cw_y y vss 20f
cw_latch latch vss 15f
.ends modulator_loop
