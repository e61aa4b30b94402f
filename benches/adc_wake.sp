* tisel adc_wake bench

.include netlists/tisel_vcos.sp
.include netlists/tisel_core.sp
.include netlists/tisel_top.sp
.model tisel_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/tisel_ctrl.vvp"] delay=10p)

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}

* full-scale input through 1 kOhm per side
vsp srcp 0 0.45
vsn srcn 0 0.05
rsp srcp vinp 1k
rsn srcn vinn 1k

* bias current from the analog supply through a PMOS mirror
iref bref 0 20u
xmref bref bref vbias vbias sg13_lv_pmos w=4u l=1u
xmout bout bref vbias vbias sg13_lv_pmos w=4u l=1u
vib bout ibias 0

* 100 MHz clock and enable, 100 ps edges through 50 Ohm
vclk clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 4.5n 0 4.6n {vdd})
ren ensrc enable 50

xtop vdda vddd 0 vinp vinn ibias clk enable tisel_top

.control
save v(vdda) v(vddd) v(enable) v(srcp) v(srcn) i(vsa) i(vsd) i(vib)
+ v(xtop.xcore.sample) v(xtop.xcore.gate)
+ v(xtop.xcore.dp_a0) v(xtop.xcore.dp_a1) v(xtop.xcore.dp_a2) v(xtop.xcore.dp_a3) v(xtop.xcore.dp_a4)
+ v(xtop.xcore.dp_b0) v(xtop.xcore.dp_b1) v(xtop.xcore.dp_b2) v(xtop.xcore.dp_b3) v(xtop.xcore.dp_b4)
+ v(xtop.xcore.dn_a0) v(xtop.xcore.dn_a1) v(xtop.xcore.dn_a2) v(xtop.xcore.dn_a3) v(xtop.xcore.dn_a4)
+ v(xtop.xcore.dn_b0) v(xtop.xcore.dn_b1) v(xtop.xcore.dn_b2) v(xtop.xcore.dn_b3) v(xtop.xcore.dn_b4)
+ @n.xtop.xcore.xvcos.xgm.xreference_sink.nsg13_lv_nmos[ids] @n.xtop.xcore.xvcos.xgm.xline_sink.nsg13_lv_nmos[ids]
+ @n.xtop.xcore.xvcos.xgm.xtail_p.nsg13_lv_pmos[ids] @n.xtop.xcore.xvcos.xgm.xtail_n.nsg13_lv_pmos[ids]
+ @n.xtop.xcore.xvcos.xgm.xsink_p.nsg13_lv_nmos[ids] @n.xtop.xcore.xvcos.xgm.xsink_n.nsg13_lv_nmos[ids]
+ @n.xtop.xcore.xvcos.xgm.xdiode_p.nsg13_lv_pmos[ids] @n.xtop.xcore.xvcos.xgm.xdiode_n.nsg13_lv_pmos[ids]
+ @n.xtop.xcore.xvcos.xgm.xout_p.nsg13_lv_pmos[ids] @n.xtop.xcore.xvcos.xgm.xout_n.nsg13_lv_pmos[ids]
* ngspice lowers trtol to 1 for any XSPICE instance, which doubles the time points. Raise it
* to 3, the largest value at which the crossing tap buffer's steps and codes hold against 1.
set xtrtol=3
* Start every node at vss, so the run begins in power-down. An operating point of the
* parked circuit fails in some mismatch samples.
* The run stops once the first window's code is out, because the settled code is read
* from the rates of the taps at the end of that window.
tran 10p 230n 0 50p uic
set filetype=binary
write adc_wake.raw
.endc
.end
