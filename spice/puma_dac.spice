* puma_dac: 1024-unit binary MIM DAC with bottom-plate switches

* gates, sized per instance
.subckt puma_dac_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
Xn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
Xp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends puma_dac_inv

.subckt puma_dac_nand2 a b y vdd vss wn=0.6u wp=0.6u
Xna y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.19u} ad={wn*0.34u} ps={wn+0.38u} pd={2*wn+0.68u}
Xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
Cwm m vss 0.2f
.ends puma_dac_nand2

.subckt puma_dac_nor2 a b y vdd vss wn=0.3u wp=1.2u
Xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
Xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.19u} ad={wp*0.34u} ps={wp+0.38u} pd={2*wp+0.68u}
Cwm m vss 0.2f
.ends puma_dac_nor2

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

* make delay
* The first stage is long, since a long device spreads much less over corners than a short one.
.subckt puma_dac_delay a y vdd vss
X1 a m vdd vss puma_dac_inv wn=0.3u wp=1u l=2.4u  ; 1.1 ns at fast_hot for the reference gap
X2 m y vdd vss puma_dac_inv wn=1u wp=2u  ; drives the gate of a switch driver
Cwm m vss 1f
.ends puma_dac_delay

.subckt puma_dac_delay_long a y vdd vss
X1 a m vdd vss puma_dac_inv wn=0.3u wp=0.6u l=2.4u  ; bus and reference gap, 1.7 ns at fast_hot
X2 m y vdd vss puma_dac_inv wn=0.3u wp=0.6u l=2.4u  ; as X1
Cwm m vss 1f
.ends puma_dac_delay_long

* bit slices
* Switches and drivers scale with the bit weight, so that every plate settles with the same
* time constant. Below 0.3u the devices stay at 0.3u.
.subckt puma_dac_bit0 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=0.6u wp=0.3u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=0.3u wp=1.2u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=0.38u l=0.13u as=0.129p ad=0.129p ps=1.44u pd=1.44u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=0.49u l=0.15u as=0.167p ad=0.167p ps=1.66u pd=1.66u  ; bus, top of the swing

* wire loads
Cwbot bot vss 2.5f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 2.08f
Cwgn gn vss 2.06f
.ends puma_dac_bit0

.subckt puma_dac_bit1 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=0.6u wp=0.3u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=0.3u wp=1.2u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=0.49u l=0.35u as=0.167p ad=0.167p ps=1.66u pd=1.66u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=0.98u l=0.15u as=0.333p ad=0.333p ps=2.64u pd=2.64u  ; bus, top of the swing

* wire loads
Cwbot bot vss 3f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 2.15f
Cwgn gn vss 2.06f
.ends puma_dac_bit1

.subckt puma_dac_bit2 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=0.6u wp=0.3u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=0.3u wp=1.2u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=0.38u l=0.13u as=0.129p ad=0.129p ps=1.44u pd=1.44u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=0.98u l=0.35u as=0.333p ad=0.333p ps=2.64u pd=2.64u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=1.95u l=0.15u as=0.663p ad=0.663p ps=4.58u pd=4.58u  ; bus, top of the swing

* wire loads
Cwbot bot vss 4f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 2.3f
Cwgn gn vss 2.08f
.ends puma_dac_bit2

.subckt puma_dac_bit3 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=0.6u wp=0.3u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=0.3u wp=1.2u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=1.95u l=0.35u as=0.663p ad=0.663p ps=4.58u pd=4.58u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=3.91u l=0.15u as=1.33p ad=1.33p ps=8.5u pd=8.5u  ; bus, top of the swing

* wire loads
Cwbot bot vss 6f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 2.6f
Cwgn gn vss 2.15f
.ends puma_dac_bit3

.subckt puma_dac_bit4 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=0.76u wp=0.38u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=0.3u wp=1.2u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=3.91u l=0.35u as=1.33p ad=1.33p ps=8.5u pd=8.5u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=7.81u l=0.15u ng=2 as=2.07p ad=2.07p ps=12.8u pd=12.8u  ; bus, top of the swing

* wire loads
Cwbot bot vss 10f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 3.2f
Cwgn gn vss 2.3f
.ends puma_dac_bit4

