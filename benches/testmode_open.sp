Test-mode gain from the detector against the AC gain, inputs left open
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice

* SOURCE
* No source on inp and inn, so the tone is also the AC excitation.
.param tone_ac=1

.include $ROOT/benches/testmode_common.inc
.end
