trim with no node named in
vbase base 0 0.45
vvpre vpre 0 0
rload vpre 0 10k
.control
stop when time > 1n
tran 0.1n 10n
.endc
.include ../../bench/trim.inc
.end
