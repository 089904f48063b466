Op-amp offset, gain over the output swing, bias currents and supply current

* supplies, one source per block so each current is seen alone
vsupply_bias vdd_bias 0 {vdd}
vsupply_amp1 vdd_amp1 0 {vdd}
vsupply_amp2 vdd_amp2 0 {vdd}
vsupply_ref vdd_ref 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
iref vdd_ref ibias 10u
rref vdd_ref ibias 10meg

* the bias tree outputs are read through zero-volt sources
xbias ibias ib1_tree ib2_tree vdd_bias 0 bias_tree
vsense1 ib1_tree ib1 0
vsense2 ib2_tree ib2 0

* I1 op-amp as a follower at vcm, loaded as in its hold phase
xamp1 vcm out1 out1 ib1 vdd_amp1 0 opamp
cload1 out1 0 1.5p

* I2 op-amp open loop at a set output: the 1e12 H inductor closes the loop at
* dc only, through a level shift that places the output, and the 1 F capacitor
* holds the inverting input at ac.
vshift out2 shifted 0
lservo shifted inn2 1e12
chold inn2 0 1
vin2 inp2 vcm dc 0 ac 1
xamp2 inp2 inn2 out2 ib2 vdd_amp2 0 opamp
cload2 out2 0 1.5p

.control
* idle currents and offset from the end of a short transient
tran 1n 2u
let offset_mv = 1e3*(v(out1)[length(v(out1))-1] - v(vcm)[length(v(vcm))-1])
let amp_supply_ua = -1e6*i(vsupply_amp1)[length(time)-1]
let bias_supply_ua = -1e6*i(vsupply_bias)[length(time)-1]
let ib1_ua = 1e6*i(vsense1)[length(time)-1]
let ib2_ua = 1e6*i(vsense2)[length(time)-1]
let bias_error_pct = 100*max(abs(ib1_ua/10 - 1), abs(ib2_ua/10 - 1))
let tail_headroom_mv = 1e3*v(xamp1.tail)[length(time)-1]
print offset_mv
print amp_supply_ua
print bias_supply_ua
print ib1_ua ib2_ua
print bias_error_pct
print tail_headroom_mv

* open-loop gain over the swing, 0.5 to 1.3 V, and at the range ends
let gain_min_db = 1000
let gain_edge_db = 1000
foreach level -0.45 -0.4 0 0.4 0.45
  alter vshift dc = $level
  op
  print v(out2)
  ac dec 10 10 100
  let gain_db = db(v(out2)[0])
  print gain_db
  if abs($level) < 0.42 & gain_db < tran1.gain_min_db
    let tran1.gain_min_db = gain_db
  end
  if abs($level) > 0.42 & gain_db < tran1.gain_edge_db
    let tran1.gain_edge_db = gain_db
  end
end
setplot tran1
print gain_min_db
print gain_edge_db
.endc
.end
