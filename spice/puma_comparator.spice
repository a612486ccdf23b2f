* puma_comparator: StrongARM latch with a set-reset latch on its outputs

* tail and input pair
* A subcircuit of its own, so that the noise estimate can bias it at its
* integration operating point.
.subckt puma_comparator_input inp inn x1 x2 tail clk vss
XMt tail clk vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=9.6p ad=9.6p ps=55.8u pd=55.8u  ; narrow, so that at the fast corners the pair integrates at a lower current density
XM1 x1 inp tail vss sg13_lv_nmos w=768u l=0.13u ng=192 as=140p ad=140p ps=840u pd=840u  ; short for a higher threshold, wide for a high gm/Id, which sets the input noise
XM2 x2 inn tail vss sg13_lv_nmos w=768u l=0.13u ng=192 as=140p ad=140p ps=840u pd=840u  ; as M1
.ends puma_comparator_input

.subckt puma_comparator inp inn strobe q vdda vddd vss

* strobe buffer
Xs1 strobe sb vddd vss puma_inv wn=2u wp=4u  ; predriver
Xs2 sb clk vddd vss puma_inv wn=8u wp=16u  ; 0.35 pF of tail and reset gates

* StrongARM core
Xinput inp inn x1 x2 tail clk vss puma_comparator_input
XM3 outm outp x1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u  ; latch, regenerates in about 0.3 ns
XM4 outp outm x2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u  ; as M3
XM5 outm outp vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u  ; latch
XM6 outp outm vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u  ; as M5

* reset
* The tail is reset too. Left floating, it keeps a charge that depends on the last input, and
* the top plate, which floats, picks up a history of about 1.7 mV.
XMr1 x1 clk vdda vdda sg13_lv_pmos w=48u l=0.13u ng=12 as=9.72p ad=9.72p ps=56.9u pd=56.9u  ; resets 2 pF within a 4.8 ns tick
XMr2 x2 clk vdda vdda sg13_lv_pmos w=48u l=0.13u ng=12 as=9.72p ad=9.72p ps=56.9u pd=56.9u  ; as Mr1
XMr3 outm clk vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u  ; output reset
XMr4 outp clk vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u  ; as Mr3
XMr5 tail clk vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.1u pd=10.1u  ; tail reset

* integration capacitors
* They set the integration time and with it the input-referred noise, 2 pF on each side.
Xc11 x1 vss cap_cmim w=26u l=26u
Xc12 x1 vss cap_cmim w=26u l=26u
Xc21 x2 vss cap_cmim w=26u l=26u
Xc22 x2 vss cap_cmim w=26u l=26u

* kickback compensation
* Forming the channels of M1 and M2 draws charge from both inputs. inp is held by its source but
* inn is the floating top plate, so the same charge is put back on inn from the rising clk.
* It is sized in the converter, where the kickback also returns through the plates and the
* references, and not on the comparator bench, whose offset it leaves at -3 to -19 mV.
Xck clk inn cap_cmim w=15.2u l=15.2u

* set-reset latch, which holds the decision while the core is in reset
Xi1 outm set vddd vss puma_inv wn=0.5u wp=1u  ; equal loads on both outputs
Xi2 outp rst vddd vss puma_inv wn=0.5u wp=1u  ; equal loads on both outputs
Xn1 rst qb qi vddd vss puma_nor2 wn=0.5u wp=2u
Xn2 set qi qb vddd vss puma_nor2 wn=0.5u wp=2u

* output buffer
Xo1 qi qo vddd vss puma_inv wn=0.5u wp=1u
Xo2 qo q vddd vss puma_inv wn=2u wp=4u  ; drives the logic input

* wire loads
Cwinp inp vss 10f
Cwinn inn vss 10f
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
