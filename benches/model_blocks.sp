sable-notch model block runs: resonator coefficients and op-amp output limits
.include benches/coefficient_core.inc
.include benches/coefficients.inc

.control
set numdgt=15

* op-amp output against its input, far past the swing, for its output limits
dc vctl -0.98 0.98 0.02
let ctl = v(ctl)
let output1 = v(out1)
let input1 = v(inn1)
let output2 = v(out2)
let input2 = v(inn2)
set wr_singlescale
set wr_vecnames
wrdata limits.txt ctl output1 input1 output2 input2
.endc
.end
