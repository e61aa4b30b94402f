* tisel powerdown_counted bench

* The core wakes, its dividers count through a 20 ns gate, and enable and the count gate fall
* together at 35 ns, as the logic's reset drops them, so each divider enters power-down holding
* whatever count it reached. The supply current and the divider nodes are read 100 to 140 ns later.
.include netlists/tisel_vcos.sp
.include netlists/tisel_core.sp

.param fall=35n

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}

* input +0.21 V differential through 1 kOhm per side, so that the two VCOs count at different rates
vsp srcp 0 0.355
vsn srcn 0 0.145
rsp srcp vinp 1k
rsn srcn vinn 1k

* bias current from the analog supply through a PMOS mirror
iref bref 0 20u
xmref bref bref vbias vbias sg13_lv_pmos w=4u l=1u
xmout bout bref vbias vbias sg13_lv_pmos w=4u l=1u
vib bout ibias 0

* 100 MHz clock; enable from 1 ns, count gate from 15 ns, both falling at fall
vclk clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd} {fall} {vdd} {fall + 100p} 0)
ren ensrc enable 50
vgate count_en 0 pwl(0 0 15n 0 15.1n {vddd} {fall} {vddd} {fall + 100p} 0)

xcore vdda vddd 0 vinp vinn ibias clk enable count_en 0 clk_logic enable_logic
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ c0 c1 c2 c3 c4 c5 c6 c7 tisel_core

.control
save v(vdda) v(enable) v(count_en) i(vsa) i(vib)
+ v(xcore.xcount_p_a0.x) v(xcore.xcount_p_a0.y) v(xcore.xcount_p_a0.s)
+ v(xcore.xcount_p_a2.x) v(xcore.xcount_p_a2.y) v(xcore.xcount_p_a2.s)
+ v(xcore.xcount_p_b0.x) v(xcore.xcount_p_b0.y) v(xcore.xcount_p_b0.s)
+ v(xcore.xcount_p_b2.x) v(xcore.xcount_p_b2.y) v(xcore.xcount_p_b2.s)
+ v(xcore.xcount_n_a0.x) v(xcore.xcount_n_a0.y) v(xcore.xcount_n_a0.s)
+ v(xcore.xcount_n_a2.x) v(xcore.xcount_n_a2.y) v(xcore.xcount_n_a2.s)
+ v(xcore.xcount_n_b0.x) v(xcore.xcount_n_b0.y) v(xcore.xcount_n_b0.s)
+ v(xcore.xcount_n_b2.x) v(xcore.xcount_n_b2.y) v(xcore.xcount_n_b2.s)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(xcore.dp_a0) v(xcore.dn_a0)
tran 20p 177n 0 200p uic
set filetype=binary
write powerdown_counted.raw
.endc
.end