.subckt puma_dac_bit5 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=1.5u wp=0.75u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=0.38u wp=1.52u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=7.81u l=0.35u ng=2 as=2.07p ad=2.07p ps=12.8u pd=12.8u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=15.62u l=0.15u ng=3 as=3.75p ad=3.75p ps=22.3u pd=22.3u  ; bus, top of the swing

* wire loads
Cwbot bot vss 18f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 4.4f
Cwgn gn vss 2.6f
.ends puma_dac_bit5

.subckt puma_dac_bit6 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=3.0u wp=1.5u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=0.75u wp=3.0u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.16p ad=5.16p ps=30.6u pd=30.6u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=15.62u l=0.35u ng=3 as=3.75p ad=3.75p ps=22.3u pd=22.3u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=31.25u l=0.15u ng=6 as=6.72p ad=6.72p ps=39u pd=39u  ; bus, top of the swing

* wire loads
Cwbot bot vss 34f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 6.8f
Cwgn gn vss 3.2f
.ends puma_dac_bit6

.subckt puma_dac_bit7 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=6.0u wp=3.0u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=1.5u wp=6.0u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=9.72p ad=9.72p ps=56.9u pd=56.9u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=31.25u l=0.35u ng=6 as=6.72p ad=6.72p ps=39u pd=39u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=62.5u l=0.15u ng=12 as=12.7p ad=12.7p ps=72.6u pd=72.6u  ; bus, top of the swing

* wire loads
Cwbot bot vss 66f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 11.6f
Cwgn gn vss 4.4f
.ends puma_dac_bit7

.subckt puma_dac_bit8 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=12.0u wp=6.0u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=3.0u wp=12.0u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=18.8p ad=18.8p ps=109u pd=109u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.16p ad=5.16p ps=30.6u pd=30.6u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=62.5u l=0.35u ng=12 as=12.7p ad=12.7p ps=72.6u pd=72.6u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=125u l=0.15u ng=25 as=24.5p ad=24.5p ps=140u pd=140u  ; bus, top of the swing

* wire loads
Cwbot bot vss 130f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 21.2f
Cwgn gn vss 6.8f
.ends puma_dac_bit8

.subckt puma_dac_bit9 bot bus vrefp vrefn bn bp ren renb d vdd vss

* vrefp and vrefn requests
Xdb d db vdd vss puma_dac_inv wn=1u wp=2u
Xep db renb ep vdd vss puma_dac_nor2 wn=1u wp=4u  ; vrefp while d=1 and trk=0
Xen db ren enb vdd vss puma_dac_nand2 wn=2u wp=2u  ; vrefn while d=0 and trk=0, active low

* fast break, delayed make, one gate from request to switch
* The two sides share no feedback, so that no latch forms while the operating point is found.
Xdp ep epd vdd vss puma_dac_delay
Xdn enb enbd vdd vss puma_dac_delay
Xgp ep epd gp vdd vss puma_dac_nand2 wn=24.0u wp=12.0u  ; drives the vrefp switch gate
Xgn enb enbd gn vdd vss puma_dac_nor2 wn=6.0u wp=24.0u  ; drives the vrefn switch gate

* switches
XMp bot gp vrefp vdd sg13_lv_pmos w=192u l=0.13u ng=48 as=37.1p ad=37.1p ps=215u pd=215u  ; vrefp, 192u at the MSB
XMn bot gn vrefn vss sg13_lv_nmos w=48u l=0.13u ng=12 as=9.72p ad=9.72p ps=56.9u pd=56.9u  ; vrefn, 48u at the MSB
XMbn bot bn bus vss sg13_lv_nmos w=125u l=0.35u ng=25 as=24.5p ad=24.5p ps=140u pd=140u  ; bus, as the sampling gate at the MSB
XMbp bot bp bus vdd sg13_lv_pmos w=250u l=0.15u ng=50 as=48.2p ad=48.2p ps=274u pd=274u  ; bus, top of the swing

* wire loads
Cwbot bot vss 258f
Cwdb db vss 1f
Cwep ep vss 1f
Cwenb enb vss 1f
Cwepd epd vss 1f
Cwenbd enbd vss 1f
Cwgp gp vss 40.4f
Cwgn gn vss 11.6f
.ends puma_dac_bit9

.subckt puma_dac bus top vrefp vrefn vcm trk park topsw d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddd vss

