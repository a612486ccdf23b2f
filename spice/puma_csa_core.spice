* puma_csa_core: NMOS-input folded-cascode charge amplifier with its bias, CF and reset
.subckt puma_csa_core in out ibias rst vdda vddd vss

* bias from the 10 uA reference
* 10 uA diode, long so that every mirror keeps its ratio at low Vds
XMNB0 ibias ibias vss vss sg13_lv_nmos w=13.3u l=2u ng=1 as=4.522p ad=4.522p ps=27.28u pd=27.28u
* 20 uA into the PMOS reference
XMNB1 pb ibias vss vss sg13_lv_nmos w=26.7u l=2u ng=2 as=9.078p ad=5.073p ps=54.76u pd=27.46u
* PMOS reference at the folding source's density (20 uA against 1.3 mA)
XMPB0 pb pb vdda vdda sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* gate filters keep mirror and resistor noise out of the folding and load sources; the
* resistor's own noise at the gate falls as 1 / (f R C^2), hence both large
XRPF pb pbf vss rhigh w=0.5u l=800u
XCPF pbf vdda cap_cmim w=57.7u l=57.7u
XRNF ibias nbf vss rhigh w=0.5u l=800u
XCNF nbf vss cap_cmim w=57.7u l=57.7u

* fold node reference, vdda minus 10 uA through RFR (about 0.3 V, where the folding
* source is saturated); filtered, since its noise reaches the output through the folding source
XMNB4 vfr ibias vss vss sg13_lv_nmos w=13.3u l=2u ng=1 as=4.522p ad=4.522p ps=27.28u pd=27.28u
XRFR vdda vfr vss rppd w=1u l=85u
XRFRF vfr vfrf vss rhigh w=0.5u l=600u
XCFRF vfrf vdda cap_cmim w=36.5u l=36.5u

* load source node reference, 10 uA into RMR (about 0.15 V)
XMPB1 vmr pb vdda vdda sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRMR vmr vss vss rppd w=1u l=48u

* input cascode gate: replica diode at the cascode's density, lifted 0.3 V by RIC,
* which leaves the input device 0.3 V of Vds
XMPB2 icr pb vdda vdda sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNB5 icr icr ict vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRIC ict vss vss rppd w=1u l=100u
XRICF icr icd vss rhigh w=0.5u l=600u
XCICF icd vss cap_cmim w=36.5u l=36.5u

* top booster: holds the fold node at vfrf
* NMOS pair at the fold node's level, then a follower down to the PMOS cascode's gate.
* Its input noise reaches the output through the folding source's gds, so the pair
* runs at 32 uA a side in weak inversion and the loads are long.
* tail, about 64 uA
XMTT ttl ibias vss vss sg13_lv_nmos w=66.7u l=2u ng=3 as=16.01p ad=16.01p ps=90.37u pd=90.37u
XMTA tda vfrf ttl vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMTB tout fold ttl vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMTPA tda tda vdda vdda sg13_lv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XMTPB tout tda vdda vdda sg13_lv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
* dominant pole of the booster, ahead of the follower's
XCTC tout vss cap_cmim w=28u l=28u
* 40 uA follower and its sink
XMTS vdda tout pcd vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMTK pcd ibias vss vss sg13_lv_nmos w=53.3u l=2u ng=4 as=14.12p ad=10.13p ps=82.07u pd=54.82u

* bottom booster: holds the load source node at vmr
* PMOS followers (20 uA, 10 uA) lift mid into the NMOS pair's range
XMBK1 bms pb vdda vdda sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBK2 bmr pb vdda vdda sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMBS1 vss mid bms bms sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMBS2 vss vmr bmr bmr sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* the reference side is filtered: its noise would reach the output through the load source
XRBF bmr bmf vss rhigh w=0.5u l=600u
XCBF bmf vss cap_cmim w=36.5u l=36.5u
* 40 uA tail
XMBT btl ibias vss vss sg13_lv_nmos w=53.3u l=2u ng=4 as=14.12p ad=10.13p ps=82.07u pd=54.82u
* long pair and loads for gain
XMBN1 bda bmf btl vss sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMBN2 ncd bms btl vss sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMBP1 bda bda vdda vdda sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMBP2 ncd bda vdda vdda sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* input device: 1 mA near weak inversion (gm/Id 24 at slow_cold), since its gm sets the noise
* of the input device, the folding source and the load source alike; minimum length
* keeps the baseline (its Vgs) between 0.29 V at fast_hot and 0.58 V at slow_cold
XM1 drn in vss vss sg13_lv_nmos w=600u l=0.13u ng=60 as=117p ad=114p ps=643.4u pd=622.8u
* input cascode, removes the input device's output conductance from the fold node
XM1C fold icd drn vss sg13_lv_nmos w=100u l=0.3u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* folding source, 1.3 mA at gm/Id near 7 so that its gm stays under 0.6 of the input's
XMF fold pbf vdda vdda sg13_lv_pmos w=600u l=1u ng=60 as=117p ad=114p ps=643.4u pd=622.8u
* PMOS cascode, wide for a low saturation voltage at the top of the swing; short, since
* the booster supplies the gain and its gate is the booster's load
XMCF out pcd fold vdda sg13_lv_pmos w=800u l=0.2u ng=80 as=155p ad=152p ps=851u pd=830.4u
* NMOS cascode, short to keep the bottom booster's load small
XMCL out ncd mid vss sg13_lv_nmos w=200u l=0.2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* 0.3 mA load source, long and wide for a low saturation voltage
XML mid nbf vss vss sg13_lv_nmos w=500u l=2u ng=50 as=98p ad=95p ps=539.6u pd=519u

* feedback capacitor, 9 pF, top plates on the input
XCF1 in out cap_cmim w=54.72u l=54.72u
XCF2 in out cap_cmim w=54.72u l=54.72u

* reset switch driver
XMIP rstb rst vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGP rstg rstb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGN rstg rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch: 115 ohm at slow_cold, where its Vgs is lowest; 0.3 um for a lower threshold
XMR in rstg swm vss sg13_lv_nmos w=60u l=0.3u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
* series resistor: with CF it sets the reset time constant (20 ns at slow corners, so
* that a 6 pC overload leaves under 0.5 LSB by tick 16) and, through the doublet it
* makes with the 47 pF input node, the reset loop's phase margin (63 deg at fast_hot
* with the 20 pF load)
XRR swm out vss rppd w=2u l=13.6u
.ends puma_csa_core
