* test_logic as an Icarus co-simulation of its RTL, for the loop benches

* The bridges are referred to ground, so the deck's vss must be node 0. The compiled model is
* build/cosim/test_logic.vvp, made by make netlists. A deck that uses sable_notch_cosim also
* includes spice/sable_notch.spice, for modulator_loop.
.subckt test_logic_cosim clk rst_n test dither vdd vss

* pin loads of the synthesised netlist, Liberty tt (19 clock pins, 2 reset pins, 1 test pin)
cclk clk vss 33.936f
crst rst_n vss 7.192f
ctest test vss 1.977f

aadc [clk rst_n test] [clk_d rst_n_d test_d] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)

acosim [clk_d rst_n_d test_d] [dither_q] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_logic.vvp"] delay=1p

* Timing of the transistor-level cells into the feedback DAC and 20 fF, from the lfsr bench at
* tt: clk to dither at half vdd 0.4647 ns rising and 0.3782 ns falling, 10-90% edges 0.4519 ns
* and 0.1948 ns. Over ff_cold, ss_hot and ss_cold the delays spread from 0.229 to 0.863 ns and
* the edges from 0.135 to 0.740 ns, so the tt values stand for every corner within 0.4 ns.
* The bridge ramps linearly from rail to rail, so each ramp is the 10-90% time over 0.8, and the
* buffer delay is the clk-to-dither delay less half the ramp and the two 1 ps bridge delays.
* The input bridge sees clk cross half vdd only at the first time point past it, so the dither
* lags by part of a step. In the loop the clock generator keeps the steps near 50 ps at each
* edge, and the lag stays under 50 ps.
adelay dither_q dither_d logic_delay
.model logic_delay d_buffer(rise_delay=180p fall_delay=254p)

adac [dither_d] [dither] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=565p t_fall=243p)

.ends test_logic_cosim

* sable_notch with the co-simulated test logic, port for port
.subckt sable_notch_cosim vdd vss vin vcm vrefp vrefn ibias clk test rst_n y
xloop vdd vss vin vcm vrefp vrefn ibias clk test dither y modulator_loop
xlogic clk rst_n test dither vdd vss test_logic_cosim
cw_dither dither vss 20f
.ends sable_notch_cosim
