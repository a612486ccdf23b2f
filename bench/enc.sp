* enc: input-referred noise charge with reset-and-sample weighting

.include bench/frontend.inc

* controls: reset closed, injector plate at vss, gate and DAC tracking as in ticks 12 to 15
vctl_rst rst_s 0 {vddd}
vctl_trk trk_s 0 {vddd}
vctl_pre pre_s 0 0
vctl_tst tst_s 0 0
ipad 0 in dc 0 ac 0

* comparator: a second one, strobed 0.25 LSB off balance, gives the integration window
vstrobe_t strobe_t_s 0 pulse(0 {vddd} 1n 0.1n 0.1n 6n 20n)
rstrobe_t strobe_t_s strobe_t 100
vcmpt_inn cmpt_inn vcm -0.134m
xcmpt vcm cmpt_inn strobe_t cmpt_q vdda vddd 0 puma_comparator

* its input pair at the integration operating point, drains held at the window's
* middle level; the differential drain current, 1 V per mA, passes a noiseless
* first-order low-pass with the window's noise bandwidth of 1 / (2 T)
* The pair sees the pins as at the decisions: vcm behind its own 10 ohm on the first
* input, and on the second the open top plate of a DAC at the pedestal code (bit 5 on
* vrefp, the others on vrefn), whose references are behind 10 ohm each.
xcmpn cmpn_inp top_d cmpn_x1 cmpn_x2 cmpn_tail cmpn_clk 0 puma_comparator_input
vcmpn_clk cmpn_clk 0 {vddd}
vcmpn_in cmpn_inp vcm_d dc 0 ac 0
vvcm_d vcm_d_s 0 0.55
rvcm_d vcm_d_s vcm_d 10
vvrefp_d vrefp_d_s 0 0.80
rvrefp_d vrefp_d_s vrefp_d 10
vvrefn_d vrefn_d_s 0 0.25
rvrefn_d vrefn_d_s vrefn_d 10
xdac_d bus_d top_d vrefp_d vrefn_d vcm_d low low low low low low low high low low low low low vddd 0 puma_dac

* The top plate and the bus float from the sample at tick 0 to the last decision at
* tick 10, 101 ns later, so for the noise run they are held through noiseless
* resistors that give that time constant: slower noise, such as the gate current of
* the devices on them, has no time to build up in a cycle. An inductor holds each at
* DC, because with the resistor alone the operating point failed at typical.
vvcm_hold vcm_hold 0 0.55
rtop_d top_d vcm_hold 10k noisy=0
rbus_d bus_d vcm_hold 10k noisy=0
ltop_d top_d vcm_hold 1
lbus_d bus_d vcm_hold 1
vcmpn_hold cmpn_hold 0 {vdd - 0.25}
vcmpn_x1 cmpn_hold cmpn_x1 0
vcmpn_x2 cmpn_hold cmpn_x2 0
bcmpn cmpn_diff 0 v = (i(vcmpn_x1) - i(vcmpn_x2)) * 1k
rcmpn cmpn_diff cmpn_win 1k noisy=0
ccmpn cmpn_win 0 1p

* top-plate attenuation: a DAC converting, every plate at its own vrefn, top plate open
* and held at vcm for DC only,
* with a comparator in reset on it
vvrefn_a vrefn_a_s 0 0.25 ac 0
rvrefn_a vrefn_a_s vrefn_a 10
* Its other pins sit on noiseless sources, so that its decoupling does not hold the
* bench's own vcm and vrefp.
vvrefp_hold vrefp_hold 0 0.80
xdac_a bus_a top_a vrefp_hold vrefn_a vcm_hold low low low low low low low low low low low low low vddd 0 puma_dac
xcomparator_a vcm_hold top_a low comparator_a_q vdda vddd 0 puma_comparator
lbus_a bus_a vcm_hold 1e6
ltop_a top_a vcm_hold 1e6

* DC hold for amplification: out = in - vshift, open above 1 kHz
vshift outs out 0
lhold outs in 1e6

