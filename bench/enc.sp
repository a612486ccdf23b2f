* enc: input-referred noise charge with reset-and-sample weighting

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

* controls: reset closed, injector plate at vss, gate and DAC tracking
vctl_rst rst_s 0 {vddd}
rrst rst_s rst 100
vctl_trk trk_s 0 {vddd}
rtrk trk_s trk 100
vctl_pre pre_s 0 0
rpre pre_s pre 100
vctl_tst tst_s 0 0
rtst tst_s tst 100
vlow low 0 0
vhigh high 0 {vddd}

* channel front end
xcsa in out ibias rst vdda vddd 0 puma_csa
xinjector in vpre vtest pre tst vddd 0 puma_injector
xsample out bus trk vddd 0 puma_sample
xdac bus top vrefp vrefn vcm trk low high low low low low low low low low low low vddd 0 puma_dac
cpad in 0 40p
ipad 0 in dc 0 ac 0

* DC hold for amplification: out = in - vshift, open above 1 kHz
vshift outs out 0
lhold outs in 1e6

* noise probes, in electrons
* CF and Cinj at this corner, from the kit's MIM model; the gate and wiring add about 0.4 pF to the pad
.param qe = 1.602177e-19
.param cfq = {2 * (cap_carea * 54.72 * 54.72 + 40e-18 * 4 * 54.72)}
.param cinjq = {cap_carea * 51.58 * 51.58 + 40e-18 * 4 * 51.58}
.param cgndq = 40.4p
* CF in pF as a node voltage, for the control script
bcfq cfq_pf 0 v = cfq * 1e12

* charge frozen on the input node when the reset switch opens
bfrozen frozen 0 v = (cgndq * v(in) + cinjq * (v(in) - v(xinjector.plate)) + cfq * (v(in) - v(out))) / qe

* charge that the DAC holds when its top plate opens, as a share of the 1024 units
* on its bottom plates, referred to the input through CF
bsampled sampled 0 v = cfq / qe / 1024 * (512 * v(xdac.b9) + 256 * v(xdac.b8) + 128 * v(xdac.b7)
+ + 64 * v(xdac.b6) + 32 * v(xdac.b5) + 16 * v(xdac.b4) + 8 * v(xdac.b3) + 4 * v(xdac.b2)
+ + 2 * v(xdac.b1) + v(xdac.b0) + v(xdac.bd) - 1024 * v(top))

* first-order high-pass at 1 / (2 pi 150 ns): the slow noise that the reset level and
* the sample 150 ns later share does not reach the code
efrozen frozen_b 0 frozen 0 1
cfrozen frozen_b frozen_w 1p
rfrozen frozen_w 0 150k noisy=0
esampled sampled_b 0 sampled 0 1
csampled sampled_b sampled_w 1p
rsampled sampled_w 0 150k noisy=0

.control
set num_threads=1
* ngspice has no periodic noise analysis, so this is an estimate from two .noise runs
* at the reset and amplification operating points. The reset switch's slow noise does
* not come back after release, so the part of it that the high-pass removes is added
* back: CF^2 kT R / 150 ns, with R the switch path's resistance.

* reset operating point, and the switch path's resistance from the feedback admittance
* at 100 kHz, where the DC hold is open and CF is only a small part of it
op
let vbase_v = v(in)
let vddd_v = v(vddd)
print vbase_v
set vbase = "$&vbase_v"
set vdddv = "$&vddd_v"
let cf_pf = v(cfq_pf)
set cfpf = "$&cf_pf"
alter @ipad[acmag] = 1
ac lin 1 100k 100k
let reset_ohm = 1 / real(1 / (v(in) - v(out)))
print reset_ohm
set rsw = "$&reset_ohm"
alter @ipad[acmag] = 0

* reset
noise v(frozen_w) ipad dec 20 1e3 1e10 1
let total = onoise_total
set reset_e = "$&total"

* main devices: channel, induced gate and flicker noise
set devices = ( xcsa.xm1.nsg13_lv_nmos xcsa.xmf.nsg13_lv_pmos xcsa.xml.nsg13_lv_nmos xcsa.xmr.nsg13_lv_nmos xdac.xmt.nsg13_lv_nmos xsample.xmn.nsg13_lv_nmos )
set device_names = ( input_device folding_source load_source reset_switch dac_top_switch sample_gate )
set reset_shares = ( )
foreach device $devices
  let sq = 0
  foreach c idid igig flicker
    let part = onoise_total_n.{$device}_{$c}
    let sq = sq + part^2
  end
  set reset_shares = ( $reset_shares "$&sq" )
end

* amplification: plate at vpre, output at the start level
alter vctl_rst dc = 0
alter vctl_pre dc = $vdddv
let vs = $vbase - 0.2671875
alter vshift dc = $&vs
noise v(sampled_w) ipad dec 20 1e3 1e10 1
let total = onoise_total
set amp_e = "$&total"

* main devices
set amp_shares = ( )
foreach device $devices
  let sq = 0
  foreach c idid igig flicker
    let part = onoise_total_n.{$device}_{$c}
    let sq = sq + part^2
  end
  set amp_shares = ( $amp_shares "$&sq" )
end

* total
let enc_reset_e = $reset_e
let enc_amp_e = $amp_e
let enc_switch_slow_e = $cfpf * 1e-12 / 1.602177e-19 * sqrt(boltz * ($temp + 273.15) * $rsw / 150n)
let enc_e = sqrt(enc_reset_e^2 + enc_switch_slow_e^2 + enc_amp_e^2)
print enc_e enc_reset_e enc_switch_slow_e enc_amp_e

* main devices over both phases
set k = 1
foreach name $device_names
  let enc_{$name}_e = sqrt($reset_shares[$k] + $amp_shares[$k])
  print enc_{$name}_e
  let next = $k + 1
  set k = "$&next"
end
rusage time
.endc
.end
