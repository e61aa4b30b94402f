* tisel tap buffer

.subckt tisel_buf vdda vss vr en enb in out

* invert on the ring supply
xn1 x in vss vss sg13_lv_nmos w=0.15u l=0.15u $ l 0.15 so x still falls at vr 0.5 V, slow corner
xp1 x in vr vr sg13_lv_pmos w=0.8u l=0.13u $ most of the ring node budget, sets the timed edge and its spread

* pull o up through a mirror
* The pull-up is a copy of an nmos current with the ring swing on its gate, so
* it never fights xn2 with the full vdda and trips at the same ring supply
* whatever vdda is. xn8 cuts the mirror once o is high.
xn3 a in m vss sg13_lv_nmos w=0.15u l=0.2u $ ring node load, l near the drive peak at low gate voltage
xn8 m ob vss vss sg13_lv_nmos w=0.3u l=0.13u $ cut, below xn3 so m sits at vss when parked
xp2 a a vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ mirror input, small so a recovers fast after the cut
xp3 o a vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ twice the input current, sets the untimed edge

* hold o high
* A trickle past the cut keeps the mirror on at twice xn9's current while in is
* high. It stops with xn3 when in falls, so the pull-down meets no keeper.
xn9 m vr vss vss sg13_lv_nmos w=0.15u l=10u $ trickle, gate on vr so it scales with xn2

* pull o down on the timed edge
xn2 o x vss vss sg13_lv_nmos w=0.8u l=0.2u $ balances its own delay spread against the charge x draws from vr

* park at the rails
* x needs its own pull-down, because its pmos stops conducting near 0.4 V
* once vr is clamped, and a goes to vdda to turn the mirror off.
xn4 o enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ park, minimum
xn7 x enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ park, minimum
xp6 a en vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ park, minimum

* drive the output
xn5 ob o vss vss sg13_lv_nmos w=0.2u l=0.13u $ untimed edge, kept small to hold the trip high
xp7 ob o vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ trips high, so ob rises early on the timed edge
xn6 out ob vss vss sg13_lv_nmos w=0.8u l=0.13u $ timed edge into latch d, tspc clk and wire
xp8 out ob vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ untimed edge, within half a period at the fastest ring

* add wiring
cw_x x vss 0.3f
cw_a a vss 0.2f
cw_o o vss 0.3f
cw_ob ob vss 0.3f
cw_out out vss 3f
.ends tisel_buf
