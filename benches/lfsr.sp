lfsr: test_logic on transistors against the RTL dither sequence

.param tclk = {1 / 6e6}
.param tfirst = 250n
.param ttest = {tfirst + 20 * tclk}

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

* next stage: the dither gate of the feedback DAC, and the wire to it
xgate dither vss vss vdd vdd dither_gate sky130_fd_sc_hd__inv_1
cwire dither vss 5f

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
