* puma_comparator: StrongARM latch with a set-reset latch on its outputs

.subckt puma_comparator_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
Xn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
Xp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends puma_comparator_inv

.subckt puma_comparator_nand2 a b y vdd vss wn=0.6u wp=0.6u l=0.13u
Xna y a m vss sg13_lv_nmos w={wn} l={l} as={wn*0.19u} ad={wn*0.34u} ps={wn+0.38u} pd={2*wn+0.68u}
Xnb m b vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xpa y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
.ends puma_comparator_nand2

.subckt puma_comparator_nor2 a b y vdd vss wn=0.3u wp=1.2u l=0.13u
Xna y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xnb y b vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xpa m a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
Xpb y b m vdd sg13_lv_pmos w={wp} l={l} as={wp*0.19u} ad={wp*0.34u} ps={wp+0.38u} pd={2*wp+0.68u}
.ends puma_comparator_nor2

.subckt puma_comparator inp inn strobe q vdda vddd vss

* strobe buffer
Xs1 strobe sb vddd vss puma_comparator_inv wn=1u wp=2u
Xs2 sb clk vddd vss puma_comparator_inv wn=4u wp=8u

* StrongARM core
XMt tail clk vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=12.8p ad=12.8p ps=74.4u pd=74.4u
XM1 x1 inp tail vss sg13_lv_nmos w=128u l=0.26u ng=32 as=24.9p ad=24.9p ps=144u pd=144u
XM2 x2 inn tail vss sg13_lv_nmos w=128u l=0.26u ng=32 as=24.9p ad=24.9p ps=144u pd=144u
XM3 outm outp x1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u
XM4 outp outm x2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u
XM5 outm outp vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XM6 outp outm vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u

* reset
XMr1 x1 clk vdda vdda sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMr2 x2 clk vdda vdda sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMr3 outm clk vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr4 outp clk vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* integration capacitors
* They set the integration time and so the input-referred noise.
Xc10 x1 vss cap_cmim w=26.0u l=26.0u
Xc20 x2 vss cap_cmim w=26.0u l=26.0u
Xc11 x1 vss cap_cmim w=26.0u l=26.0u
Xc21 x2 vss cap_cmim w=26.0u l=26.0u

* set-reset latch, held while the core is in reset
Xi1 outm set vddd vss puma_comparator_inv wn=0.5u wp=1u
Xi2 outp rst vddd vss puma_comparator_inv wn=0.5u wp=1u
Xn1 rst qb qi vddd vss puma_comparator_nor2 wn=0.5u wp=2u
Xn2 set qi qb vddd vss puma_comparator_nor2 wn=0.5u wp=2u

* output buffer
Xo1 qi qo vddd vss puma_comparator_inv wn=0.5u wp=1u
Xo2 qo q vddd vss puma_comparator_inv wn=2u wp=4u

* wire loads
Cwsb sb vss 2f
Cwclk clk vss 10f
Cwtail tail vss 5f
Cwx1 x1 vss 5f
Cwx2 x2 vss 5f
Cwoutm outm vss 3f
Cwoutp outp vss 3f
Cwset set vss 1f
Cwrst rst vss 1f
Cwqi qi vss 2f
Cwqb qb vss 2f
Cwqo qo vss 1f
.ends puma_comparator
