* tisel transfer bench

.include netlists/tisel_core.sp

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}

* input stair through 1 kOhm per side: 40 ns at -0.4 V, then 15 ns on each 50 mV step
vsp srcp 0 pwl(
+ 0n 0.05 40n 0.05 41n 0.075 55n 0.075 56n 0.1 70n 0.1
+ 71n 0.125 85n 0.125 86n 0.15 100n 0.15 101n 0.175 115n 0.175
+ 116n 0.2 130n 0.2 131n 0.225 145n 0.225 146n 0.25 160n 0.25
+ 161n 0.275 175n 0.275 176n 0.3 190n 0.3 191n 0.325 205n 0.325
+ 206n 0.35 220n 0.35 221n 0.375 235n 0.375 236n 0.4 250n 0.4
+ 251n 0.425 265n 0.425 266n 0.45 280n 0.45)
vsn srcn 0 pwl(
+ 0n 0.45 40n 0.45 41n 0.425 55n 0.425 56n 0.4 70n 0.4
+ 71n 0.375 85n 0.375 86n 0.35 100n 0.35 101n 0.325 115n 0.325
+ 116n 0.3 130n 0.3 131n 0.275 145n 0.275 146n 0.25 160n 0.25
+ 161n 0.225 175n 0.225 176n 0.2 190n 0.2 191n 0.175 205n 0.175
+ 206n 0.15 220n 0.15 221n 0.125 235n 0.125 236n 0.1 250n 0.1
+ 251n 0.075 265n 0.075 266n 0.05 280n 0.05)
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
tran 10p 280n 0 50p uic
set filetype=binary
write transfer.raw
.endc
.end
