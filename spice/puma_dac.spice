* puma_dac: 1024-unit binary MIM DAC with bottom-plate switches

* unit capacitor and binary groups
* Every unit is its own instance, so that each one draws its own mismatch.
.subckt puma_dac_c1 top bot
XC top bot cap_cmim w=2u l=2u  ; 6.3 fF, smallest unit that keeps the MSB DNL sigma at 0.16 LSB
.ends puma_dac_c1

.subckt puma_dac_c2 top bot
Xa top bot puma_dac_c1
Xb top bot puma_dac_c1
.ends puma_dac_c2

.subckt puma_dac_c4 top bot
Xa top bot puma_dac_c2
Xb top bot puma_dac_c2
.ends puma_dac_c4

.subckt puma_dac_c8 top bot
Xa top bot puma_dac_c4
Xb top bot puma_dac_c4
.ends puma_dac_c8

.subckt puma_dac_c16 top bot
Xa top bot puma_dac_c8
Xb top bot puma_dac_c8
.ends puma_dac_c16

.subckt puma_dac_c32 top bot
Xa top bot puma_dac_c16
Xb top bot puma_dac_c16
.ends puma_dac_c32

.subckt puma_dac_c64 top bot
Xa top bot puma_dac_c32
Xb top bot puma_dac_c32
.ends puma_dac_c64

.subckt puma_dac_c128 top bot
Xa top bot puma_dac_c64
Xb top bot puma_dac_c64
.ends puma_dac_c128

.subckt puma_dac_c256 top bot
Xa top bot puma_dac_c128
Xb top bot puma_dac_c128
.ends puma_dac_c256

.subckt puma_dac_c512 top bot
Xa top bot puma_dac_c256
Xb top bot puma_dac_c256
.ends puma_dac_c512

* vcm decoupling, fourteen units
.subckt puma_dac_vcm_decap vcm vss
Xc1 vcm vss cap_cmim w=70u l=70u  ; 7.4 pF each
Xc2 vcm vss cap_cmim w=70u l=70u
Xc3 vcm vss cap_cmim w=70u l=70u
Xc4 vcm vss cap_cmim w=70u l=70u
Xc5 vcm vss cap_cmim w=70u l=70u
Xc6 vcm vss cap_cmim w=70u l=70u
Xc7 vcm vss cap_cmim w=70u l=70u
Xc8 vcm vss cap_cmim w=70u l=70u
Xc9 vcm vss cap_cmim w=70u l=70u
Xc10 vcm vss cap_cmim w=70u l=70u
Xc11 vcm vss cap_cmim w=70u l=70u
Xc12 vcm vss cap_cmim w=70u l=70u
Xc13 vcm vss cap_cmim w=70u l=70u
Xc14 vcm vss cap_cmim w=70u l=70u
.ends puma_dac_vcm_decap

* make delay
* The first stage is long, since a long device spreads much less over corners than a short one.
.subckt puma_dac_delay a y vdd vss
X1 a m vdd vss puma_inv wn=0.3u wp=1u l=2.4u  ; 1.1 ns at fast_hot for the reference gap
X2 m y vdd vss puma_inv wn=1u wp=2u  ; drives the gate of a switch driver
Cwm m vss 1f
.ends puma_dac_delay

.subckt puma_dac_delay_long a y vdd vss
X1 a m vdd vss puma_inv wn=0.3u wp=0.6u l=2.4u  ; bus and reference gap, 1.7 ns at fast_hot
X2 m y vdd vss puma_inv wn=0.3u wp=0.6u l=2.4u  ; as X1
Cwm m vss 1f
.ends puma_dac_delay_long

* bit slice
* Switches and drivers scale with the bit weight, so that every plate settles with the same
* time constant, and no device is narrower than 0.3u. The vrefn switches are twice the
* width that settling needs: the plates of a low code return the comparator's kickback
* through them, and their thermal noise reaches the open top plate at every decision. Finger counts halve with the weight to
* the nearest whole number, at least one. Gate wires grow by 0.2 fF per um of switch and
* plate wires by 0.5 fF per unit.
.subckt puma_dac_bit bot bus vrefp vrefn bn bp ren renb d vdd vss weight=512
+ wvp={max(0.3u, 192u*weight/512)} ngvp={max(1, floor(48*weight/512 + 0.5))}
+ wvn={max(0.3u, 96u*weight/512)} ngvn={max(1, floor(24*weight/512 + 0.5))}
+ wbn={max(0.3u, 125u*weight/512)} ngbn={max(1, floor(25*weight/512 + 0.5))}
+ wbp={max(0.3u, 250u*weight/512)} ngbp={max(1, floor(50*weight/512 + 0.5))}
+ wgp={max(0.3u, wvp/16)} wgn={max(0.3u, wvn/8)}

