Test-mode gain from the detector against the AC gain, grounded 100 ohm source
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param tone_ac=0

* SOURCE
* two 50 ohm halves about a grounded centre, 1 nF board DC blocks
vsrc src 0 dc 0 ac 1
esp srcp 0 src 0 0.5
esn srcn 0 src 0 -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap inp 1n
cbn an inn 1n

.include $ROOT/benches/testmode_common.inc
.end
