trim from a code clipped at 1023
vbase in 0 0.45
vsupply vddd 0 1.2
vvpre vpre_source 0 0
rvpre vpre_source vpre 10
rload vpre 0 10k

* code 1023 from 426 ns, 40 from 470 ns, 0 before
vcode9 code9 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode8 code8 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode7 code7 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode6 code6 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode5 code5 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 1.2)
vcode4 code4 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode3 code3 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 1.2)
vcode2 code2 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode1 code1 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode0 code0 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)

.save v(in) v(vpre) v(vddd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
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
