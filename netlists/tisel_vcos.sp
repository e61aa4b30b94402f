* tisel VCOs with their tap buffers
.subckt tisel_vcos vdda vss vinp vinn ibias enable en enb
+ dp_a0 dp_a1 dp_a2 dp_a3 dp_a4 dp_b0 dp_b1 dp_b2 dp_b3 dp_b4
+ dn_a0 dn_a1 dn_a2 dn_a3 dn_a4 dn_b0 dn_b1 dn_b2 dn_b3 dn_b4

* release lines from the enable pin
xenb enb enable vdda vss sg13g2_inv_4
xen en enb vdda vss sg13g2_inv_4
cw_en en vss 20f
cw_enb enb vss 20f

* transconductor and rings
xgm vdda vss vinp vinn ibias en enb itail_p itail_n tisel_gm
xrings vdda vss itail_p itail_n en enb ap0 ap1 ap2 ap3 ap4 bp0 bp1 bp2 bp3 bp4 an0 an1 an2 an3 an4 bn0 bn1 bn2 bn3 bn4 vrp vrn tisel_rings

* tap buffer bias
xbias vdda vss en enb bias_buf tisel_bias

* VCO P: tap buffers, each timing its own node's fall where it crosses its partner
xbuf_p_a0 vdda vss bias_buf en enb ap0 bp0 dp_a0 tisel_buf
xbuf_p_a1 vdda vss bias_buf en enb ap1 bp1 dp_a1 tisel_buf
xbuf_p_a2 vdda vss bias_buf en enb ap2 bp2 dp_a2 tisel_buf
xbuf_p_a3 vdda vss bias_buf en enb ap3 bp3 dp_a3 tisel_buf
xbuf_p_a4 vdda vss bias_buf en enb ap4 bp4 dp_a4 tisel_buf
xbuf_p_b0 vdda vss bias_buf en enb bp0 ap0 dp_b0 tisel_buf
xbuf_p_b1 vdda vss bias_buf en enb bp1 ap1 dp_b1 tisel_buf
xbuf_p_b2 vdda vss bias_buf en enb bp2 ap2 dp_b2 tisel_buf
xbuf_p_b3 vdda vss bias_buf en enb bp3 ap3 dp_b3 tisel_buf
xbuf_p_b4 vdda vss bias_buf en enb bp4 ap4 dp_b4 tisel_buf

* VCO N: tap buffers
xbuf_n_a0 vdda vss bias_buf en enb an0 bn0 dn_a0 tisel_buf
xbuf_n_a1 vdda vss bias_buf en enb an1 bn1 dn_a1 tisel_buf
xbuf_n_a2 vdda vss bias_buf en enb an2 bn2 dn_a2 tisel_buf
xbuf_n_a3 vdda vss bias_buf en enb an3 bn3 dn_a3 tisel_buf
xbuf_n_a4 vdda vss bias_buf en enb an4 bn4 dn_a4 tisel_buf
xbuf_n_b0 vdda vss bias_buf en enb bn0 an0 dn_b0 tisel_buf
xbuf_n_b1 vdda vss bias_buf en enb bn1 an1 dn_b1 tisel_buf
xbuf_n_b2 vdda vss bias_buf en enb bn2 an2 dn_b2 tisel_buf
xbuf_n_b3 vdda vss bias_buf en enb bn3 an3 dn_b3 tisel_buf
xbuf_n_b4 vdda vss bias_buf en enb bn4 an4 dn_b4 tisel_buf
.ends tisel_vcos
