Front amplifier with a 100 MHz tone at 300 mVppd output
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save inp inn outp outn vdd xdut.xc.xs2.xl1_gate xdut.xc.xs2.xl2_gate

* SOURCE LEVEL FROM THE AC GAIN
ac lin 1 100e6 100e6
let emf_gain = abs(v(outp)-v(outn))
let level = 0.15/emf_gain
alter vsrc sin = [ 0 $&level 100e6 ]

* TRANSIENT
* 30 periods to settle the DC blocks' ripple, then exactly 10 periods at 2.5 ps
tran 2.5p 400n 300n

* LOAD OVERDRIVE AT THE PEAK
* The least VSG of either active-inductor load over the ten periods. Vth comes
* from the replica load in vg_bias, as in the dc bench, because the drawn stage's
* devices cannot be probed. ngspice reports the pfet's Vth as a magnitude.
let least_p = vecmin(v(vdd) - v(xdut.xc.xs2.xl1_gate))
let least_n = vecmin(v(vdd) - v(xdut.xc.xs2.xl2_gate))
let vth_load = abs(@m.xdut.xc.xb.xmrload.msky130_fd_pr__pfet_01v8[vth])
let load_overdrive_v = (least_p + least_n - abs(least_p - least_n))/2 - vth_load
echo "load_overdrive_v = $&load_overdrive_v"
linearize v(outp) v(outn) v(inp) v(inn)
set wr_vecnames
set wr_singlescale
wrdata tone.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
