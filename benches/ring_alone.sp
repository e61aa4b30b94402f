* tisel ring_alone bench

.include cells/tisel_bias.sp
.include cells/tisel_buf.sp
.include cells/tisel_latch.sp
.include cells/tisel_dummy.sp

* supplies
vsa vdda 0 {vdd}
vsb vbias 0 {vdd}

* tail currents at the ends of the range, from PMOS mirrors on vdda
* VCO P runs at the lowest current and VCO N at the highest.
iref_p bref_p 0 60u
xref_p bref_p bref_p vbias vbias sg13_lv_pmos w=20u l=1u ng=4
xout_p tail_p bref_p vdda vdda sg13_lv_pmos w=20u l=1u ng=4
iref_n bref_n 0 140u
xref_n bref_n bref_n vbias vbias sg13_lv_pmos w=20u l=1u ng=4
xout_n tail_n bref_n vdda vdda sg13_lv_pmos w=20u l=1u ng=4

* release with 100 ps edges through 50 Ohm
ven ensrc 0 pwl(0 0 2n 0 2.1n {vdd})
venb enbsrc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
ren ensrc en 50
renb enbsrc enb 50

xrings vdda 0 tail_p tail_n en enb ap0 ap1 ap2 ap3 ap4 bp0 bp1 bp2 bp3 bp4 an0 an1 an2 an3 an4 bn0 bn1 bn2 bn3 bn4 vrp vrn tisel_rings

* tap buffers, each loaded by a phase latch and a counter clock input
xbias vdda 0 en enb bias_buf tisel_bias
xbuf_p_a0 vdda 0 bias_buf en enb ap0 bp0 dp_a0 tisel_buf
xbuf_p_a1 vdda 0 bias_buf en enb ap1 bp1 dp_a1 tisel_buf
xbuf_p_a2 vdda 0 bias_buf en enb ap2 bp2 dp_a2 tisel_buf
xbuf_p_a3 vdda 0 bias_buf en enb ap3 bp3 dp_a3 tisel_buf
xbuf_p_a4 vdda 0 bias_buf en enb ap4 bp4 dp_a4 tisel_buf
xbuf_p_b0 vdda 0 bias_buf en enb bp0 ap0 dp_b0 tisel_buf
xbuf_p_b1 vdda 0 bias_buf en enb bp1 ap1 dp_b1 tisel_buf
xbuf_p_b2 vdda 0 bias_buf en enb bp2 ap2 dp_b2 tisel_buf
xbuf_p_b3 vdda 0 bias_buf en enb bp3 ap3 dp_b3 tisel_buf
xbuf_p_b4 vdda 0 bias_buf en enb bp4 ap4 dp_b4 tisel_buf
xbuf_n_a0 vdda 0 bias_buf en enb an0 bn0 dn_a0 tisel_buf
xbuf_n_a1 vdda 0 bias_buf en enb an1 bn1 dn_a1 tisel_buf
xbuf_n_a2 vdda 0 bias_buf en enb an2 bn2 dn_a2 tisel_buf
xbuf_n_a3 vdda 0 bias_buf en enb an3 bn3 dn_a3 tisel_buf
xbuf_n_a4 vdda 0 bias_buf en enb an4 bn4 dn_a4 tisel_buf
xbuf_n_b0 vdda 0 bias_buf en enb bn0 an0 dn_b0 tisel_buf
xbuf_n_b1 vdda 0 bias_buf en enb bn1 an1 dn_b1 tisel_buf
xbuf_n_b2 vdda 0 bias_buf en enb bn2 an2 dn_b2 tisel_buf
xbuf_n_b3 vdda 0 bias_buf en enb bn3 an3 dn_b3 tisel_buf
xbuf_n_b4 vdda 0 bias_buf en enb bn4 an4 dn_b4 tisel_buf

