* tisel_tspc
.subckt tisel_tspc vdda vss en enb clk gate q

* Sample stage, follows s while clk is high and gate is high
* The pull-up takes its supply from gate, so it cannot raise x while
* counting is held.
xm1 x s gate vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ x only rises while clk is low, no hurry
xm2 x clk a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pulls x low within half a period
xm3 a s b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xm2
xm4 b gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xm2, static while counting

* Hold path, x copies s while gate is low
xm5 h gate vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 $ only has to beat leakage
xm15 x q h vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as xm5
* The hold pull-down returns to gate. While counting it can only raise x,
* which stage 1 does anyway.
xm16 x q gate vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ beats the xm1 leakage, minimum

* Evaluate stage, precharged low while clk is high. The header xm18 cuts
* the pull-up of y in power-down, so that xm14 need not overpower it.
xm6 y clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ small y, minimum clk load
xm18 d enb vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice xm7, so the stack stays fast
xm7 c clk d vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 $ y must rise before s glitches
xm8 y x c vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xm7

* State stage, driven while clk is low
xm9 e clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak pull-up limits the hold glitch
xm10 s y e vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xm9
xm11 s y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ pulls a glitch back fast

* Output, q is the complement of s
xm12 q s vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 $ drives the bridge wire
xm13 q s vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ as xm12

* Power-down, y low so that s is high, q low and x high, whatever count
* was held. Nodes b and d are clamped because the devices on either side
* of them are off there.
xm14 y enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ clamp, minimum, nothing pulls y up
xm17 b enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ clamp, minimum
xm19 d enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ clamp, minimum, also holds c through xm7

* Wiring
cw_x x vss 0.3f
cw_y y vss 0.3f
cw_s s vss 0.4f
cw_q q vss 0.5f
cw_h h vss 0.1f
cw_d d vss 0.2f
.ends