* junctions of a multi-finger device, 0.34u end and 0.38u shared diffusions
.param avp={wvp*(0.19u + 0.15u/ngvp)} pvp={wvp + wvp/ngvp + 0.38u*ngvp + 0.3u}
.param avn={wvn*(0.19u + 0.15u/ngvn)} pvn={wvn + wvn/ngvn + 0.38u*ngvn + 0.3u}
.param abn={wbn*(0.19u + 0.15u/ngbn)} pbn={wbn + wbn/ngbn + 0.38u*ngbn + 0.3u}
.param abp={wbp*(0.19u + 0.15u/ngbp)} pbp={wbp + wbp/ngbp + 0.38u*ngbp + 0.3u}

* vrefp and vrefn requests
Xdb d db vdd vss puma_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_nand2 wn={2*wgp} wp={wgp}  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_nor2 wn={wgn} wp={4*wgn}  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w={wvp} l=0.13u ng={ngvp} as={avp} ad={avp} ps={pvp} pd={pvp}  ; vrefp
XMn bot gn vrefn vss sg13_lv_nmos w={wvn} l=0.13u ng={ngvn} as={avn} ad={avn} ps={pvn} pd={pvn}  ; vrefn
XMbn bot bn bus vss sg13_lv_nmos w={wbn} l=0.35u ng={ngbn} as={abn} ad={abn} ps={pbn} pd={pbn}  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w={wbp} l=0.15u ng={ngbp} as={abp} ad={abp} ps={pbp} pd={pbp}  ; bus, top of the swing

* wire loads
Cwbot bot vss {2f + 0.5f*weight}
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss {2f + 0.2f*wvp/1u}
Cwgn gn vss {2f + 0.2f*wvn/1u}
.ends puma_dac_bit

.subckt puma_dac bus top vrefp vrefn vcm trk park topsw d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddd vss

* reference damping and decoupling
* The comparator's kickback returns through the plates and the references, and with
* 2.4 pF on each reference it moved the low codes against the middle ones by 2 LSB at
* fast_hot. The 66 pF on each also keeps the 10 ohm source's noise off the plates
* during the decisions.
Xrdp vrefp vrp vss rsil w=8u l=1u  ; 2.0 ohm
Xrdn vrefn vrn vss rsil w=8u l=1u  ; 2.0 ohm
Xcp1 vrp vss cap_cmim w=70u l=70u  ; 7.4 pF each, nine a reference
Xcp2 vrp vss cap_cmim w=70u l=70u
Xcp3 vrp vss cap_cmim w=70u l=70u
Xcp4 vrp vss cap_cmim w=70u l=70u
Xcp5 vrp vss cap_cmim w=70u l=70u
Xcp6 vrp vss cap_cmim w=70u l=70u
Xcp7 vrp vss cap_cmim w=70u l=70u
Xcp8 vrp vss cap_cmim w=70u l=70u
Xcp9 vrp vss cap_cmim w=70u l=70u
Xcn1 vrn vss cap_cmim w=70u l=70u
Xcn2 vrn vss cap_cmim w=70u l=70u
Xcn3 vrn vss cap_cmim w=70u l=70u
Xcn4 vrn vss cap_cmim w=70u l=70u
Xcn5 vrn vss cap_cmim w=70u l=70u
Xcn6 vrn vss cap_cmim w=70u l=70u
Xcn7 vrn vss cap_cmim w=70u l=70u
Xcn8 vrn vss cap_cmim w=70u l=70u
Xcn9 vrn vss cap_cmim w=70u l=70u

* vcm decoupling, 104 pF at the pin
* The comparator decides the top plate against vcm, so vcm's noise at each decision
* reaches one input alone. Behind the reference buffer's 10 ohm the pin alone gave
* 16.5 uV of it at fast_hot; the MIM filters it below the comparator's window.
Xcv vcm vss puma_dac_vcm_decap

* bus and reference phases, at least 1 ns apart
Xt1 trk tb vddd vss puma_inv  ; input buffer
Xdb trk trkd vddd vss puma_dac_delay_long
Xdr tb tbd vddd vss puma_dac_delay_long
Xab trk trkd bx vddd vss puma_nand2 wn=1u wp=1u  ; bus request, active low
Xar tb tbd renb0 vddd vss puma_nand2 wn=1u wp=1u  ; reference enable, active low
Xr1 renb0 ren vddd vss puma_inv wn=2u wp=4u  ; drives ten slices and the dummy
Xr2 ren renb vddd vss puma_inv wn=2u wp=4u  ; drives ten slices

