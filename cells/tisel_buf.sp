* tisel tap buffer

.subckt tisel_buf vdda vss bias en enb inp inn out

* cut the tail in power-down
* The cut sits below the tail and xhold puts the tail at Vds = 0 when parked,
* because long devices in this kit leak more than short ones.
xtail t bias vdda vdda sg13_lv_pmos w=2u l=1u $ 8 uA at typical, long for the current match
xcut s enb t vdda sg13_lv_pmos w=1u l=0.13u $ about 30 mV at 8 uA
xhold t en vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ park, minimum

* compare the tap with its partner
* Both devices share a well on s. Each ring node is the gate of one diode-side
* device and one output-side device, so every node carries the same load.
xown m inp s s sg13_lv_pmos w=0.8u l=0.15u $ diode side, takes the tail when inp falls below inn; area sets the offset
xpartner o inn s s sg13_lv_pmos w=0.8u l=0.15u $ as xown

* mirror the tap's current onto o
* Both pair devices conduct while the buffer rests, so m already sits near
* its threshold when the tap falls and o is pulled down without a wake-up delay.
xmirror_in m m vss vss sg13_lv_nmos w=0.5u l=0.3u $ small, so m follows within a step
xmirror_out o m vss vss sg13_lv_nmos w=0.5u l=0.3u $ as xmirror_in

* release the mirror
* A trickle of about 1 uA drains m once the tap rises, because the diode alone
* lets the mirror current die away too slowly for the fastest ring.
xtrickle m en vss vss sg13_lv_nmos w=0.15u l=8u $ about 1 uA, off in power-down

* restore to vdda
* o rests near the ring supply plus a pmos threshold, below vdda, so xup1 is
* wide against a narrow xdown1 to put the trip high. At slow a balanced pair
* tripped only below 0.4 V and VCO N's taps were lost.
xup1 x1 o vdda vdda sg13_lv_pmos w=1u l=0.13u $ timed edge, trips early in the fall of o
xdown1 x1 o vss vss sg13_lv_nmos w=0.2u l=0.13u $ untimed edge, holds x1 low while o rests
xdown2 out x1 vss vss sg13_lv_nmos w=0.8u l=0.13u $ timed edge into latch d, tspc clk and wire
xup2 out x1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ untimed edge, within half a period at the fastest ring

* park at the rails
xpark_s s enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ park, minimum
xpark_m m enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ park, minimum
xpark_o o enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ park, minimum

* add wiring
cw_t t vss 0.2f
cw_s s vss 0.3f
cw_m m vss 0.2f
cw_o o vss 0.3f
cw_x1 x1 vss 0.3f
cw_out out vss 3f
.ends tisel_buf