* noise probes, in electrons
* CF and Cinj at this corner, from the kit's MIM model; the gate and wiring add about 0.4 pF to the pad
.param qe = 1.602177e-19
.param cfq = {2 * (cap_carea * 54.72 * 54.72 + 40e-18 * 4 * 54.72)}
.param cinjq = {cap_carea * 51.58 * 51.58 + 40e-18 * 4 * 51.58}
.param cgndq = 40.4p
* CF and the DAC unit in pF as node voltages, for the control script
bcfq cfq_pf 0 v = cfq * 1e12
.param unitq = {cap_carea * 2 * 2 + 40e-18 * 4 * 2}
bunitq unitq_pf 0 v = unitq * 1e12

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
* ngspice has no periodic noise analysis, so this is an estimate from .noise runs at
* the reset and amplification operating points and at the comparator's integration
* operating point. The reset switch's slow noise does not come back after release, so
* the part of it that the high-pass removes is added back: CF^2 kT R / 150 ns, with R
* the switch path's resistance.

* comparator window
* Its noise acts at the decisions, so it is referred to the sampled voltage through
* the top plate's attenuation and to the input through CF. The window T runs from the
* strobe's middle to the point where the latch outputs, reset at vdda, have fallen by
* a tenth, which is when the latch takes over from the input pair.
* The DC holds are made short for the transient, where 1 MH would stall the time step.
alter lhold = 1n
alter lbus_a = 1n
alter ltop_a = 1n
tran 20p 4n
alter lhold = 1e6
alter lbus_a = 1e6
alter ltop_a = 1e6
let clk_level = v(xcmpt.clk) / v(vddd)
let out_level = (v(xcmpt.outp) + v(xcmpt.outm)) / 2 / v(vdda)
meas tran t_strobe when clk_level=0.5 rise=1
meas tran t_latch when out_level=0.9 fall=1
let window_ns = (t_latch - t_strobe) * 1e9
set windowns = "$&window_ns"
let t_middle = (t_strobe + t_latch) / 2
set tmiddle = "$&t_middle"
meas tran x_middle find v(xcmpt.x1) at=$tmiddle
let r_window = (t_latch - t_strobe) / 2 / 1p
alter vcmpn_hold dc = $&x_middle
alter rcmpn = $&r_window

* reset operating point, the transient's first point
let vbase_v = v(in)[0]
let vddd_v = v(vddd)[0]
print vbase_v
set vbase = "$&vbase_v"
set vdddv = "$&vddd_v"
let cf_pf = v(cfq_pf)[0]
set cfpf = "$&cf_pf"
let unit_pf = v(unitq_pf)[0]
set unitpf = "$&unit_pf"

* the switch path's resistance from the feedback admittance at 100 kHz, where the
* DC hold is open and CF is only a small part of it
alter @ipad[acmag] = 1
alter @vcmpn_in[acmag] = 1
alter @vvrefn_a[acmag] = 1
ac lin 1 100k 100k
let reset_ohm = 1 / real(1 / (v(in) - v(out)))
print reset_ohm
set rsw = "$&reset_ohm"
let gain_window = mag(v(cmpn_win))
set gainwindow = "$&gain_window"
let attenuation = mag(v(top_a))
set atten = "$&attenuation"
alter @ipad[acmag] = 0
alter @vcmpn_in[acmag] = 0
alter @vvrefn_a[acmag] = 0

* reset
noise v(frozen_w) ipad dec 20 1e3 1e10 1
let total = onoise_total
set reset_e = "$&total"

* main devices: channel, induced gate and flicker noise
* The drawn CSA core is simulated extracted, where its devices lose their names, so
* only the schematic blocks' switches are listed here. make noise-table lists the
* core's and the injector's devices and resistors on the schematic.
set devices = ( xdac.xmt.nsg13_lv_nmos xsample.xmn.nsg13_lv_nmos )
set device_names = ( dac_top_switch sample_gate )
set resistors = ( )
set resistor_names = ( )
set reset_shares = ( )

* pins, each behind the source resistance that the datasheet states
set pins = ( rvcm rvrefp rvrefn rvpre rvtest )
set pin_names = ( vcm vrefp vrefn vpre vtest )
set reset_pins = ( )
foreach pin $pins
  let sq = onoise_total_{$pin}^2
  set reset_pins = ( $reset_pins "$&sq" )
