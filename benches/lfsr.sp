lfsr: test_logic on transistors against the RTL dither sequence, with the dither's edge timing

.param tclk = {1 / 6e6}
.param tfirst = 250n
* test rises a quarter clock before an edge, as in the Icarus bench, so the synchroniser's
* latency is not left to a race between test and clk
.param ttest = {tfirst + 19.75 * tclk}

vdd vdd 0 {vdd}
vss vss 0 0

* clk, rst_n and test through 100 ohm with 1 ns edges
vclk clk_drive 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk / 2 - 1n} {tclk})
rclk clk_drive clk 100
vrst rst_drive 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_drive rst_n 100
vtest test_drive 0 pwl(0 0 {ttest} 0 {ttest + 1n} {vdd})
rtest test_drive test 100

xdut clk rst_n test dither vdd vss test_logic

* the dither's real load: the feedback DAC's input gates and the top level's wire
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcm vcm 0 0.9
xdac vss test dither vrefp vrefn vcm dac1 dac2 dact dith testb vdd vss feedback_dac
cwire dither vss 20f

.save v(clk) v(rst_n) v(test) v(dither)

* Keep reltol tight. At the default, ngspice steps coarsely through the clock edge and the kit's
* flip-flops (no junction areas) can switch before clk crosses, so the next bit takes the new value.
.option reltol=1e-4
.tran 5n 7u

.control
set wr_singlescale
set wr_vecnames
run
wrdata lfsr.txt v(clk) v(rst_n) v(test) v(dither)
.endc

.end
