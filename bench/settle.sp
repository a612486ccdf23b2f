* settle: CSA output 150 ns after 4 pC into 40 pF, against its final value

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda ibias 10u
vvrefp vrefp_s 0 0.8
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.25
rvrefn vrefn_s vrefn 10
vvcm vcm_s 0 0.55
rvcm vcm_s vcm 10
vvpre vpre 0 0.4
vvtest vtest 0 0

* controls: reset opens at 20 ns (tick 16), the plate steps to vpre half a tick later
.param t16 = 20n
.param tick = 9.625n
vctl_rst rst_s 0 pwl(0 {vddd} {t16} {vddd} {t16 + 0.2n} 0)
rrst rst_s rst 100
vctl_pre pre_s 0 pwl(0 0 {t16 + tick / 2} 0 {t16 + tick / 2 + 0.2n} {vddd})
rpre pre_s pre 100
vctl_trk trk_s 0 {vddd}
rtrk trk_s trk 100
vctl_tst tst_s 0 0
rtst tst_s tst 100
vlow low 0 0
vhigh high 0 {vddd}

* channel front end, gate closed and DAC tracking
xcsa in out ibias rst vdda vddd 0 puma_csa
xinjector in vpre vtest pre tst vddd 0 puma_injector
xsample out bus trk vddd 0 puma_sample
xdac bus top vrefp vrefn vcm trk low high low low low low low low low low low low vddd 0 puma_dac
cpad in 0 40p

* detector: 4 pC drawn out of the input in 10 ns, 4 ns after the reset opens
.param tpulse = {t16 + 4n}
ipad in 0 pulse(0 0.4m {tpulse} 0.5n 0.5n 9.5n 1)

.option method=gear reltol=1e-4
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
