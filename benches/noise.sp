Front amplifier noise figure at 400 MHz, and its curve over frequency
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

* CURVE FOR THE DATASHEET
* The sweep starts at 4 MHz so that 400 MHz is one of its points. Its last
* argument keeps the contributions of the source resistors, and it leaves the
* integrated noise as the current plot, so the spectrum is the one before.
noise v(outp,outn) vsrc dec 10 4e6 4e9 1
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt onoise_spectrum inoise_spectrum onoise_rsp onoise_rsn
.endc
.end
