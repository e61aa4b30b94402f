* tisel adc_restart bench

.include netlists/tisel_vcos.sp
.include netlists/tisel_core.sp
.include netlists/tisel_top.sp
.model tisel_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/tisel_ctrl.vvp"] delay=10p)

* differential input, in volts
.param level=0.2

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vsb vbias 0 {vdd}

* DC input through 1 kOhm per side
vsp srcp 0 {0.25 + level / 2}
vsn srcn 0 {0.25 - level / 2}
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
* enable rises late in a clock phase and drops for one cycle while the first window counts
* The drop comes in cycle 3 rather than mid-window so that the run can stop 60 ns sooner.
ven ensrc 0 pwl(0 0 5.3n 0 5.4n {vdd} 65.3n {vdd} 65.4n 0 75.3n 0 75.4n {vdd})
ren ensrc enable 50

xtop vdda vddd 0 vinp vinn ibias clk enable tisel_top

.control
save v(vdda) v(vddd) v(enable) v(srcp) v(srcn) i(vsa) i(vsd) i(vib)
+ v(xtop.xcore.sample) v(xtop.xcore.gate)
+ v(xtop.xcore.dp_a0) v(xtop.xcore.dp_a1) v(xtop.xcore.dp_a2) v(xtop.xcore.dp_a3) v(xtop.xcore.dp_a4)
+ v(xtop.xcore.dp_b0) v(xtop.xcore.dp_b1) v(xtop.xcore.dp_b2) v(xtop.xcore.dp_b3) v(xtop.xcore.dp_b4)
+ v(xtop.xcore.dn_a0) v(xtop.xcore.dn_a1) v(xtop.xcore.dn_a2) v(xtop.xcore.dn_a3) v(xtop.xcore.dn_a4)
+ v(xtop.xcore.dn_b0) v(xtop.xcore.dn_b1) v(xtop.xcore.dn_b2) v(xtop.xcore.dn_b3) v(xtop.xcore.dn_b4)
* ngspice lowers trtol to 1 for any XSPICE instance, which doubles the time points. Raise it
* to 3, the largest value at which the crossing tap buffer's steps and codes hold against 1.
set xtrtol=3
* Start every node at vss, so the run begins in power-down. An operating point of the
* parked circuit fails in some mismatch samples.
tran 10p 310n 0 50p uic
set filetype=binary
write adc_restart.raw
.endc
.end
