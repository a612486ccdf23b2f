comparator: offset, decision time at 0.25 LSB and power

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* inp is vcm through its source impedance, with the decoupling that puma_dac puts on it
Vcm vcmx 0 0.55
Rcm vcmx inp 10
.include spice/puma_dac.spice
Xvcm inp 0 puma_dac_vcm_decap

* inn is the DAC top plate: 6.5 pF to the array's bottom plates, held through 10 Mohm,
* so that the comparator's kickback stays on it as it does in the channel
Vbleed1 b1 0 0.55
Rbleed1 b1 inn1 10meg
Vplate1 plate1 0 0.55
Xarray1 inn1 plate1 cap_cmim w=65u l=65u

* offset search: the second of two strobes at the same input is read, strobes one tick apart
Vstrobe1 strobe1x 0 pulse(0 {vddd} 2n 0.1n 0.1n 4.7n 9.625n)
Rstrobe1 strobe1x strobe1 100
Xcmp1 inp inn1 strobe1 q1 vdd vddd 0 puma_comparator
Xload1 q1l q1 vddd 0 sg13g2_inv_1

* decision time: a clear decision, then one 0.25 LSB from the trip point a tick later
Vbleed2 b2 0 0.55
Rbleed2 b2 inn2 10meg
Vstep plate2 0 pwl(0 0 1n 0 1.1n 20m 7n 20m 7.1n 0)
Xarray2 inn2 plate2 cap_cmim w=65u l=65u
Vstrobe2 strobe2x 0 pulse(0 {vddd} 2n 0.1n 0.1n 4.7n 9.625n)
Rstrobe2 strobe2x strobe2 100
Vdd2 vdd2 0 {vdd}
Vddd2 vddd2 0 {vddd}
Xcmp2 inp inn2 strobe2 q2 vdd2 vddd2 0 puma_comparator
Xload2 q2l q2 vddd2 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(q1) v(inn1) v(q2) v(inn2) v(strobe2) v(vdd2) i(Vdd2) i(Vddd2)

* trip point of inn against inp, by bisection over +-32 mV
* values are kept in shell variables because every tran opens a new plot
set lo = -32e-3
set hi = 32e-3
repeat 16
  let x = ($lo + $hi) / 2
  alter Vbleed1 dc = 0.55 + x
  alter Vplate1 dc = 0.55 + x
  tran 0.02n 17n
  meas tran qx find v(q1) at=16.5n
  if qx gt 0.5
    set lo = "$&x"
  else
    set hi = "$&x"
  end
end
let trip = ($lo + $hi) / 2
set trip = "$&trip"
let offset_mv = $trip * 1e3
print offset_mv

* decision time after a clear decision of the other sign, 0.25 LSB = 0.134 mV
* from the trip point; the first step is 20 mV or 0.45 V (inn at 1.0 V) above, then
* 20 mV or 0.55 V (inn at 0 V) below
set worst = 0
foreach first 20e-3 0.45
  alter Vbleed2 dc = 0.55 + $trip - 0.134e-3
  alter @Vstep[pwl] = [ 0 0 1e-9 0 1.1e-9 $first 7e-9 $first 7.1e-9 0 ]
  tran 0.02n 21.5n
  meas tran tq trig v(strobe2) val=0.5 rise=2 targ v(q2) val=0.5 rise=1 td=11n
  if tq gt $worst
    set worst = "$&tq"
  end
end
foreach first -20e-3 -0.55
  alter Vbleed2 dc = 0.55 + $trip + 0.134e-3
  alter @Vstep[pwl] = [ 0 0 1e-9 0 1.1e-9 $first 7e-9 $first 7.1e-9 0 ]
  tran 0.02n 21.5n
  meas tran tq trig v(strobe2) val=0.5 rise=2 targ v(q2) val=0.5 fall=1 td=11n
  if tq gt $worst
    set worst = "$&tq"
  end
end
let delay_ns = $worst * 1e9
print delay_ns

* supply power at the 52 MHz average strobe rate, from one tick of the last run
meas tran ia avg i(Vdd2) from=11.5n to=21.125n
meas tran id avg i(Vddd2) from=11.5n to=21.125n
meas tran supply find v(vdd2) at=11n
let energy_pj = -(ia + id) * supply * 9.625e-9 * 1e12
let power_uw = energy_pj * 52e6 * 1e-6
print energy_pj power_uw
rusage time
.endc
.end
