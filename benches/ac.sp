Front amplifier small-signal gain, flatness and input match
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save inp inn outp outn srcp ap
ac dec 50 1e6 20e9

* PIN GAIN AND MATCH
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let zin = (v(inp)-v(inn))/((v(srcp)-v(ap))/50)
let s11 = db((zin-100)/(zin+100))
meas ac gain_100m_db find gain at=100e6
meas ac gain_high max gain from=10e6 to=20e9
meas ac gain_band_max max gain from=10e6 to=800e6
meas ac gain_band_min min gain from=10e6 to=800e6
meas ac s11_max_db max s11 from=10e6 to=600e6
let flat_dev_db = max(gain_band_max - gain_100m_db, gain_100m_db - gain_band_min)
let peaking_db = gain_high - gain_100m_db
echo "flat_dev_db = $&flat_dev_db"
echo "peaking_db = $&peaking_db"
set wr_singlescale
set wr_vecnames
wrdata ac_curves.txt gain s11
.endc
.end
