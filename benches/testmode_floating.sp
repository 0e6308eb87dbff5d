Test-mode gain from the detector against the AC gain, floating 100 ohm source
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param tone_ac=0

* SOURCE
* 100 ohm with no centre ground, 1 nF board DC blocks. The 1 Gohm leak only gives
* the floating source a DC level for the operating point.
vsrc srcp srcn dc 0 ac 1
rsp srcp ap 50
rsn srcn an 50
cbp ap inp 1n
cbn an inn 1n
rleak srcn 0 1g

.include $ROOT/benches/testmode_common.inc
.end