end
foreach device $devices
  let sq = 0
  foreach c idid igig flicker
    let part = onoise_total_n.{$device}_{$c}
    let sq = sq + part^2
  end
  set reset_shares = ( $reset_shares "$&sq" )
end

* resistors: body and end noise of r3_cmc
* These noise names hold spaces, so each is quoted and written out.
foreach resistor $resistors
  let sq = 0
  let part = "onoise_total_n.{$resistor}_body thermal noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_body 1/f noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_end 1 resistance thermal noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_end 2 resistance thermal noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_end 1 parasitic shot noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_end 2 parasitic shot noise"
  let sq = sq + part^2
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

set amp_pins = ( )
foreach pin $pins
  let sq = onoise_total_{$pin}^2
  set amp_pins = ( $amp_pins "$&sq" )
end

* main devices and resistors
set amp_shares = ( )
foreach device $devices
  let sq = 0
  foreach c idid igig flicker
    let part = onoise_total_n.{$device}_{$c}
    let sq = sq + part^2
  end
  set amp_shares = ( $amp_shares "$&sq" )
end
foreach resistor $resistors
  let sq = 0
  let part = "onoise_total_n.{$resistor}_body thermal noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_body 1/f noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_end 1 resistance thermal noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_end 2 resistance thermal noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_end 1 parasitic shot noise"
  let sq = sq + part^2
  let part = "onoise_total_n.{$resistor}_end 2 parasitic shot noise"
  let sq = sq + part^2
  set amp_shares = ( $amp_shares "$&sq" )
end

* noise at the decisions: the comparator's pair and the DAC's switches, and the pins
* vcm, vrefp and vrefn, each printed in uV at the comparator's input
let top_f = 1025 * $unitpf * 1e-12 / $atten
alter rtop_d = 101n / top_f
alter rbus_d = 101n / top_f
noise v(cmpn_win) vcmpn_in dec 20 1e3 1e10 1
let to_uv = 1e6 / $gainwindow
let decision_uv = onoise_total * to_uv
let decision_vcm_uv = onoise_total_rvcm_d * to_uv
let decision_vrefp_uv = onoise_total_rvrefp_d * to_uv
let decision_vrefn_uv = onoise_total_rvrefn_d * to_uv
let pins_uv = sqrt(decision_vcm_uv^2 + decision_vrefp_uv^2 + decision_vrefn_uv^2)
let comparator_uv = sqrt(decision_uv^2 - pins_uv^2)
let comparator_window_ns = $windowns
let comparator_attenuation = $atten
let uv_to_e = 1e-6 / comparator_attenuation * $cfpf * 1e-12 / 1.602177e-19
let comparator_e = comparator_uv * uv_to_e
let decision_pins_e = pins_uv * uv_to_e
print comparator_window_ns comparator_attenuation decision_uv comparator_uv comparator_e
print decision_vcm_uv decision_vrefp_uv decision_vrefn_uv decision_pins_e
set decision_pins = ( "$&decision_vcm_uv" "$&decision_vrefp_uv" "$&decision_vrefn_uv" 0 0 )
set uvtoe = "$&uv_to_e"

* total
let enc_reset_e = $reset_e
let enc_amp_e = $amp_e
let enc_switch_slow_e = $cfpf * 1e-12 / 1.602177e-19 * sqrt(boltz * ($temp + 273.15) * $rsw / 150n)
let enc_e = sqrt(enc_reset_e^2 + enc_switch_slow_e^2 + enc_amp_e^2 + comparator_e^2 + decision_pins_e^2)
print enc_e enc_reset_e enc_switch_slow_e enc_amp_e

* each pin over both phases and the decisions
set k = 1
foreach name $pin_names
  let enc_{$name}_e = sqrt($reset_pins[$k] + $amp_pins[$k] + ($decision_pins[$k] * $uvtoe)^2)
  print enc_{$name}_e
  let next = $k + 1
  set k = "$&next"
end

* main devices and resistors over both phases
set k = 1
foreach name $device_names $resistor_names
  let enc_{$name}_e = sqrt($reset_shares[$k] + $amp_shares[$k])
  print enc_{$name}_e
  let next = $k + 1
  set k = "$&next"
end
rusage time
.endc
.end
