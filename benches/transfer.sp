* tisel transfer bench

.include netlists/tisel_vcos.sp

* supplies
vsa vdda 0 {vdd}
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

* VCOs alone, since the latches and counters behind the tap buffers never reach the ring nodes
xvcos vdda 0 vinp vinn ibias enable en enb
+ dp_a0 dp_a1 dp_a2 dp_a3 dp_a4 dp_b0 dp_b1 dp_b2 dp_b3 dp_b4
+ dn_a0 dn_a1 dn_a2 dn_a3 dn_a4 dn_b0 dn_b1 dn_b2 dn_b3 dn_b4 tisel_vcos

.control
save v(vdda) v(enable) v(srcp) v(srcn)
+ v(dp_a0) v(dp_a1) v(dp_a2) v(dp_a3) v(dp_a4)
+ v(dp_b0) v(dp_b1) v(dp_b2) v(dp_b3) v(dp_b4)
+ v(dn_a0) v(dn_a1) v(dn_a2) v(dn_a3) v(dn_a4)
+ v(dn_b0) v(dn_b1) v(dn_b2) v(dn_b3) v(dn_b4)
+ v(xvcos.vrp) v(xvcos.vrn) v(xvcos.itail_p) v(xvcos.itail_n)
+ @n.xvcos.xgm.xout_p.nsg13_lv_pmos[ids] @n.xvcos.xgm.xout_n.nsg13_lv_pmos[ids]
* Start every node at vss, so the run begins in power-down. An operating point of the
* parked circuit fails in some mismatch samples.
tran 10p 296n 0 50p uic
set filetype=binary
write transfer.raw
.endc
.end
