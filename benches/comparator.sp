comparator decision time and kickback

* Supplies, the comparator on its own source
vsup vdd 0 {vdd}
vscmp vddcmp 0 {vdd}

* clk held high for 100 ns for the idle current, then 6 MHz
vclk clksrc 0 pulse({vdd} 0 100n 1n 1n 82.3333n 166.6667n)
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

* x2 from the I2 op-amp output (2 kohm, 1 pF), 1 mV either side of vcm, changing in mid-phi1
vx xsrc 0 pulse(0.899 0.901 140n 1n 1n 165.6667n 333.3333n)
rx xsrc x2 2k
cx x2 0 1p

* References, vcm decoupled inside the DAC
vrp vrpsrc 0 1.3
rrp vrpsrc vrefp 50
vrn vrnsrc 0 0.5
rrn vrnsrc vrefn 50
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 50

xdut x2 vcm latch y yb vddcmp 0 comparator

* y loads: the DAC logic, a test-logic input (5 fF) and the output pin (50 fF)
xdac y 0 0 vrefp vrefn vcm dac1 dac2 dact dith testb vdd 0 feedback_dac
cy y 0 55f
cdac1 dac1 0 0.43p
cdac2 dac2 0 0.37p

.options method=gear
.tran 50p 605n

.control
save v(vddcmp) v(latch) v(y) v(x2) v(xsrc) v(vcm) i(vscmp)
run
let vh = v(vddcmp)[0]/2

* Decision time, latch rise to y at mid-rail, y rising then falling
let k = 2
while k <= 3
  let tl = 0
  let ty = 0
  meas tran tl when v(latch)=vh rise=$&k
  meas tran ty when v(y)=vh cross=1 td=$&tl
  let decision = (ty - tl)*1e9
  if tl = 0 or ty <= tl
    let decision = 1000
  end
  echo "decision_ns = $&decision"
  let k = k + 1
end

* Kickback on x2 and vcm 10 ns after each latch edge
let k = 2
while k <= 3
  let tr = 0
  let tf = 0
  meas tran tr when v(latch)=vh rise=$&k
  meas tran tf when v(latch)=vh fall=$&k
  let t1 = tr + 10n
  let t2 = tf + 10n
  meas tran xr find v(x2) at=$&t1
  meas tran sr find v(xsrc) at=$&t1
  meas tran cr find v(vcm) at=$&t1
  meas tran xf find v(x2) at=$&t2
  meas tran sf find v(xsrc) at=$&t2
  meas tran cf find v(vcm) at=$&t2
  let kx1 = abs(xr - sr)*1000
  let kc1 = abs(cr - 0.9)*1000
  let kx2 = abs(xf - sf)*1000
  let kc2 = abs(cf - 0.9)*1000
  if tr = 0 or tf = 0
    let kx1 = 1000
    let kx2 = 1000
  end
  echo "kickback_mv = $&kx1"
  echo "kickback_mv = $&kc1"
  echo "kickback_mv = $&kx2"
  echo "kickback_mv = $&kc2"
  let k = k + 1
end

* Supply current, idle in reset with clk held high and clocked over two periods
meas tran iidle avg i(vscmp) from=50n to=90n
meas tran iclk avg i(vscmp) from=267n to=600.3333n
let iidle_ua = -iidle*1e6
let iclk_ua = -iclk*1e6
echo "idd_idle_ua = $&iidle_ua"
echo "idd_clocked_ua = $&iclk_ua"
.endc
.end
