sable-notch notch bench: resonator state matrix from 24 idle clocks of the loop
.include spice/sable_notch.spice
.param period=166.6667n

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

* clock and mode
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clk_s clk 100
vtest test_s 0 0
rtest test_s test 1k
vsig sig 0 0.9
rin sig vin 1k

* the loop alone, with the dither parked as in normal mode
xloop vdd 0 vin vcm vrefp vrefn ibias clk test 0 y modulator_loop
cy y 0 55f

.ic v(xloop.v1)=0.9 v(xloop.vg1)=0.9 v(xloop.v2)=0.9 v(xloop.vg2)=0.9

.save v(y) v(xloop.v1) v(xloop.v2)
* Gear, because trapezoidal ringing on the comparator clock can glitch a decision
* after the instant at which the fit samples y.
.option method=gear
.tran 1n 4.3u

.control
set wr_singlescale
set wr_vecnames
run
let x1 = v(xloop.v1)
let x2 = v(xloop.v2)
wrdata notch.txt y x1 x2
.endc
.end
