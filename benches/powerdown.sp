* tisel powerdown bench

* Two copies run side by side from a zero initial state. The second copy's vdda rail is ground and its
* vss rail sits at -vdd, so each of its nodes starts at its own vdda. The logic is in reset while enable
* is low, so each copy's count gate and sample inputs are tied low as the reset drives them. The
* conversion clock is held low, so the supply currents are leakage alone.
.include netlists/tisel_vcos.sp
.include netlists/tisel_core.sp

* copy started at vss
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}
vsp srcp 0 0.25
vsn srcn 0 0.25
rsp srcp vinp 1k
rsn srcn vinn 1k
iref bref 0 20u
xmref bref bref vbias vbias sg13_lv_pmos w=4u l=1u
xmout bout bref vbias vbias sg13_lv_pmos w=4u l=1u
vib bout ibias 0
vclk clksrc 0 0
rclk clksrc clk 50
ven ensrc 0 0
ren ensrc enable 50
xlow vdda vddd 0 vinp vinn ibias clk enable 0 0 clk_logic enable_logic
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ c0 c1 c2 c3 c4 c5 c6 c7 tisel_core

* copy started at vdda
vhs 0 hvss {vdd}
vhd hvddd hvss {vddd}
vhb hvbias hvss {vdd}
vhp hsrcp hvss 0.25
vhn hsrcn hvss 0.25
rhp hsrcp hvinp 1k
rhn hsrcn hvinn 1k
ihref hbref hvss 20u
xhmref hbref hbref hvbias hvbias sg13_lv_pmos w=4u l=1u
xhmout hbout hbref hvbias hvbias sg13_lv_pmos w=4u l=1u
vhib hbout hibias 0
vhclk hclksrc hvss 0
rhclk hclksrc hclk 50
vhen hensrc hvss 0
rhen hensrc henable 50
xhigh 0 hvddd hvss hvinp hvinn hibias hclk henable hvss hvss hclk_logic henable_logic
+ hq0 hq1 hq2 hq3 hq4 hq5 hq6 hq7 hq8 hq9 hq10 hq11 hq12 hq13 hq14 hq15 hq16 hq17 hq18 hq19
+ hc0 hc1 hc2 hc3 hc4 hc5 hc6 hc7 tisel_core

.options interp
.control
save all
+ @n.xlow.xvcos.xgm.xswitch_bias.nsg13_lv_pmos[ids] @n.xlow.xvcos.xgm.xswitch_pair_p.nsg13_lv_nmos[ids] @n.xlow.xvcos.xgm.xswitch_pair_n.nsg13_lv_nmos[ids]
+ @n.xlow.xvcos.xgm.xcascode_p.nsg13_lv_nmos[ids] @n.xlow.xvcos.xgm.xcascode_n.nsg13_lv_nmos[ids]
+ @n.xlow.xvcos.xgm.xtail_p.nsg13_lv_pmos[ids] @n.xlow.xvcos.xgm.xtail_n.nsg13_lv_pmos[ids]
+ @n.xlow.xvcos.xgm.xsink_p.nsg13_lv_nmos[ids] @n.xlow.xvcos.xgm.xsink_n.nsg13_lv_nmos[ids]
+ @n.xlow.xvcos.xgm.xout_p.nsg13_lv_pmos[ids] @n.xlow.xvcos.xgm.xout_n.nsg13_lv_pmos[ids]
+ @n.xlow.xvcos.xgm.xtail_reference.nsg13_lv_pmos[ids]
tran 2.5n 102.5n 0 200p uic
set filetype=binary
write powerdown.raw
.endc
.end
