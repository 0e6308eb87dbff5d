Front amplifier supply power, idle
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save vsup#branch vdd
tran 0.1n 200n
let supply_mw = -1000*v(vdd)*vsup#branch
meas tran power_mw avg supply_mw from=100n to=200n
.endc
.end