* reference damping and decoupling
* The decoupling is kept small because the 10 ohm source recharges it after every trial, so a
* large one only slows the plates. A bonded reference needs more, with its own damping.
Xrdp vrefp vrp vss rsil w=8u l=1u  ; 1.6 ohm
Xrdn vrefn vrn vss rsil w=8u l=1u  ; 1.6 ohm
Xcp vrp vss cap_cmim w=40u l=40u  ; 2.4 pF
Xcn vrn vss cap_cmim w=40u l=40u  ; 2.4 pF

* bus and reference phases, at least 1 ns apart
Xt1 trk tb vddd vss puma_dac_inv  ; input buffer
Xdb trk trkd vddd vss puma_dac_delay_long
Xdr tb tbd vddd vss puma_dac_delay_long
Xab trk trkd bx vddd vss puma_dac_nand2 wn=1u wp=1u  ; bus request, active low
Xar tb tbd renb0 vddd vss puma_dac_nand2 wn=1u wp=1u  ; reference enable, active low
Xr1 renb0 ren vddd vss puma_dac_inv wn=2u wp=4u  ; drives ten slices and the dummy
Xr2 ren renb vddd vss puma_dac_inv wn=2u wp=4u  ; drives ten slices

* bus switch gate lines, shared by every bit
Xbn bx bn vddd vss puma_dac_inv wn=6u wp=12u  ; 1.3 pF of nmos gate
Xb1 bx bx1 vddd vss puma_dac_inv wn=2u wp=4u  ; predriver
Xbp bx1 bp vddd vss puma_dac_inv wn=6u wp=12u  ; 1.1 pF of pmos gate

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
Xs9 b9 bus vrp vrn bn bp ren renb d9 vddd vss puma_dac_bit9
Xs8 b8 bus vrp vrn bn bp ren renb d8 vddd vss puma_dac_bit8
Xs7 b7 bus vrp vrn bn bp ren renb d7 vddd vss puma_dac_bit7
Xs6 b6 bus vrp vrn bn bp ren renb d6 vddd vss puma_dac_bit6
Xs5 b5 bus vrp vrn bn bp ren renb d5 vddd vss puma_dac_bit5
Xs4 b4 bus vrp vrn bn bp ren renb d4 vddd vss puma_dac_bit4
Xs3 b3 bus vrp vrn bn bp ren renb d3 vddd vss puma_dac_bit3
Xs2 b2 bus vrp vrn bn bp ren renb d2 vddd vss puma_dac_bit2
Xs1 b1 bus vrp vrn bn bp ren renb d1 vddd vss puma_dac_bit1
Xs0 b0 bus vrp vrn bn bp ren renb d0 vddd vss puma_dac_bit0

* dummy unit, on the bus in track and at vrefn otherwise
XMdn bd ren vrn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as the LSB
XMdbn bd bn bus vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as the LSB
XMdbp bd bp bus vddd sg13_lv_pmos w=0.49u l=0.15u as=0.167p ad=0.167p ps=1.66u pd=1.66u  ; as the LSB

* park switch
Xk1 park kb vddd vss puma_dac_inv wn=0.5u wp=1u  ; input buffer
Xk2 kb kn vddd vss puma_dac_inv wn=1u wp=2u  ; driver
XMk bus kn vrn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; parks the bus and plate junctions in 1 ns

* top-plate switch
* Its resistance is in series with the sampling network. At vcm = 0.55 V a pmos of the same size
* would add less than a tenth of the nmos conductance, so the switch is an nmos alone.
Xw1 topsw wb vddd vss puma_dac_inv wn=1u wp=2u  ; predriver
Xw2 wb wn vddd vss puma_dac_inv wn=5u wp=10u  ; 0.9 pF of gate
XMt top wn vcm vss sg13_lv_nmos w=170u l=0.35u ng=21 as=33.5p ad=33.5p ps=186u pd=186u  ; about 100 ohm at vcm, slow_cold

* charge injection dummy
* Mtd, with source and drain on the top plate, takes back the charge that Mt leaves there. At
* 0.46 of Mt rather than half, the top plate moves by 0.3 to 0.6 mV except at fast_hot (2.7 mV).
* It is driven from wn, so that it turns on only after Mt is off.
Xw3 wn wd vddd vss puma_dac_inv wn=2u wp=4u  ; dummy driver, after Mt
XMtd top wd top vss sg13_lv_nmos w=78.2u l=0.35u ng=10 as=16p ad=16p ps=90.1u pd=90.1u  ; 0.46 of Mt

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
