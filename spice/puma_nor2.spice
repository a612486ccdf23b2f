* puma_nor2: two-input NOR, sized per instance

.subckt puma_nor2 a b y vdd vss wn=0.3u wp=1.2u
Xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*wn+0.68u} pd={wn+0.38u}
Xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*wp+0.68u} pd={wp+0.38u}
Xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.19u} ad={wp*0.34u} ps={wp+0.38u} pd={2*wp+0.68u}
Cwm m vss 0.2f
.ends puma_nor2
