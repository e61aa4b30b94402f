* tisel transfer bench

.include netlists/tisel_core.sp

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}

* input stair through 1 kOhm per side: 45 ns at -0.4 V, then 26 ns on each 50 mV step
vsp srcp 0 pwl(
+ 0n 0.05 45n 0.05 46n 0.075 71n 0.075 72n 0.1 97n 0.1
+ 98n 0.125 123n 0.125 124n 0.15 149n 0.15 150n 0.175 175n 0.175
+ 176n 0.2 201n 0.2 202n 0.225 227n 0.225 228n 0.25 253n 0.25
+ 254n 0.275 279n 0.275 280n 0.3 305n 0.3 306n 0.325 331n 0.325
+ 332n 0.35 357n 0.35 358n 0.375 383n 0.375 384n 0.4 409n 0.4
+ 410n 0.425 435n 0.425 436n 0.45 461n 0.45)
vsn srcn 0 pwl(
+ 0n 0.45 45n 0.45 46n 0.425 71n 0.425 72n 0.4 97n 0.4
+ 98n 0.375 123n 0.375 124n 0.35 149n 0.35 150n 0.325 175n 0.325
+ 176n 0.3 201n 0.3 202n 0.275 227n 0.275 228n 0.25 253n 0.25
+ 254n 0.225 279n 0.225 280n 0.2 305n 0.2 306n 0.175 331n 0.175
+ 332n 0.15 357n 0.15 358n 0.125 383n 0.125 384n 0.1 409n 0.1
+ 410n 0.075 435n 0.075 436n 0.05 461n 0.05)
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
tran 10p 461n 0 50p uic
set filetype=binary
write transfer.raw
.endc
.end
