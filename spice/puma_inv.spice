* puma_inv: inverter, sized per instance

.subckt puma_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
Xn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
Xp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends puma_inv
