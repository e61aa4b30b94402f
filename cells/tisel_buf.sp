* tisel tap buffer

.subckt tisel_buf vdda vss bias en enb inp inn out

* cut the tail in power-down
* The cut sits below the tail and xhold puts the tail at Vds = 0 when parked,
* because long devices in this kit leak more than short ones.
xtail t bias vdda vdda sg13_lv_pmos w=2u l=1u $ 4 uA at 0.24 V overdrive, l sets the current match that times the slew
xcut s enb t vdda sg13_lv_pmos w=1u l=0.13u $ under 20 mV at 4 uA
xhold t en vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ park, minimum

* compare the tap with its partner
* Both devices share a well on s. Each ring node is the gate of one output-side
* device and one diode-side device, so every node carries the same load.
xown o inp s s sg13_lv_pmos w=0.8u l=0.15u $ output side, drives o up on the timed edge; area sets the offset
xpartner m inn s s sg13_lv_pmos w=0.8u l=0.15u $ as xown

* mirror the partner current
xmirror_in m m vss vss sg13_lv_nmos w=0.5u l=0.3u $ fast enough to release o within the step, offset 10 mV at the input
xmirror_out o m vss vss sg13_lv_nmos w=0.5u l=0.3u $ as xmirror_in

* restore to vdda
* o never climbs above the ring supply plus a threshold, so xup1 is long
* and narrow to keep the current low while it conducts near threshold at fast.
xdown1 x1 o vss vss sg13_lv_nmos w=0.3u l=0.13u $ low trip, so o slews only a little way
xpark1 x1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ park, minimum
xup1 y1 o vdda vdda sg13_lv_pmos w=0.15u l=0.3u $ untimed edge, weak
xcut1 x1 enb y1 vdda sg13_lv_pmos w=0.3u l=0.13u $ series cut of the nor
xdown2 x2 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ untimed edge
xup2 x2 x1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ timed edge into the output stage
xdown3 out x2 vss vss sg13_lv_nmos w=0.8u l=0.13u $ timed edge into latch d, tspc clk and wire
xup3 out x2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ untimed edge, within half a period at the fastest ring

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
cw_x2 x2 vss 0.3f
cw_out out vss 3f
.ends tisel_buf
