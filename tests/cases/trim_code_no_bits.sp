trim with the code bits missing
vbase in 0 0.45
vsupply vddd 0 1.2
vvpre vpre_source 0 0
rvpre vpre_source vpre 10
rload vpre 0 10k


.save v(in) v(vpre) v(vddd)
.control
set code_trim
stop when time > 1n
tran 0.1n 500n
.endc
.include ../../bench/trim.inc
.control
meas tran vpre_before find v(vpre) at=435n
meas tran vpre_after find v(vpre) at=450n
.endc
.end
