comparator input-referred offset from a slow ramp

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

* x2 ramps from -15 mV to +15 mV and back, 0.25 mV a clock
vx xsrc 0 pwl(0 0.885 0.5u 0.885 20.5u 0.915 40.5u 0.885)
rx xsrc x2 2k
cx x2 0 1p

xdut x2 vcm latch y yb vdd 0 comparator
cy y 0 65f
cyb yb 0 10f

.options method=gear
.tran 1n 40.5u

.control
save v(vdd) v(y) v(xsrc)
run
let vh = v(vdd)[0]/2

* Threshold on the way up and on the way down
* A sample can toggle once more within a ramp step of its threshold, so each crossing is
* searched in its own ramp.
let tup = 0
let tdn = 0
meas tran tup when v(y)=vh rise=1 td=500n
meas tran tdn when v(y)=vh fall=1 td=20.5u
meas tran vup find v(xsrc) at=$&tup
meas tran vdn find v(xsrc) at=$&tdn
let up = (vup - 0.9)*1000
let down = (vdn - 0.9)*1000
let offset = (up + down)/2
let hysteresis = up - down
if tup < 0.6u or tup > 20.4u or tdn < 20.6u or tdn > 40.4u
  let offset = 1000
end
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
