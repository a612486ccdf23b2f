trim from a code above 32, then the start level half an LSB lower
vbase in 0 0.45
vsupply vddd 0 1.2
vvpre vpre_source 0 0
rvpre vpre_source vpre 10
rload vpre 0 10k

* code 75 from 426 ns, 0 from 470 ns, 0 before
vcode9 code9 0 pwl(0 0 426n 0 426.1n 0 470n 0 470.1n 0)
vcode8 code8 0 pwl(0 0 426n 0 426.1n 0 470n 0 470.1n 0)
vcode7 code7 0 pwl(0 0 426n 0 426.1n 0 470n 0 470.1n 0)
vcode6 code6 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode5 code5 0 pwl(0 0 426n 0 426.1n 0 470n 0 470.1n 0)
vcode4 code4 0 pwl(0 0 426n 0 426.1n 0 470n 0 470.1n 0)
vcode3 code3 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode2 code2 0 pwl(0 0 426n 0 426.1n 0 470n 0 470.1n 0)
vcode1 code1 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)
vcode0 code0 0 pwl(0 0 426n 0 426.1n 1.2 470n 1.2 470.1n 0)

.save v(in) v(vpre) v(vddd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.control
set code_trim
set start_step_at = 480n
stop when time > 1n
tran 0.1n 520n
.endc
.include ../../bench/trim.inc
.control
meas tran vpre_trimmed find v(vpre) at=475n
meas tran vpre_lower find v(vpre) at=490n
.endc
.end
