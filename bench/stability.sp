* stability: CSA loop gain in reset and in amplification, with its loads

.include bench/frontend.inc

* controls: reset closed, injector plate at vss, gate and DAC tracking as in ticks 12 to 15
vctl_rst rst_s 0 {vddd}
vctl_trk trk_s 0 {vddd}
vctl_pre pre_s 0 0
vctl_tst tst_s 0 0

* DC hold for amplification: out = in - vshift, open above 1 kHz
vshift outs out 0
lhold outs in 1e6

* test currents at the two ends of the loop
itin 0 in dc 0 ac 1
itout 0 out dc 0 ac 0

.control
set num_threads=1
* loop gain from the two-port seen at in and out: the amplifier is its only
* non-reciprocal part, so T = -(y21 - y12) y12 / (y11 y22 - y12^2)

op
let vbase_v = v(in)
print vbase_v
let vddd_v = v(vddd)
set vbase = "$&vbase_v"
set vdddv = "$&vddd_v"

* reset
alter @itin[acmag] = 1
alter @itout[acmag] = 0
ac dec 40 1e4 3e9
set pin = $curplot
alter @itin[acmag] = 0
alter @itout[acmag] = 1
ac dec 40 1e4 3e9
set pout = $curplot
let dz = {$pin}.v(in) * v(out) - v(in) * {$pin}.v(out)
let y11 = v(out) / dz
let y12 = -v(in) / dz
let y21 = -{$pin}.v(out) / dz
let y22 = {$pin}.v(in) / dz
let t = -(y21 - y12) * y12 / (y11 * y22 - y12 * y12)
let tdb = db(t)
let tdeg = 180 / pi * cph(t)
meas ac f_reset when tdb=0 fall=1
meas ac ph_reset find tdeg at=f_reset
let pm_reset_deg = 180 + ph_reset
print pm_reset_deg
set pmreset = "$&pm_reset_deg"

* amplification, plate at vpre, at the start level and near the top of a 4 pC pulse
alter vctl_rst dc = 0
alter vctl_pre dc = $vdddv
set pmamp = 180
foreach level 0.2671875 0.72
  let vs = $vbase - $level
  alter vshift dc = $&vs
  alter @itin[acmag] = 1
  alter @itout[acmag] = 0
  ac dec 40 1e4 3e9
  set pin = $curplot
  alter @itin[acmag] = 0
  alter @itout[acmag] = 1
  ac dec 40 1e4 3e9
  let dz = {$pin}.v(in) * v(out) - v(in) * {$pin}.v(out)
  let y11 = v(out) / dz
  let y12 = -v(in) / dz
  let y21 = -{$pin}.v(out) / dz
  let y22 = {$pin}.v(in) / dz
  let t = -(y21 - y12) * y12 / (y11 * y22 - y12 * y12)
  let tdb = db(t)
  let tdeg = 180 / pi * cph(t)
  meas ac f_amp when tdb=0 fall=1
  meas ac ph_amp find tdeg at=f_amp
  let pm = 180 + ph_amp
  echo level $level pm $&pm
  if pm < $pmamp
    set pmamp = "$&pm"
  end
end
let pm_amp_deg = $pmamp
print pm_amp_deg
let pm_deg = $pmreset
if pm_amp_deg < pm_deg
  let pm_deg = pm_amp_deg
end
print pm_deg

rusage time
.endc
.end
