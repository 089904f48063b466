* sable-notch coefficient runs: charge transfers of the core and op-amp gains over the swing

xcoef vdd 0 vin vcm ibias inn1 out1 inn2 out2 v1 vg1 v2 vg2 dac1 dac2 dact dith test testb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db coefficient_core

* op-amps in a dc loop: the inverting input follows the output less ctl
vctl ctl 0 dc 0 ac 0
einn1 inn1 0 out1 ctl 1
einn2 inn2 0 out2 ctl 1

* Without a start at vcm every operating point needs gmin stepping, five times as long.
.nodeset v(out1)=0.9 v(inn1)=0.9 v(out2)=0.9 v(inn2)=0.9

* plate nets and virtual grounds held at vcm, each with its own ac drive
vv1 v1 0 dc 0.9 ac 0
vv2 v2 0 dc 0.9 ac 0
vvin vin 0 dc 0.9 ac 0
vdac1 dac1 0 dc 0.9 ac 0
vdac2 dac2 0 dc 0.9 ac 0
vdact dact 0 dc 0.9 ac 0
vdith dith 0 dc 0.9 ac 0
vvg1 vg1 0 dc 0.9 ac 0
vvg2 vg2 0 dc 0.9 ac 0

.control
set numdgt=15
echo "op-amp transfer" > coefficients.txt

* inverting input against output at -0.37, 0 and +0.37 V about vcm
dc vctl -0.37 0.37 0.37
foreach point 0 1 2
  let output1 = v(out1)[$point]
  let input1 = v(inn1)[$point]
  let output2 = v(out2)[$point]
  let input2 = v(inn2)[$point]
  print output1 input1 output2 input2 >> coefficients.txt
end

* mismatch draws of one device in each block, for the loop fit bench to compare. The core
* has none, because its extraction renumbers the devices and ngspice can't find them by name.
let clock_first = @m.xcoef.xclock.xinan.msky130_fd_pr__nfet_01v8[delvto]
let clock_delay_cap = @c.xcoef.xclock.xcd2.c1[capacitance]
let bias_first = @m.xcoef.xbias.xrefhi.msky130_fd_pr__nfet_01v8[delvto]
let bias_last = @m.xcoef.xbias.xout2lo.msky130_fd_pr__pfet_01v8_lvt[delvto]
let opamp1_input = @m.xcoef.xop1.xin1.msky130_fd_pr__nfet_01v8[delvto]
let opamp1_miller = @c.xcoef.xop1.xmiller4.c1[capacitance]
let opamp2_input = @m.xcoef.xop2.xin2.msky130_fd_pr__nfet_01v8[delvto]
print clock_first clock_delay_cap bias_first bias_last opamp1_input opamp1_miller > draws.txt
print opamp2_input >> draws.txt

* op-amp input charge along its own loop, far below the dominant pole
alter vctl acmag = 1
ac lin 1 10 10
let current1_real = real(i(einn1))
let current1_imag = imag(i(einn1))
let input1_real = real(v(inn1))
let input1_imag = imag(v(inn1))
let output1_real = real(v(out1))
let current2_real = real(i(einn2))
let current2_imag = imag(i(einn2))
let input2_real = real(v(inn2))
let input2_imag = imag(v(inn2))
let output2_real = real(v(out2))
echo "op-amp input at 10 Hz" >> coefficients.txt
print current1_real current1_imag input1_real input1_imag output1_real >> coefficients.txt
print current2_real current2_imag input2_real input2_imag output2_real >> coefficients.txt
alter vctl acmag = 0

* Charge into each virtual-ground source per volt on each net, -Im(I)/omega at
* 100 kHz, where the switches' RC is negligible and leakage does not yet count.
* Each set names the phase of the plate-a switches first. In read1 and read2 the
* plate-b switches are those of the other phase, so a virtual ground reads the
* charge that plate b holds from the phase of its plates.
foreach setting 1 2 3 4
  if $setting = 1
    set name = phi1
    alter vsel1 dc = 1
    alter vsel1d dc = 1
    alter vsel2 dc = 0
    alter vsel2d dc = 0
  end
  if $setting = 2
    set name = phi2
    alter vsel1 dc = 0
    alter vsel1d dc = 0
    alter vsel2 dc = 1
    alter vsel2d dc = 1
  end
  if $setting = 3
    set name = read1
    alter vsel1 dc = 0
    alter vsel1d dc = 1
    alter vsel2 dc = 1
    alter vsel2d dc = 0
  end
  if $setting = 4
    set name = read2
    alter vsel1 dc = 1
    alter vsel1d dc = 0
    alter vsel2 dc = 0
    alter vsel2d dc = 1
  end
  foreach net v1 v2 vin dac1 dac2 dact dith vg1 vg2
    alter v$net acmag = 1
    ac lin 1 100k 100k
    let charge1 = -imag(i(vvg1))/(2*pi*100e3)
    let charge2 = -imag(i(vvg2))/(2*pi*100e3)
    echo "$name $net" >> coefficients.txt
    print charge1 charge2 >> coefficients.txt
    alter v$net acmag = 0
  end
end
.endc
