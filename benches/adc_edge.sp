* tisel adc_edge bench

.include netlists/tisel_vcos.sp
.include netlists/tisel_core.sp
.include netlists/tisel_top.sp
.model tisel_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/tisel_ctrl.vvp"] delay=10p)

* enable lead before the first clock edge that the synchroniser takes
.param lead=1.33n
.param edge=25n

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}

* full-scale input through 1 kOhm per side
vsp srcp 0 0.45
vsn srcn 0 0.05
rsp srcp vinp 1k
rsn srcn vinn 1k

* bias current from the analog supply through a PMOS mirror
iref bref 0 20u
xmref bref bref vbias vbias sg13_lv_pmos w=4u l=1u
xmout bout bref vbias vbias sg13_lv_pmos w=4u l=1u
vib bout ibias 0

* 100 MHz clock and enable, 100 ps edges through 50 Ohm
vclk clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 {edge - lead} 0 {edge - lead + 100p} {vdd})
ren ensrc enable 50

xtop vdda vddd 0 vinp vinn ibias clk enable tisel_top

.control
save v(vdda) v(vddd) v(enable) v(srcp) v(srcn)
+ v(xtop.xcore.sample) v(xtop.xcore.gate) v(xtop.xcore.c0) v(xtop.xcore.c1) v(xtop.xcore.c2) v(xtop.xcore.c3)
+ v(xtop.xcore.c4) v(xtop.xcore.c5) v(xtop.xcore.c6) v(xtop.xcore.c7)
+ v(xtop.xcore.dp_a0) v(xtop.xcore.dp_a1) v(xtop.xcore.dp_a2) v(xtop.xcore.dp_a3) v(xtop.xcore.dp_a4)
+ v(xtop.xcore.dp_b0) v(xtop.xcore.dp_b1) v(xtop.xcore.dp_b2) v(xtop.xcore.dp_b3) v(xtop.xcore.dp_b4)
+ v(xtop.xcore.dn_a0) v(xtop.xcore.dn_a1) v(xtop.xcore.dn_a2) v(xtop.xcore.dn_a3) v(xtop.xcore.dn_a4)
+ v(xtop.xcore.dn_b0) v(xtop.xcore.dn_b1) v(xtop.xcore.dn_b2) v(xtop.xcore.dn_b3) v(xtop.xcore.dn_b4)
+ v(xtop.xcore.q0) v(xtop.xcore.q1) v(xtop.xcore.q2) v(xtop.xcore.q3) v(xtop.xcore.q4)
+ v(xtop.xcore.q5) v(xtop.xcore.q6) v(xtop.xcore.q7) v(xtop.xcore.q8) v(xtop.xcore.q9)
set xtrtol=3
tran 10p 247n 0 50p uic
set filetype=binary
write adc_edge.raw
.endc
.end
