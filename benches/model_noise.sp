sable-notch model block runs: noise of each integrator in its integrating phase
.include benches/coefficient_core.inc

* Each op-amp closes on its own integrator. 1 Tohm across each integrating capacitor sets the
* dc operating point, which the capacitors alone leave to the op-amp's offset at the rail; its
* own noise is 1000 times below the switches' above 1 kHz.
xcoef vdd 0 vin vcm ibias vg1 v1 vg2 v2 v1 vg1 v2 vg2 dac1 dac2 dact dith test testb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db coefficient_core
rdc1 v1 vg1 1e12
rdc2 v2 vg2 1e12
.nodeset v(v1)=0.9 v(vg1)=0.9 v(v2)=0.9 v(vg2)=0.9

* plate nets at vcm
vvin vin 0 dc 0.9 ac 1
vdac1 dac1 0 0.9
vdac2 dac2 0 0.9
vdact dact 0 0.9
vdith dith 0 0.9

.control
set numdgt=15

* I1 integrates in phi2 and I2 in phi1, each with the other holding
alter vsel2 dc = 1
alter vsel2d dc = 1
noise v(v1) vvin dec 10 1k 1g
let integrated1 = onoise_total
set integrated1 = "$&integrated1"
alter vsel2 dc = 0
alter vsel2d dc = 0
alter vsel1 dc = 1
alter vsel1d dc = 1
noise v(v2) vvin dec 10 1k 1g
let integrated2 = onoise_total
let integrated1 = $integrated1
echo "integrator noise" > noise.txt
print integrated1 integrated2 >> noise.txt
.endc
.end
