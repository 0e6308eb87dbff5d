Front amplifier with a 100 MHz tone at 300 mVppd output
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save inp inn outp outn

* SOURCE LEVEL FROM THE AC GAIN
ac lin 1 100e6 100e6
let emf_gain = abs(v(outp)-v(outn))
let level = 0.15/emf_gain
alter vsrc sin = [ 0 $&level 100e6 ]

* TRANSIENT
* 30 periods to settle the DC blocks' ripple, then exactly 10 periods at 2.5 ps
tran 2.5p 400n 300n
linearize v(outp) v(outn) v(inp) v(inn)
set wr_vecnames
set wr_singlescale
wrdata tone.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
