comparator input-referred offset and hysteresis from a slow ramp about the threshold

vsup vdd 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 20n 1n 1n 82.3333n 166.6667n)
rclk clksrc clk 100
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db latch vdd 0 clock_gen
c1 phi1 0 0.3p
c2 phi1b 0 0.3p
c3 phi1d 0 0.3p
c4 phi1db 0 0.3p
c5 phi2 0 0.3p
c6 phi2b 0 0.3p
c7 phi2d 0 0.3p
c8 phi2db 0 0.3p
clatch latch 0 30f

* vcm decoupled, x2 through the I2 op-amp output impedance
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 50
ccm vcm 0 4p

* x2 ramps from -10 to +10 mV, 2 mV a clock, for a first estimate
vx xsrc 0 pwl(0 0.89 0.3333334u 0.89 2.0000004u 0.91 10u 0.91)
rx xsrc x2 2k
cx x2 0 1p

xdut x2 vcm latch y yb vdd 0 comparator
cy y 0 65f
cyb yb 0 10f

.options method=gear

.control
save v(vdd) v(y) v(xsrc)

* Coarse threshold
tran 1n 2.0833337u
let vh = v(vdd)[0]/2
let tc = 0
meas tran tc when v(y)=vh rise=1 td=333n
meas tran vc find v(xsrc) at=$&tc
let coarse_ok = 1
if tc < 0.4333334u or tc > 2.08u
  let coarse_ok = 0
end
set coarse_ok = $&coarse_ok

* Slow ramp, 4 mV up and back at 0.25 mV a clock
* The coarse crossing reads about 0.3 mV above the first sample that set y, so the up
* threshold lies 0.3 to 2.3 mV below it. The window starts 3.5 mV below, on the grid of a
* ramp from 0.885 V, so that every sample sees the input values of a +-15 mV ramp.
let steps = floor((vc - 3.5e-3 - 0.885)/0.25e-3 + 0.5)
let low = 0.885 + steps*0.25e-3
let high = low + 4e-3
alter @vx[pwl] = [ 0 $&low 0.3333334u $&low 3.0000006u $&high 5.6666678u $&low ]
tran 1n 5.6666678u

* Threshold on the way up and on the way down
* A sample can toggle once more within a ramp step of its threshold, so each crossing is
* searched in its own ramp.
let vh = v(vdd)[0]/2
let tup = 0
let tdn = 0
meas tran tup when v(y)=vh rise=1 td=333n
meas tran tdn when v(y)=vh fall=1 td=3.0000006u
meas tran vup find v(xsrc) at=$&tup
meas tran vdn find v(xsrc) at=$&tdn
let up = (vup - 0.9)*1000
let down = (vdn - 0.9)*1000
let offset = (up + down)/2
let hysteresis = up - down
if $coarse_ok = 0 or tup < 0.4333334u or tup > 2.9000006u or tdn < 3.1000006u or tdn > 5.5666678u
  let offset = 1000
  let hysteresis = 1000
end
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
