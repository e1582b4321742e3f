.control

* Operating point, and the transient's own, from one start
* The transient solves its operating point apart from .op, and at tt it failed where .op converged.
op
let g_op = -i(vcfb)/$&vsd
print g_op
save i(vcfb)
tran 1n 2n
let g_start = -i(vcfb)/$&vsd
let g_tran_start = g_start[0]
print g_tran_start
.endc
