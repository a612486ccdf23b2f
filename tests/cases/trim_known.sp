trim on a known baseline
vbase in 0 0.45
vvpre vpre_source 0 0
rvpre vpre_source vpre 10
rload vpre 0 10k
.control
stop when time > 1n
tran 0.1n 10n
.endc
.include ../../bench/trim.inc
.control
meas tran vpre_pin find v(vpre) at=5n
.endc
.end
