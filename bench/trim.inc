* Pedestal trim from the reset operating point: vpre = (Vbase - Vstart) * CF / Cinj,
* with Vstart = vrefn + 32 LSB. The deck names the CSA input in and the vpre source vvpre,
* and stops its transient just after the operating point ('stop when time > 1n'),
* because d_cosim can't run an op and a transient in one ngspice process.
.control
let vbase_v = v(in)[0]
let vpre_v = (vbase_v - 0.2671875) * 9 / 4
alter vvpre dc = vpre_v
print vbase_v vpre_v
delete all
resume
.endc
