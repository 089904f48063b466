clock generator non-overlap and late-phase delay

* Supplies, the clock generator on its own source
vsup vdd 0 {vdd}
vsclk vddclk 0 {vdd}

* clk held high for 100 ns for the idle current, then 6 MHz
vclk clksrc 0 pulse({vdd} 0 100n 1n 1n 82.3333n 166.6667n)
rclk clksrc clk 100
xdut clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db latch vddclk 0 clock_gen

* Switch gates and wiring on every phase
c1 phi1 0 0.3p
c2 phi1b 0 0.3p
c3 phi1d 0 0.3p
c4 phi1db 0 0.3p
c5 phi2 0 0.3p
c6 phi2b 0 0.3p
c7 phi2d 0 0.3p
c8 phi2db 0 0.3p

* Comparator and 30 fF of wire on latch
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 50
ccm vcm 0 4p
rx vcmsrc x2 2k
cx x2 0 1p
xcmp x2 vcm latch y yb vdd 0 comparator
cy y 0 55f
clatch latch 0 30f

.options method=gear
.tran 50p 540n

.control
save v(vddclk) v(clk) v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) v(latch) i(vsclk)
run
let vh = v(vddclk)[0]/2

* Two clocks after the first
let k = 2
while k <= 3
  let tclk = 100n + (k - 1)*166.6667n
  let ta = 0
  let tb = 0
  let tc = 0
  let td = 0
  let te = 0
  let tf = 0
  meas tran te when v(phi1)=vh fall=1 td=$&tclk
  meas tran ta when v(phi1d)=vh fall=1 td=$&tclk
  meas tran tb when v(phi2)=vh rise=1 td=$&tclk
  let thigh = tclk + 83.3333n
  meas tran tf when v(phi2)=vh fall=1 td=$&thigh
  meas tran tc when v(phi2d)=vh fall=1 td=$&thigh
  meas tran td when v(phi1)=vh rise=1 td=$&thigh
  let gap1 = (tb - ta)*1e9
  let gap2 = (td - tc)*1e9
  let delay1 = (ta - te)*1e9
  let delay2 = (tc - tf)*1e9
  if ta = 0 or tb = 0 or te = 0
    let gap1 = -1
    let delay1 = -1
  end
  if tc = 0 or td = 0 or tf = 0
    let gap2 = -1
    let delay2 = -1
  end
  echo "nonoverlap_ns = $&gap1"
  echo "nonoverlap_ns = $&gap2"
  echo "delay_ns = $&delay1"
  echo "delay_ns = $&delay2"
  let k = k + 1
end

* Complement skew and latch against phi1d, for information
meas tran s0 when v(phi1)=vh fall=1 td=434n
meas tran s1 when v(phi1b)=vh rise=1 td=434n
meas tran s2 when v(phi1d)=vh fall=1 td=434n
meas tran s3 when v(phi1db)=vh rise=1 td=434n
meas tran s4 when v(latch)=vh rise=1 td=434n
let skew1 = (s1 - s0)*1e9
let skew2 = (s3 - s2)*1e9
let skew3 = (s4 - s2)*1e9
echo "skew_phi1b_ns = $&skew1"
echo "skew_phi1db_ns = $&skew2"
echo "skew_latch_ns = $&skew3"
meas tran edge trig v(phi1) val={0.1*vh*2} rise=3 targ v(phi1) val={0.9*vh*2} rise=3
let edge_ns = edge*1e9
echo "edge_ns = $&edge_ns"

* Supply current, idle with clk held high and clocked over two periods
meas tran iidle avg i(vsclk) from=50n to=90n
meas tran iclk avg i(vsclk) from=100n to=433.3333n
let iidle_ua = -iidle*1e6
let iclk_ua = -iclk*1e6
echo "idd_idle_ua = $&iidle_ua"
echo "idd_clocked_ua = $&iclk_ua"
.endc
.end