* phase latches with the sample clock low, and counter clock loads
xlatch_p_a0 vdda 0 en enb dp_a0 0 qp_a0 tisel_latch
xdummy_p_a0 vdda 0 en enb dp_a0 tisel_dummy
xlatch_p_a1 vdda 0 en enb dp_a1 0 qp_a1 tisel_latch
xdummy_p_a1 vdda 0 en enb dp_a1 tisel_dummy
xlatch_p_a2 vdda 0 en enb dp_a2 0 qp_a2 tisel_latch
xdummy_p_a2 vdda 0 en enb dp_a2 tisel_dummy
xlatch_p_a3 vdda 0 en enb dp_a3 0 qp_a3 tisel_latch
xdummy_p_a3 vdda 0 en enb dp_a3 tisel_dummy
xlatch_p_a4 vdda 0 en enb dp_a4 0 qp_a4 tisel_latch
xdummy_p_a4 vdda 0 en enb dp_a4 tisel_dummy
xlatch_p_b0 vdda 0 en enb dp_b0 0 qp_b0 tisel_latch
xdummy_p_b0 vdda 0 en enb dp_b0 tisel_dummy
xlatch_p_b1 vdda 0 en enb dp_b1 0 qp_b1 tisel_latch
xdummy_p_b1 vdda 0 en enb dp_b1 tisel_dummy
xlatch_p_b2 vdda 0 en enb dp_b2 0 qp_b2 tisel_latch
xdummy_p_b2 vdda 0 en enb dp_b2 tisel_dummy
xlatch_p_b3 vdda 0 en enb dp_b3 0 qp_b3 tisel_latch
xdummy_p_b3 vdda 0 en enb dp_b3 tisel_dummy
xlatch_p_b4 vdda 0 en enb dp_b4 0 qp_b4 tisel_latch
xdummy_p_b4 vdda 0 en enb dp_b4 tisel_dummy
xlatch_n_a0 vdda 0 en enb dn_a0 0 qn_a0 tisel_latch
xdummy_n_a0 vdda 0 en enb dn_a0 tisel_dummy
xlatch_n_a1 vdda 0 en enb dn_a1 0 qn_a1 tisel_latch
xdummy_n_a1 vdda 0 en enb dn_a1 tisel_dummy
xlatch_n_a2 vdda 0 en enb dn_a2 0 qn_a2 tisel_latch
xdummy_n_a2 vdda 0 en enb dn_a2 tisel_dummy
xlatch_n_a3 vdda 0 en enb dn_a3 0 qn_a3 tisel_latch
xdummy_n_a3 vdda 0 en enb dn_a3 tisel_dummy
xlatch_n_a4 vdda 0 en enb dn_a4 0 qn_a4 tisel_latch
xdummy_n_a4 vdda 0 en enb dn_a4 tisel_dummy
xlatch_n_b0 vdda 0 en enb dn_b0 0 qn_b0 tisel_latch
xdummy_n_b0 vdda 0 en enb dn_b0 tisel_dummy
xlatch_n_b1 vdda 0 en enb dn_b1 0 qn_b1 tisel_latch
xdummy_n_b1 vdda 0 en enb dn_b1 tisel_dummy
xlatch_n_b2 vdda 0 en enb dn_b2 0 qn_b2 tisel_latch
xdummy_n_b2 vdda 0 en enb dn_b2 tisel_dummy
xlatch_n_b3 vdda 0 en enb dn_b3 0 qn_b3 tisel_latch
xdummy_n_b3 vdda 0 en enb dn_b3 tisel_dummy
xlatch_n_b4 vdda 0 en enb dn_b4 0 qn_b4 tisel_latch
xdummy_n_b4 vdda 0 en enb dn_b4 tisel_dummy

.control
save v(vdda) v(en) v(vrp) v(vrn)
+ v(ap0) v(ap1) v(ap2) v(ap3) v(ap4) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4)
+ v(an0) v(an1) v(an2) v(an3) v(an4) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4)
* Start every node at vss, so the run begins in power-down.
tran 10p 40n 0 50p uic
set filetype=binary
write ring_alone.raw
.endc
.end
