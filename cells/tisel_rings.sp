* tisel ring oscillators

.subckt tisel_rings vdda vss tail_p tail_n en enb
+ ap0 ap1 ap2 ap3 ap4 bp0 bp1 bp2 bp3 bp4
+ an0 an1 an2 an3 an4 bn0 bn1 bn2 bn3 bn4 vrp vrn

* delay the release edge for the clamp gate
xd1 d1 en vdda vss tisel_rings_inv
xd2 d2 d1 vdda vss tisel_rings_inv
xd3 d3 d2 vdda vss tisel_rings_inv
xd4 delayed d3 vdda vss tisel_rings_inv

* gate the supply clamps
* The clamp gate is the nor of en and the delayed edge, so at power-down the
* clamp closes only after the cut switch has opened.
xcn1 clamp en vss vss sg13_lv_nmos w=0.3u l=0.13u
xcn2 clamp delayed vss vss sg13_lv_nmos w=0.3u l=0.13u
xcp1 clampm en vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xcp2 clamp delayed clampm vdda sg13_lv_pmos w=0.6u l=0.13u

* place both oscillators
xvp vdda vss tail_p en enb clamp ap0 ap1 ap2 ap3 ap4 bp0 bp1 bp2 bp3 bp4 vrp tisel_rings_vco
xvn vdda vss tail_n en enb clamp an0 an1 an2 an3 an4 bn0 bn1 bn2 bn3 bn4 vrn tisel_rings_vco
.ends tisel_rings

.subckt tisel_rings_vco vdda vss tail en enb clamp a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 vr

* cut the tail and clamp the supply
* The cut switch well sits on the tail, because body effect from vdda
* doubled its drop.
xcut vr enb tail tail sg13_lv_pmos w=16u l=0.13u ng=8 $ 37 mV at 140 uA, slow corner
xclamp vr clamp vss vss sg13_lv_nmos w=0.5u l=0.13u $ discharges the ring supply in a few ns

* build ring a
xa0 a0 a4 vss vr tisel_rings_stage
xa1 a1 a0 vss vr tisel_rings_stage
xa2 a2 a1 vss vr tisel_rings_stage
xa3 a3 a2 vss vr tisel_rings_stage
xa4 a4 a3 vss vr tisel_rings_stage

* build ring b
xb0 b0 b4 vss vr tisel_rings_stage
xb1 b1 b0 vss vr tisel_rings_stage
xb2 b2 b1 vss vr tisel_rings_stage
xb3 b3 b2 vss vr tisel_rings_stage
xb4 b4 b3 vss vr tisel_rings_stage

* couple a and b
xl0 a0 b0 vss vr tisel_rings_latch
xl1 a1 b1 vss vr tisel_rings_latch
xl2 a2 b2 vss vr tisel_rings_latch
xl3 a3 b3 vss vr tisel_rings_latch
xl4 a4 b4 vss vr tisel_rings_latch

* park ring nodes
xpa0 a0 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa1 a1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa2 a2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa3 a3 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa4 a4 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb0 b0 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb1 b1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb2 b2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb3 b3 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb4 b4 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* time the seed from the ring supply
* The seed edge comes when the ring supply first reaches about one nmos
* threshold, where the rings leave their common rest point. The seed then
* holds until power-down, because the supply dips while the bias settles.
xdetect_reset sense en vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xdetect_hold hold seed vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xdetect_p sense vr hold vdda sg13_lv_pmos w=0.15u l=1u $ weak, so the trip sits near the nmos threshold
xdetect_n sense vr vss vss sg13_lv_nmos w=0.3u l=0.13u
xseed_p seed sense vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ sharp seed edge
xseed_n seed sense vss vss sg13_lv_nmos w=0.15u l=0.13u

* seed the start
* Every node carries the same minimum nmos as a seed capacitor, its gate on
* the node and its source and drain as the plate, and every plate sits at
* vdda once running. The plates of A0 and B1 rise with the seed edge, which
* pushes A0 up and B0 down, the anti-phase mode.
xsa0 seed a0 seed vss sg13_lv_nmos w=0.15u l=0.13u
xsa1 vdda a1 vdda vss sg13_lv_nmos w=0.15u l=0.13u
xsa2 vdda a2 vdda vss sg13_lv_nmos w=0.15u l=0.13u
xsa3 vdda a3 vdda vss sg13_lv_nmos w=0.15u l=0.13u
xsa4 vdda a4 vdda vss sg13_lv_nmos w=0.15u l=0.13u
xsb0 vdda b0 vdda vss sg13_lv_nmos w=0.15u l=0.13u
xsb1 seed b1 seed vss sg13_lv_nmos w=0.15u l=0.13u
xsb2 vdda b2 vdda vss sg13_lv_nmos w=0.15u l=0.13u
xsb3 vdda b3 vdda vss sg13_lv_nmos w=0.15u l=0.13u
xsb4 vdda b4 vdda vss sg13_lv_nmos w=0.15u l=0.13u

.ends tisel_rings_vco

* The pmos wells sit on the ring supply, so no back bias raises the threshold
* at low current.
.subckt tisel_rings_stage out in vss vr
xn out in vss vss sg13_lv_nmos w=1.6u l=0.2u $ l near the drive peak, sets vr at 140 uA, slow corner
xp out in vr vr sg13_lv_pmos w=2.6u l=0.13u $ shortest l gives most drive per fF
.ends tisel_rings_stage

.subckt tisel_rings_latch a b vss vr
xn1 b a vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1 b a vr vr sg13_lv_pmos w=0.15u l=0.13u
xn2 a b vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 a b vr vr sg13_lv_pmos w=0.15u l=0.13u
.ends tisel_rings_latch

.subckt tisel_rings_inv out in vdda vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp out in vdda vdda sg13_lv_pmos w=0.45u l=0.13u
.ends tisel_rings_inv
