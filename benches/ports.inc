* sable-notch bench sources shared by the loop benches

* supply, references and bias
vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
vrefp_src vrefp_s 0 1.3
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 0.5
rrefn vrefn_s vrefn 50
ibias vdd ibias 10u
ribias vdd ibias 10meg

* 6 MHz clock with 1 ns edges
.param period=166.6667n
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clk_s clk 100
