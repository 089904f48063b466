sable-notch switch bench: on-resistance of the core's transmission gates from vrefn to vrefp
* Sizes repeat those of resonator_core: 6/12 um on branch plates, 12/24 um on the
* shared plate-b nodes, 1/2 um on the fractional branches, all at l = 0.35 um.

vdd vdd 0 {vdd}
vlevel level 0 0.9
vprobe probe 0 0

* branch plate switch, 6/12 um
xa_n level vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa_p level 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
ia a probe 10u

* shared plate-b switch, 12/24 um
xb_n level vdd b 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xb_p level 0 b vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
ib b probe 10u

* fractional branch switch, 1/2 um
xc_n level vdd c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_p level 0 c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
ic c probe 10u


.control
let worst_a = 0
let worst_b = 0
let worst_c = 0
foreach level 0.5 0.7 0.9 1.1 1.3
  alter vlevel dc = $level
  op
  let ra = (v(level)-v(a))/10u
  let rb = (v(level)-v(b))/10u
  let rc = (v(level)-v(c))/10u
  if ra > worst_a
    let worst_a = ra
  end
  if rb > worst_b
    let worst_b = rb
  end
  if rc > worst_c
    let worst_c = rc
  end
end
let plate_kohm = worst_a/1000
let shared_kohm = worst_b/1000
let fractional_kohm = worst_c/1000
echo "plate_ron_kohm = $&plate_kohm"
echo "shared_ron_kohm = $&shared_kohm"
echo "fractional_ron_kohm = $&fractional_kohm"
* the 14-unit k2 branch at cap high through its plate and shared switches
let k2_tau = (worst_a + worst_b)*14*61.3f*1e9
echo "k2_tau_ns = $&k2_tau"
.endc
.end
