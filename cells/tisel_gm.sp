* tisel transconductor
.subckt tisel_gm vdda vss vinp vinn ibias en enb itail_p itail_n

* Take the reference current through the pin switch
* The pin sits near 0.8 V at slow, too high for an NMOS pass device, so the switch is a PMOS.
xswitch_bias ibias enb bias_cascode vdda sg13_lv_pmos w=2u l=0.13u $ under 10 mV at 20 uA
xclamp_bias_cascode bias_cascode enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* Build the sink and cascode lines from the pin current
* The level resistor sets the replica folded node, so the sink reference sees the drain voltage of
* the sinks. The main cascodes run at 1.7 times the density of the replica to offset their higher
* drain voltage, which would otherwise lift the folded nodes above the replica at fast.
xlevel bias_cascode bias_sink vss rppd w=0.5u l=26u $ about 13 kOhm, folded nodes at 0.11 to 0.21 V over the corners
xreference_cascode bias_sink bias_cascode reference_fold vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 2.5 uA/um
xreference_sink reference_fold bias_sink vss vss sg13_lv_nmos w=8u l=1u ng=2 $ two sink fingers, 20 uA
xclamp_bias_sink bias_sink enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp_reference_fold reference_fold enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* Build the tail line
xline_sink line_fold bias_sink vss vss sg13_lv_nmos w=8u l=1u ng=2 $ copy of the reference, 20 uA
xline_cascode bias_p bias_cascode line_fold vss sg13_lv_nmos w=8u l=0.13u ng=2 $ holds the copy at the reference drain voltage
xclamp_line_fold line_fold enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtail_reference bias_p bias_p vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2 $ two tail fingers, 1:3
xclamp_bias_p bias_p en vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* Bias the split tail
xtail_p source_p bias_p vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6 $ 60 uA, short so the line settles in the wake budget
xtail_n source_n bias_p vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6
xclamp_source_p source_p en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xclamp_source_n source_n en vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* Degenerate the pair
xdegeneration source_p source_n vss rsil w=0.5u l=50u b=22 $ about 2300 squares, 16 kOhm, +/-20 uA at +/-0.4 V

* Place the input pair, each device in its own n-well
xpair_p drain_p vinp source_p source_p sg13_lv_pmos w=200u l=0.5u ng=40 $ weak inversion keeps the sources low for the tails at slow
xpair_n drain_n vinn source_n source_n sg13_lv_pmos w=200u l=0.5u ng=40
xswitch_pair_p drain_p en fold_p vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 5 mV at 80 uA, the pair has little room at fast
xswitch_pair_n drain_n en fold_n vss sg13_lv_nmos w=8u l=0.13u ng=2

* Sink the folded branches
xsink_p fold_p bias_sink vss vss sg13_lv_nmos w=44u l=1u ng=11 $ 110 uA, 11 reference fingers
xsink_n fold_n bias_sink vss vss sg13_lv_nmos w=44u l=1u ng=11

* Hold the folded nodes low until the release pulse ends
* The pair's sources wake from vdda, and their charge would otherwise park the folded nodes high.
xclamp_fold_p fold_p late_b vss vss sg13_lv_nmos w=2u l=0.13u
xclamp_fold_n fold_n late_b vss vss sg13_lv_nmos w=2u l=0.13u

* Cascode the folded nodes
xcascode_p mirror_p bias_cascode fold_p vss sg13_lv_nmos w=12u l=0.13u ng=3 $ 50 +/- 20 uA, also the power-down cut of the folded branch
xcascode_n mirror_n bias_cascode fold_n vss sg13_lv_nmos w=12u l=0.13u ng=3

* Mirror the folded currents out
* The output is 33/16 of the folded current, which makes up for the outputs' lower Vsd at slow.
xdiode_p mirror_p mirror_p vdda vdda sg13_lv_pmos w=80u l=0.5u ng=16 $ 50 uA
xdiode_n mirror_n mirror_n vdda vdda sg13_lv_pmos w=80u l=0.5u ng=16
xout_p itail_p mirror_p vdda vdda sg13_lv_pmos w=165u l=0.5u ng=33 $ 140 uA saturated at 0.19 V at slow
xout_n itail_n mirror_n vdda vdda sg13_lv_pmos w=165u l=0.5u ng=33
xclamp_mirror_p mirror_p en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xclamp_mirror_n mirror_n en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xclamp_out_p itail_p en vdda vdda sg13_lv_pmos w=1u l=0.13u
xclamp_out_n itail_n en vdda vdda sg13_lv_pmos w=1u l=0.13u

* Delay the enable for the release pulse
xdelay en late vss rppd w=0.5u l=70u $ about 36 kOhm, pulse of 5 to 8 ns
xdelay_cap late vss cap_cmim w=10u l=10u
xlate_p late_b late vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xlate_n late_b late vss vss sg13_lv_nmos w=0.3u l=0.13u

* Form the kick from enable and the delayed enable
xnand_pa kick_b en vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xnand_pb kick_b late_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xnand_na kick_b en nand_mid vss sg13_lv_nmos w=0.6u l=0.13u
xnand_nb nand_mid late_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xkick_inv_p kick kick_b vdda vdda sg13_lv_pmos w=1u l=0.13u
xkick_inv_n kick kick_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* Kick the sink and tail lines
* The cascode line needs no kick of its own, because it rides on the sink line through the level
* resistor. A kick into it overdrives the cascodes while the folded nodes are held low.
xkick_sink bias_sink kick_b vdda vdda sg13_lv_pmos w=0.5u l=1u $ long, so the kick stays near ten times the line current
xkick_bias_p bias_p kick vss vss sg13_lv_nmos w=0.15u l=1u $ long, so the tail line lands near its value

* Load the internal nets with wiring
cw_bias_cascode bias_cascode vss 4f
cw_bias_sink bias_sink vss 5f
cw_reference_fold reference_fold vss 1f
cw_line_fold line_fold vss 1f
cw_bias_p bias_p vss 5f
cw_source_p source_p vss 3f
cw_source_n source_n vss 3f
cw_fold_p fold_p vss 3f
cw_fold_n fold_n vss 3f
cw_mirror_p mirror_p vss 3f
cw_mirror_n mirror_n vss 3f
cw_late late vss 2f
cw_kick kick vss 2f
cw_kick_b kick_b vss 2f
.ends
