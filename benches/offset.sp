* tisel offset bench

.include netlists/tisel_vcos.sp

* supplies
vsa vdda 0 {vdd}
vsb vbias 0 {vdd}

* zero input, then full scale, through 1 kOhm per side
* Zero comes first, because the wake leaves the differential frequency within 0.3 MHz of
* its settled value 14 ns after enable, while the full-scale step still moves it by about
* 1 MHz 6 ns later, and only the zero reading needs that accuracy.
vsp srcp 0 pwl(0 0.25 22n 0.25 23n 0.45)
vsn srcn 0 pwl(0 0.25 22n 0.25 23n 0.05)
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
+ v(xvcos.vrp) v(xvcos.vrn)
* Start every node at vss, so the run begins in power-down.
tran 10p 36n 0 50p uic
set filetype=binary
write offset.raw
.endc
.end
