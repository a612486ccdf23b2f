sampling gate and DAC in track: step settling and on-resistance

* input steps from a 100 ohm source, each held one subcycle (19.25 ns)
* full swing up and down, bottom to middle, middle to top, top to middle
Vsrc src 0 pwl(0 0.267 10n 0.267 10.5n 0.77 29.25n 0.77 29.75n 0.267 48.5n 0.267 49n 0.5185
+ 67.75n 0.5185 68.25n 0.77 87n 0.77 87.5n 0.5185 107n 0.5185)
Rsrc src a 100

* supplies and controls, DAC in track
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtrk trkx 0 {vddd}
Vtop topx 0 {vddd}
Rtrk trkx trk 100
Rtop topx topsw 100
Vpark parkx 0 0
Rpark parkx park 100
Vbit bitx 0 0
Rbit bitx bit 100

* references through their source impedance
Vrp vrp 0 0.80
Vrn vrn 0 0.25
Vcm vcmx 0 0.55
Rrp vrp vrefp 10
Rrn vrn vrefn 10
Rcm vcmx vcm 10

Xgate a bus trk vddd 0 puma_sample
Xdac bus top vrefp vrefn vcm trk park topsw bit bit bit bit bit bit bit bit bit bit vddd 0 puma_dac
Xcmp vcm top strobe cmp vdd vddd 0 puma_comparator
Vstrobe strobe 0 0

* probe current out of the MSB bottom plate, used by the DC sweep only
Iprobe xdac.b9 0 dc 0

.options method=gear reltol=1e-4
.control
set num_threads=1

* plates against the source one subcycle after each step
tran 0.1n 106.5n
let worst = 0
foreach t 29.25n 48.5n 67.75n 87n 106.25n
  meas tran source find v(src) at=$t
  foreach n b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
    meas tran plate find v(xdac.$n) at=$t
    let err = abs(plate - source)
    if err > worst
      let worst = err
    end
  end
end
let error_lsb = worst / 0.537e-3
print error_lsb

* gate plus MSB bus switch, 10 uA drawn from the MSB plate
alter Iprobe dc = 10u
dc Vsrc 0.267 0.77 0.005
let ron = (v(a) - v(xdac.b9)) / 10u
meas dc ron_max_ohm max ron
rusage time
.endc
.end
