* tisel buffer bias

.subckt tisel_bias vdda vss en enb bias

* set the line from a resistor
* The line has its own reference, so the 20 switching tails never reach the
* transconductor's bias lines.
xdiode bias bias vdda vdda sg13_lv_pmos w=4u l=1u ng=2 $ two tail fingers, 16 uA
xload bias foot vss rppd w=0.5u l=70u $ about 36 kOhm, 16 uA at typical
xcut foot en vss vss sg13_lv_nmos w=1u l=0.13u $ cut, a few mV at 16 uA

* decouple the line to enb
* The resistor alone would take about 20 ns to settle the line and the tails'
* gates down from vdda. enb is a quiet low rail once released, and its falling
* edge carries the line most of the way down at once.
xdecouple bias enb cap_cmim w=14u l=14u $ lands the line a little below its value at typical

* park the line at vdda
xclamp bias en vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ minimum, so it barely fights the release edge

* add wiring
cw_bias bias vss 20f
.ends tisel_bias