* bus switch gate lines, shared by every bit
Xbn bx bn vddd vss puma_inv wn=6u wp=12u  ; 1.3 pF of nmos gate
Xb1 bx bx1 vddd vss puma_inv wn=2u wp=4u  ; predriver
Xbp bx1 bp vddd vss puma_inv wn=6u wp=12u  ; 1.1 pF of pmos gate

* array
Xc9 top b9 puma_dac_c512
Xc8 top b8 puma_dac_c256
Xc7 top b7 puma_dac_c128
Xc6 top b6 puma_dac_c64
Xc5 top b5 puma_dac_c32
Xc4 top b4 puma_dac_c16
Xc3 top b3 puma_dac_c8
Xc2 top b2 puma_dac_c4
Xc1 top b1 puma_dac_c2
Xc0 top b0 puma_dac_c1
Xcd top bd puma_dac_c1

* bit slices
* Bits 8 and 7 have 12 fingers on one bus switch, where the rule gives 13.
Xs9 b9 bus vrp vrn bn bp ren renb d9 vddd vss puma_dac_bit weight=512
Xs8 b8 bus vrp vrn bn bp ren renb d8 vddd vss puma_dac_bit weight=256 ngbn=12
Xs7 b7 bus vrp vrn bn bp ren renb d7 vddd vss puma_dac_bit weight=128 ngbp=12
Xs6 b6 bus vrp vrn bn bp ren renb d6 vddd vss puma_dac_bit weight=64
Xs5 b5 bus vrp vrn bn bp ren renb d5 vddd vss puma_dac_bit weight=32
Xs4 b4 bus vrp vrn bn bp ren renb d4 vddd vss puma_dac_bit weight=16
Xs3 b3 bus vrp vrn bn bp ren renb d3 vddd vss puma_dac_bit weight=8
Xs2 b2 bus vrp vrn bn bp ren renb d2 vddd vss puma_dac_bit weight=4
Xs1 b1 bus vrp vrn bn bp ren renb d1 vddd vss puma_dac_bit weight=2
Xs0 b0 bus vrp vrn bn bp ren renb d0 vddd vss puma_dac_bit weight=1

* dummy unit, on the bus in track and at vrefn otherwise
XMdn bd ren vrn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as the LSB
XMdbn bd bn bus vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as the LSB
XMdbp bd bp bus vddd sg13_lv_pmos w=0.49u l=0.15u as=0.167p ad=0.167p ps=1.66u pd=1.66u  ; as the LSB

* park switch
Xk1 park kb vddd vss puma_inv wn=0.5u wp=1u  ; input buffer
Xk2 kb kn vddd vss puma_inv wn=1u wp=2u  ; driver
XMk bus kn vrn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; parks the bus and plate junctions in 1 ns

* top-plate switch
* Its resistance is in series with the sampling network. At vcm = 0.55 V a pmos of the same size
* would add less than a tenth of the nmos conductance, so the switch is an nmos alone.
* Mt is turned off hard. On a slower fall part of its channel charge leaves through the channel
* while it still conducts, in a ratio set by the sampling gate's resistance, which follows the
* input, and the codes bend by up to 0.8 LSB over the range.
Xw1 topsw wb vddd vss puma_inv wn=1u wp=12u  ; predriver
Xw2 wb wn vddd vss puma_inv wn=40u wp=10u  ; 0.9 pF of gate
XMt top wn vcm vss sg13_lv_nmos w=170u l=0.35u ng=21 as=33.5p ad=33.5p ps=186u pd=186u  ; about 100 ohm at vcm, slow_cold

* charge injection dummy
* Mtd, with source and drain on the top plate, takes back the charge that Mt leaves there.
* It is driven from wn, so that it turns on only after Mt is off.
Xw3 wn wd vddd vss puma_inv wn=8u wp=16u  ; dummy driver, after Mt; its noise reaches the top plate through Mtd's gate
XMtd top wd top vss sg13_lv_nmos w=87u l=0.35u ng=11 as=17.7p ad=17.7p ps=99.4u pd=99.4u  ; 0.51 of Mt

* wire loads
Cwtop top vss 150f
Cwbus bus vss 200f
Cwbd bd vss 3f
Cwvrp vrp vss 100f
Cwvrn vrn vss 100f
Cwtb tb vss 1f
Cwtrkd trkd vss 1f
Cwtbd tbd vss 1f
Cwbx bx vss 3f
Cwbx1 bx1 vss 3f
Cwrenb0 renb0 vss 2f
Cwren ren vss 30f
Cwrenb renb vss 30f
Cwbn bn vss 60f
Cwbp bp vss 60f
Cwkb kb vss 1f
Cwkn kn vss 5f
Cwwb wb vss 5f
Cwwn wn vss 30f
Cwwd wd vss 15f
.ends puma_dac
