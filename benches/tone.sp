sable-notch tone bench: 455 kHz at -6 dBFS through 1 kohm, 450 clocks, whole circuit
.include spice/sable_notch.spice
.include benches/ports.inc

* mode and reset
vtest test_s 0 0
rtest test_s test 1k
vrst rst_s 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_s rst_n 1k

* -6 dBFS tone, full scale is 0.4 V about vcm
vsig sig 0 sin(0.9 0.2 455k)
rin sig vin 1k

xdut vdd 0 vin vcm vrefp vrefn ibias clk test rst_n y sable_notch
cy y 0 50f

* integrators start from rest, as after power-up
.ic v(xdut.xloop.v1)=0.9 v(xdut.xloop.vg1)=0.9 v(xdut.xloop.v2)=0.9 v(xdut.xloop.vg2)=0.9

.save v(y) v(vdd) i(vdd) v(vcm) v(vcm_s) v(vrefp) v(vrefp_s) v(vrefn) v(vrefn_s) v(ibias) v(clk) v(clk_s) v(xdut.xloop.v1) v(xdut.xloop.v2)
* Trapezoidal integration rings on the comparator clock at this step and flips
* decisions of up to tens of mV, so the whole-circuit runs use Gear.
.option method=gear
.tran 10n 75.1u

.control
set wr_singlescale
set wr_vecnames
run
let pwr = v(vdd)*(-i(vdd)) + v(vcm)*(v(vcm_s)-v(vcm))/50 + v(vrefp)*(v(vrefp_s)-v(vrefp))/50 + v(vrefn)*(v(vrefn_s)-v(vrefn))/50 + v(ibias)*(10u+(v(vdd)-v(ibias))/10meg) + v(clk)*(v(clk_s)-v(clk))/100
meas tran pavg avg pwr from=8.3333u to=75u
let power_mw = pavg*1000
echo "power_mw = $&power_mw"
let v1 = v(xdut.xloop.v1)
let v2 = v(xdut.xloop.v2)
wrdata tone.txt y v1 v2
.endc
.end
