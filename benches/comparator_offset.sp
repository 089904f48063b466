comparator input-referred offset by bisection of single decisions

* The clock generator comes first, as in the loop benches. The comparator follows it here, so
* its mismatch draw is not the one it takes in the loop benches.
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 82.33335n 166.6667n)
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

* the poly RC nodes of the clock generator where they settle with clk low, or every
* operating point needs gmin stepping at ss_hot
.nodeset v(xclk.d1)=0 v(xclk.d2)={vdd} v(xclk.f1)={vdd} v(xclk.f2)=0

* vcm decoupled, x2 through the I2 op-amp output impedance
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 50
ccm vcm 0 4p
vx xsrc 0 pwl(0 0.9 1 0.9)
rx xsrc x2 2k
cx x2 0 1p

xdut x2 vcm latch y yb vdd 0 comparator
cy y 0 65f
cyb yb 0 10f

* The clock starts low, so the comparator first decides on its hold capacitors: low, as
* after a low decision. It then samples x2 in phi1 and decides at the fall of phi1d. The
* decision is read just before the next rising edge, because one read 7 ns after the fall
* of clk found y halfway at ss_cold, with x2 within 20 uV of the threshold.
.ic v(xdut.gp)=0.88 v(xdut.gn)=0.9

.options method=gear

.control
set numdgt=15

* Eleven decisions halve a +-20 mV window to 20 uV. A two-clock bisection after a high and
* after a low decision read the same threshold within that step at tt, so the threshold
* after a low decision is the offset.
set low = -0.02
set high = 0.02
set decided = 0
foreach trial 1 2 3 4 5 6 7 8 9 10 11
  let level = 0.9 + ($low + $high)/2
  set level = "$&level"
  alter @vx[pwl] = [ 0 $level 1 $level ]
  tran 1n 170n
  meas tran yfinal find v(y) at=169n
  let middle = $level - 0.9
  let upper = v(vdd)[0]*0.9
  let lower = v(vdd)[0]*0.1
  if yfinal > upper
    set high = "$&middle"
    set decided = 1
  end
  if yfinal < lower
    set low = "$&middle"
    set decided = 1
  end
  if $decided = 0
    echo "error: no decision at x2 = $level"
  end
  set decided = 0
  destroy all
end
let low = $low
let high = $high
echo "comparator threshold" > comparator.txt
print low high >> comparator.txt
let offset_mv = 1000*(low + high)/2
if low < -0.0199 or high > 0.0199
  echo "error: the threshold is not inside +-20 mV"
end
echo "offset_mv = $&offset_mv"
.endc
.end
