* tisel ring bench

.include netlists/tisel_vcos.sp
.include netlists/tisel_core.sp

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}

* full-scale negative input through 1 kOhm per side
* VCO P runs at its lowest current and VCO N at its highest.
vsp srcp 0 0.05
vsn srcn 0 0.45
rsp srcp vinp 1k
rsn srcn vinn 1k

* bias current from the analog supply through a PMOS mirror
iref bref 0 20u
xmref bref bref vbias vbias sg13_lv_pmos w=4u l=1u
xmout bout bref vbias vbias sg13_lv_pmos w=4u l=1u
vib bout ibias 0

* enable with a 100 ps edge through 50 Ohm
ven ensrc 0 pwl(0 0 2n 0 2.1n {vdd})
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
+ v(xcore.xvcos.vrp) v(xcore.xvcos.vrn) v(xcore.xvcos.bias_buf) i(vsa)
+ v(xcore.xvcos.ap0) v(xcore.xvcos.ap1) v(xcore.xvcos.ap2) v(xcore.xvcos.ap3) v(xcore.xvcos.ap4)
+ v(xcore.xvcos.bp0) v(xcore.xvcos.bp1) v(xcore.xvcos.bp2) v(xcore.xvcos.bp3) v(xcore.xvcos.bp4)
+ v(xcore.xvcos.an0) v(xcore.xvcos.an1) v(xcore.xvcos.an2) v(xcore.xvcos.an3) v(xcore.xvcos.an4)
+ v(xcore.xvcos.bn0) v(xcore.xvcos.bn1) v(xcore.xvcos.bn2) v(xcore.xvcos.bn3) v(xcore.xvcos.bn4)
+ v(xcore.xvcos.xbuf_p_a0.o) v(xcore.xvcos.xbuf_p_b0.o) v(xcore.xvcos.xbuf_n_a0.o) v(xcore.xvcos.xbuf_n_b0.o)
* Start every node at vss, so the run begins in power-down. An operating point of the
* parked circuit fails in some mismatch samples.
tran 10p 36n 0 50p uic
set filetype=binary
write ring.raw
.endc
.end
