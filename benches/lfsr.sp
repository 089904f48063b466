lfsr: the dither part of test_logic on transistors against the RTL dither sequence, with the dither's timing against phi2d

.param tclk = {1 / 6e6}
.param tfirst = 250n
* test rises a quarter clock before an edge, as in the Icarus bench, so the synchroniser's
* latency is not left to a race between test and clk
.param ttest = {tfirst + 9.75 * tclk}

vdd vdd 0 {vdd}
vss vss 0 0

* clk, rst_n and test through 100 ohm with 1 ns edges
vclk clk_drive 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk / 2 - 1n} {tclk})
rclk clk_drive clk 100
vrst rst_drive 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_drive rst_n 100
vtest test_drive 0 pwl(0 0 {ttest} 0 {ttest + 1n} {vdd})
rtest test_drive test 100

xdut clk rst_n test dither test_sync sync_rst_n vdd vss dither_lfsr

* the counter's inputs on the synchronised test and reset
ctest_sync test_sync vss 20f
csync_rst_n sync_rst_n vss 20f

* the dither's real load: the feedback DAC's input gates and the top level's wire
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcm vcm 0 0.9
xdac vss test dither vrefp vrefn vcm dac1 dac2 dact dith testb vdd vss feedback_dac
cwire dither vss 20f

* phases from clk as in the loop, 0.3 pF on each
* At the reltol below the clock generator takes about five times the logic's time points, so
* clk reaches it only for the two clocks of the dither's first rise and fall, on falling edges
* 14 and 15. The switch closes and opens while clk is low, where the generator rests in phi2 as
* it does between edges. With the switch closed a clock earlier the margin read the same within 1 ps.
.param tphases = {tfirst + 13.75 * tclk}
vphases phases_on 0 pwl(0 0 {tphases} 0 {tphases + 1n} 1 {tphases + 2 * tclk} 1 {tphases + 2 * tclk + 1n} 0)
sphases clk clk_phases phases_on 0 phases_switch
.model phases_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
rpark clk_phases vss 1meg
xclock clk_phases phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db latch vdd vss clock_gen
cphi1 phi1 vss 0.3p
cphi1b phi1b vss 0.3p
cphi1d phi1d vss 0.3p
cphi1db phi1db vss 0.3p
cphi2 phi2 vss 0.3p
cphi2b phi2b vss 0.3p
cphi2d phi2d vss 0.3p
cphi2db phi2db vss 0.3p
clatch latch vss 15f

* dith loaded as in the loop: the core's dither branch and its wire
* Plate b of the branch sits at vcm in phi1 and at I1's virtual ground in phi2, so it is tied to vcm.
xs1da_n vcm phi1d d1a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1da_p vcm phi1db d1a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1dr_n dith phi2d d1a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1dr_p dith phi2db d1a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd1 vcm d1a sky130_fd_pr__cap_mim_m3_1 w=1.845 l=1.845
cw_dith dith vss 20f

.save v(clk) v(rst_n) v(test) v(dither) v(dith) v(phi2d) v(phases_on)

* Keep reltol tight. At the default, ngspice steps coarsely through the clock edge and the kit's
* flip-flops (no junction areas) can switch before clk crosses, so the next bit takes the new value.
.option reltol=1e-4
.tran 5n 5.3u

.control
set wr_singlescale
set wr_vecnames
run
wrdata lfsr.txt v(clk) v(rst_n) v(test) v(dither) v(dith) v(phi2d) v(phases_on)
.endc

.end
