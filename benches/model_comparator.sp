sable-notch model block runs: comparator threshold by bisection of single decisions

* Instance order as in modulator_loop for the clock generator. The comparator follows it
* here, so its mismatch draw is not the one it takes in the loop benches.
vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
ccm vcm 0 4p
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 82.33335n 166.6667n)
rclk clk_s clk 100
xclock clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db latch vdd 0 clock_gen
cphi1 phi1 0 0.3p
cphi1b phi1b 0 0.3p
cphi1d phi1d 0 0.3p
cphi1db phi1db 0 0.3p
cphi2 phi2 0 0.3p
cphi2b phi2b 0 0.3p
cphi2d phi2d 0 0.3p
cphi2db phi2db 0 0.3p

* x2 through the I2 op-amp's output impedance
vx2 x2_s 0 pwl(0 0.9 1 0.9)
rx2 x2_s x2 2k
cx2 x2 0 1p

xcomp x2 vcm latch y yb vdd 0 comparator
cy y 0 55f
cyb yb 0 10f

* The clock starts low, so the comparator first decides on its hold capacitors: low,
* as after a low decision. It then samples x2 in phi1 and decides at the fall of phi1d.
.ic v(xcomp.gp)=0.88 v(xcomp.gn)=0.9

.control
set numdgt=15
set low = -0.02
set high = 0.02
set decided = 0
foreach trial 1 2 3 4 5 6 7 8 9 10 11
  let level = 0.9 + ($low + $high)/2
  set level = "$&level"
  alter @vx2[pwl] = [ 0 $level 1 $level ]
  tran 1n 105n
  meas tran yfinal find v(y) at=104n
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
.endc
.end
