feedback DAC plate settling with the core plate loads

* Supplies, the DAC on its own source
vsup vdd 0 {vdd}
vsdac vdddac 0 {vdd}

* clk held high for 100 ns for the idle current, then 6 MHz
vclk clksrc 0 pulse({vdd} 0 100n 1n 1n 82.3333n 166.6667n)
rclk clksrc clk 100

* Clock generator and comparator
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

* x2 steps 20 mV either side of vcm each clock, so y toggles every decision
vx xsrc 0 pulse(0.88 0.92 140n 1n 1n 165.6667n 333.3333n)
rx xsrc x2 2k
cx x2 0 1p
xcmp x2 vcm latch y yb vdd 0 comparator
cy y 0 55f

* References and logic inputs
vrp vrpsrc 0 1.3
rrp vrpsrc vrefp 50
vrn vrnsrc 0 0.5
rrn vrnsrc vrefn 50
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 50
vtest testsrc 0 0
rtest testsrc test 1k
vdith dithsrc 0 0
rdith dithsrc dither 1k

xdut y test dither vrefp vrefn vcm dac1 dac2 dact dith testb vdddac 0 feedback_dac
ctestb testb 0 100f

* Virtual grounds of I1 and I2, held by their op-amps
vvg vgsrc 0 0.9
rvg1 vgsrc vg1 50
rvg2 vgsrc vg2 50

* I1 DAC plate, on dac1 in phi2 and on vcm in phi1
xs1an plate1 phi2d dac1 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1ap plate1 phi2db dac1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1bn plate1 phi1d vcm 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1bp plate1 phi1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa1u1 plate1 vg1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa1u2 plate1 vg1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa1u3 plate1 vg1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa1u4 plate1 vg1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa1u5 plate1 vg1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa1u6 plate1 vg1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa1u7 plate1 vg1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* I2 DAC plate, on dac2 in phi1 and on vcm in phi2
xs2an plate2 phi1d dac2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2ap plate2 phi1db dac2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2bn plate2 phi2d vcm 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2bp plate2 phi2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa2u1 plate2 vg2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa2u2 plate2 vg2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa2u3 plate2 vg2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa2u4 plate2 vg2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa2u5 plate2 vg2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa2u6 plate2 vg2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Test DAC (0.37 unit) and dither (0.15 unit) plates
xct dact vg2 sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xcd dith vg1 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84

.options method=gear
.tran 0.1n 620n

.control
save v(vdd) v(y) v(plate1) v(plate2) v(phi1) v(phi2) v(phi1d) v(phi2d) v(vdddac) v(xdut.apn) v(xdut.ann) v(xdut.apb) v(xdut.anb) i(vsdac) i(vrp) i(vrn) i(vcm)
run
let vh = v(vdd)[0]/2

* Settling to 0.05% of the 0.4 V step (0.2 mV) within each phase
let err1 = abs(abs(v(plate1) - 0.9) - 0.4)
let err2 = abs(abs(v(plate2) - 0.9) - 0.4)
let k = 2
while k <= 3
  let t0 = 0
  let t1 = 0
  let ts = 0
  meas tran t0 when v(phi2)=vh rise=$&k
  meas tran t1 when v(phi2)=vh fall=1 td=$&t0
  meas tran ts when err1=2e-4 cross=last from=$&t0 to=$&t1
  let settle = (ts - t0)*1e9
  if t0 = 0 or t1 = 0 or ts <= t0
    let settle = 1000
  end
  echo "dac_settle_ns = $&settle"
  let t0 = 0
  let t1 = 0
  let ts = 0
  meas tran t0 when v(phi1)=vh rise=$&k
  meas tran t1 when v(phi1)=vh fall=1 td=$&t0
  meas tran ts when err2=2e-4 cross=last from=$&t0 to=$&t1
  let settle = (ts - t0)*1e9
  if t0 = 0 or t1 = 0 or ts <= t0
    let settle = 1000
  end
  echo "dac_settle_ns = $&settle"
  let k = k + 1
end

* Break-before-make: no switch of the vrefp selection conducts while one of vrefn does
let vpoff = v(vdddac)[0] - 0.3
let onp = ((v(xdut.apn) gt 0.3) + (v(xdut.apb) lt vpoff)) gt 0
let onn = ((v(xdut.ann) gt 0.3) + (v(xdut.anb) lt vpoff)) gt 0
let both = onp * onn
let worst = vecmax(both)
let sharep = mean(onp)
let sharen = mean(onn)
if sharep < 0.1 or sharen < 0.1
  let worst = 1
end
echo "bbm_overlap = $&worst"

* Supply current of the DAC logic, idle with clk held high and clocked over two periods
meas tran iidle avg i(vsdac) from=50n to=90n
meas tran iclk avg i(vsdac) from=267n to=600.3333n
let iidle_ua = -iidle*1e6
let iclk_ua = -iclk*1e6
echo "idd_idle_ua = $&iidle_ua"
echo "idd_clocked_ua = $&iclk_ua"

* Average currents drawn from the references, for information
meas tran irp avg i(vrp) from=267n to=600.3333n
meas tran irn avg i(vrn) from=267n to=600.3333n
meas tran icm avg i(vcm) from=267n to=600.3333n
let irefp_ua = -irp*1e6
let irefn_ua = -irn*1e6
let ivcm_ua = -icm*1e6
echo "irefp_ua = $&irefp_ua"
echo "irefn_ua = $&irefn_ua"
echo "ivcm_ua = $&ivcm_ua"
.endc
.end
