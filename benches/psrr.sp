Front amplifier supply rejection, differential and common-mode output per volt of vdd
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save outp outn vdd
alter @vsrc[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 10e3 1e9

* OUTPUT PER VOLT OF SUPPLY
* The differential output is what mismatch and the layout's asymmetry leave, so it
* is floored at 1e-12 V to keep a symmetric schematic from giving log of zero.
let dm = db(abs(v(outp) - v(outn)) / abs(v(vdd)) + 1e-12)
let cm = db(abs(v(outp) + v(outn)) / 2 / abs(v(vdd)))
meas ac psr_dm_100k_db find dm at=100e3
meas ac psr_dm_10m_db find dm at=10e6
meas ac psr_dm_100m_db find dm at=100e6
meas ac psr_dm_max_db max dm from=10e3 to=1e9
meas ac psr_cm_100k_db find cm at=100e3
meas ac psr_cm_10m_db find cm at=10e6
meas ac psr_cm_100m_db find cm at=100e6
meas ac psr_cm_max_db max cm from=10e3 to=1e9
set wr_singlescale
set wr_vecnames
wrdata psrr_curves.txt dm cm
.endc
.end
