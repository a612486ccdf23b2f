* settle: CSA output 150 ns after 4 pC into 40 pF, against its final value

.include bench/frontend.inc

* controls: reset opens at 20 ns (tick 16), the plate steps to vpre half a tick later
.param t16 = 20n
.param tick = 9.625n
vctl_rst rst_s 0 pwl(0 {vddd} {t16} {vddd} {t16 + 0.2n} 0)
vctl_pre pre_s 0 pwl(0 0 {t16 + tick / 2} 0 {t16 + tick / 2 + 0.2n} {vddd})
vctl_trk trk_s 0 {vddd}
vctl_tst tst_s 0 0

* detector: 4 pC drawn out of the input in 10 ns, 4 ns after the reset opens
.param tpulse = {t16 + 4n}
ipad in 0 pulse(0 0.4m {tpulse} 0.5n 0.5n 9.5n 1)

* rshunt puts 1 TOhm from every node to ground. Without it the operating point failed
* at slow_cold (gmin and source stepping) once vpre and vtest came through 10 ohm and
* the DAC took its pin decoupling; at the other corners it leaves the figures as they were.
.option method=gear reltol=1e-4 rshunt=1e12
* 4 pC, then 0 pC; the final value is taken 600 ns after the pulse
.control
set num_threads=1
stop when time > 1n
tran 0.1n 644n 0 0.5n
.endc
.include bench/trim.inc
.control
meas tran v150 find v(out) at=174n
meas tran vfinal find v(out) at=624n
let error_lsb = abs(v150 - vfinal) / (0.55 / 1024)
print error_lsb
alter @ipad[pulse] = [ 0 0 24n 0.5n 0.5n 9.5n 1 ]
tran 0.1n 644n 0 0.5n
meas tran v150_zero find v(out) at=174n
meas tran vfinal_zero find v(out) at=624n
let error_zero_lsb = abs(v150_zero - vfinal_zero) / (0.55 / 1024)
print error_zero_lsb
rusage time
.endc
.end
