* tisel transfer bench

.include netlists/tisel_core.sp

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}

* input stair through 1 kOhm per side: 40 ns at -0.4 V, then 16 ns on each 50 mV step
* Each step leaves two periods of the slowest VCO at slow for the reading after 6 ns of settling.
vsp srcp 0 pwl(
+ 0n 0.05 40n 0.05 41n 0.075 56n 0.075 57n 0.1 72n 0.1
+ 73n 0.125 88n 0.125 89n 0.15 104n 0.15 105n 0.175 120n 0.175
+ 121n 0.2 136n 0.2 137n 0.225 152n 0.225 153n 0.25 168n 0.25
+ 169n 0.275 184n 0.275 185n 0.3 200n 0.3 201n 0.325 216n 0.325
+ 217n 0.35 232n 0.35 233n 0.375 248n 0.375 249n 0.4 264n 0.4
+ 265n 0.425 280n 0.425 281n 0.45 296n 0.45)
vsn srcn 0 pwl(
+ 0n 0.45 40n 0.45 41n 0.425 56n 0.425 57n 0.4 72n 0.4
+ 73n 0.375 88n 0.375 89n 0.35 104n 0.35 105n 0.325 120n 0.325
+ 121n 0.3 136n 0.3 137n 0.275 152n 0.275 153n 0.25 168n 0.25
+ 169n 0.225 184n 0.225 185n 0.2 200n 0.2 201n 0.175 216n 0.175
+ 217n 0.15 232n 0.15 233n 0.125 248n 0.125 249n 0.1 264n 0.1
+ 265n 0.075 280n 0.075 281n 0.05 296n 0.05)
rsp srcp vinp 1k
rsn srcn vinn 1k

* bias current from the analog supply through a PMOS mirror
iref bref 0 20u
xmref bref bref vbias vbias sg13_lv_pmos w=4u l=1u
xmout bout bref vbias vbias sg13_lv_pmos w=4u l=1u
vib bout ibias 0

* enable with a 100 ps edge through 50 Ohm
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
ren ensrc enable 50

* count gate held open, so the counted taps drive running dividers
vgate gatesrc 0 {vddd}

* logic absent: clock and sample held low
xcore vdda vddd 0 vinp vinn ibias 0 enable gatesrc 0 clk_logic enable_logic
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ c0 c1 c2 c3 c4 c5 c6 c7 tisel_core

.control
save v(vdda) v(enable) v(srcp) v(srcn)
+ v(xcore.dp_a0) v(xcore.dp_a1) v(xcore.dp_a2) v(xcore.dp_a3) v(xcore.dp_a4)
+ v(xcore.dp_b0) v(xcore.dp_b1) v(xcore.dp_b2) v(xcore.dp_b3) v(xcore.dp_b4)
+ v(xcore.dn_a0) v(xcore.dn_a1) v(xcore.dn_a2) v(xcore.dn_a3) v(xcore.dn_a4)
+ v(xcore.dn_b0) v(xcore.dn_b1) v(xcore.dn_b2) v(xcore.dn_b3) v(xcore.dn_b4)
+ v(xcore.vrp) v(xcore.vrn) v(xcore.itail_p) v(xcore.itail_n)
+ @n.xcore.xgm.xout_p.nsg13_lv_pmos[ids] @n.xcore.xgm.xout_n.nsg13_lv_pmos[ids]
* Start every node at vss, so the run begins in power-down. An operating point of the
* parked circuit fails in some mismatch samples.
tran 10p 296n 0 50p uic
set filetype=binary
write transfer.raw
.endc
.end
