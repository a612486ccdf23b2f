* puma_nand2: two-input NAND, sized per instance

.subckt puma_nand2 a b y vdd vss wn=0.6u wp=0.6u
Xna y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.19u} ad={wn*0.34u} ps={wn+0.38u} pd={2*wn+0.68u}
Xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
Cwm m vss 0.2f
.ends puma_nand2
