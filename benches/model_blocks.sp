sable-notch model block runs: resonator coefficients and op-amp output limits
.include benches/coefficient_core.inc
.include benches/coefficients.inc

.control
set numdgt=15

* Op-amp output against its input, from vcm to 50 mV past each rail, for its output limits.
* Each half starts at vcm, because every railed point needs gmin stepping at ss_hot.
set wr_singlescale
set wr_vecnames
let top = @vdd[dc] - 0.8
set top = "$&top"
foreach half 1 2
  if $half = 1
    dc vctl 0 -0.95 -0.1
  else
    dc vctl 0 $top 0.1
  end
  let ctl = v(ctl)
  let output1 = v(out1)
  let input1 = v(inn1)
  let output2 = v(out2)
  let input2 = v(inn2)
  wrdata limits{$half}.txt ctl output1 input1 output2 input2
end
.endc
.end
