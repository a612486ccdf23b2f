* puma_sample: sampling gate from the CSA output to the DAC bus

.subckt puma_sample a b trk vddd vss

* fast break, delayed make
* The gate closes about 3 ns after trk rises, after the DAC's park switch has let go of the bus.
Xi1 trk t1 vddd vss puma_inv  ; input buffer
Xd1 t1 t2 vddd vss puma_inv wn=0.3u wp=0.6u l=2.0u  ; long devices, delay flat over corners
Xd2 t2 t1d vddd vss puma_inv wn=0.3u wp=0.6u l=2.0u  ; as Xd1
Xo1 t1 t1d en vddd vss puma_nor2 wn=0.5u wp=2u  ; en rises late, falls at once

* gate drivers
Xb1 en enb vddd vss puma_inv wn=1u wp=2u  ; predriver
Xbp en gp vddd vss puma_inv wn=4u wp=8u  ; 0.45 pF of pmos gate
Xbn enb gn vddd vss puma_inv wn=5u wp=10u  ; 0.6 pF of nmos gate

* transmission gate
* VTN + |VTP| is close to vddd at slow_cold, so mid-swing is the weak point. The nmos is
* lengthened to 0.35u, where its threshold is lower and it gives the most conductance per area.
XMn a gn b vss sg13_lv_nmos w=125u l=0.35u ng=25 as=24.5p ad=24.5p ps=140u pd=140u  ; with the MSB bus switch, 170 ohm worst case at slow_cold
XMp a gp b vddd sg13_lv_pmos w=250u l=0.15u ng=50 as=48.2p ad=48.2p ps=274u pd=274u  ; carries the top of the swing, where the nmos is off

* wire loads
Cwa a vss 20f
Cwb b vss 40f
Cwt1 t1 vss 1f
Cwt2 t2 vss 1f
Cwt1d t1d vss 1f
Cwen en vss 2f
Cwenb enb vss 2f
Cwgp gp vss 15f
Cwgn gn vss 15f
.ends puma_sample
