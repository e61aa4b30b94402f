* tisel analog core
.subckt tisel_core vdda vddd vss vinp vinn ibias clk enable count_en sample_in clk_logic enable_logic
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ c0 c1 c2 c3 c4 c5 c6 c7

* VCOs and their tap buffers
xvcos vdda vss vinp vinn ibias enable en enb
+ dp_a0 dp_a1 dp_a2 dp_a3 dp_a4 dp_b0 dp_b1 dp_b2 dp_b3 dp_b4
+ dn_a0 dn_a1 dn_a2 dn_a3 dn_a4 dn_b0 dn_b1 dn_b2 dn_b3 dn_b4 tisel_vcos

* clock and enable into the logic
xclk clk_logic clk vddd vss sg13g2_buf_2
xenable enable_logic enable vddd vss sg13g2_buf_2
cw_clk clk_logic vss 10f
cw_enable enable_logic vss 10f

* count gate and sample lines
xgate gate count_en vddd vss sg13g2_buf_8
xsample sample sample_in vddd vss sg13g2_buf_8
cw_gate gate vss 40f
cw_sample sample vss 40f

* VCO P: phase latches in comb order
xlatch_p_a0 vdda vss en enb dp_a0 sample q0 tisel_latch
xlatch_p_b1 vdda vss en enb dp_b1 sample q1 tisel_latch
xlatch_p_a2 vdda vss en enb dp_a2 sample q2 tisel_latch
xlatch_p_b3 vdda vss en enb dp_b3 sample q3 tisel_latch
xlatch_p_a4 vdda vss en enb dp_a4 sample q4 tisel_latch
xlatch_p_b0 vdda vss en enb dp_b0 sample q5 tisel_latch
xlatch_p_a1 vdda vss en enb dp_a1 sample q6 tisel_latch
xlatch_p_b2 vdda vss en enb dp_b2 sample q7 tisel_latch
xlatch_p_a3 vdda vss en enb dp_a3 sample q8 tisel_latch
xlatch_p_b4 vdda vss en enb dp_b4 sample q9 tisel_latch

* VCO P: counted taps
xcount_p_a0 vdda vss en enb dp_a0 gate c0 tisel_tspc
xcount_p_a2 vdda vss en enb dp_a2 gate c1 tisel_tspc
xcount_p_b0 vdda vss en enb dp_b0 gate c2 tisel_tspc
xcount_p_b2 vdda vss en enb dp_b2 gate c3 tisel_tspc

* VCO P: dummy counter clock inputs, so every tap carries the same load
xdummy_p_a1 vdda vss en enb dp_a1 tisel_dummy
xdummy_p_a3 vdda vss en enb dp_a3 tisel_dummy
xdummy_p_a4 vdda vss en enb dp_a4 tisel_dummy
xdummy_p_b1 vdda vss en enb dp_b1 tisel_dummy
xdummy_p_b3 vdda vss en enb dp_b3 tisel_dummy
xdummy_p_b4 vdda vss en enb dp_b4 tisel_dummy

* VCO N: phase latches in comb order
xlatch_n_a0 vdda vss en enb dn_a0 sample q10 tisel_latch
xlatch_n_b1 vdda vss en enb dn_b1 sample q11 tisel_latch
xlatch_n_a2 vdda vss en enb dn_a2 sample q12 tisel_latch
xlatch_n_b3 vdda vss en enb dn_b3 sample q13 tisel_latch
xlatch_n_a4 vdda vss en enb dn_a4 sample q14 tisel_latch
xlatch_n_b0 vdda vss en enb dn_b0 sample q15 tisel_latch
xlatch_n_a1 vdda vss en enb dn_a1 sample q16 tisel_latch
xlatch_n_b2 vdda vss en enb dn_b2 sample q17 tisel_latch
xlatch_n_a3 vdda vss en enb dn_a3 sample q18 tisel_latch
xlatch_n_b4 vdda vss en enb dn_b4 sample q19 tisel_latch

* VCO N: counted taps
xcount_n_a0 vdda vss en enb dn_a0 gate c4 tisel_tspc
xcount_n_a2 vdda vss en enb dn_a2 gate c5 tisel_tspc
xcount_n_b0 vdda vss en enb dn_b0 gate c6 tisel_tspc
xcount_n_b2 vdda vss en enb dn_b2 gate c7 tisel_tspc

* VCO N: dummy counter clock inputs, so every tap carries the same load
xdummy_n_a1 vdda vss en enb dn_a1 tisel_dummy
xdummy_n_a3 vdda vss en enb dn_a3 tisel_dummy
xdummy_n_a4 vdda vss en enb dn_a4 tisel_dummy
xdummy_n_b1 vdda vss en enb dn_b1 tisel_dummy
xdummy_n_b3 vdda vss en enb dn_b3 tisel_dummy
xdummy_n_b4 vdda vss en enb dn_b4 tisel_dummy

* outputs to the logic
cw_q0 q0 vss 5f
cw_q1 q1 vss 5f
cw_q2 q2 vss 5f
cw_q3 q3 vss 5f
cw_q4 q4 vss 5f
cw_q5 q5 vss 5f
cw_q6 q6 vss 5f
cw_q7 q7 vss 5f
cw_q8 q8 vss 5f
cw_q9 q9 vss 5f
cw_q10 q10 vss 5f
cw_q11 q11 vss 5f
cw_q12 q12 vss 5f
cw_q13 q13 vss 5f
cw_q14 q14 vss 5f
cw_q15 q15 vss 5f
cw_q16 q16 vss 5f
cw_q17 q17 vss 5f
cw_q18 q18 vss 5f
cw_q19 q19 vss 5f
cw_c0 c0 vss 5f
cw_c1 c1 vss 5f
cw_c2 c2 vss 5f
cw_c3 c3 vss 5f
cw_c4 c4 vss 5f
cw_c5 c5 vss 5f
cw_c6 c6 vss 5f
cw_c7 c7 vss 5f
.ends tisel_core
