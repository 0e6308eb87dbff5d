Front amplifier noise figure at 400 MHz
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.option sparse
.control
set num_threads=1
noise v(outp,outn) vsrc lin 1 400e6 400e6 1
setplot noise1
print all > noise_contributions.txt
.endc
.end
