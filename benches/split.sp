Front amplifier distortion by stage, and the stage-2 pair's headroom, at 300 mVppd output
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1

* HEADROOM AT REST
* VDsat is read from the replica's input device, which has the pair's finger,
* length and current density, because a drawn stage's devices cannot be probed.
op
let vds_rest = v(outp) - v(xdut.xc.xs2.sn)
let vdsat = @m.xdut.xc.xb.xmrin.msky130_fd_pr__nfet_01v8[vdsat]
let vt_rt = v(xdut.xc.xs2.sn)
echo "vds_rest_v = $&vds_rest"
echo "vdsat_v = $&vdsat"
echo "rt_drop_v = $&vt_rt"

* SOURCE LEVEL FROM THE AC GAIN
ac lin 1 100e6 100e6
let emf_gain = abs(v(outp)-v(outn))
let level = 0.15/emf_gain
alter vsrc sin = [ 0 $&level 100e6 ]

* TRANSIENT
save inp inn outp outn xdut.xc.x1p xdut.xc.x1n xdut.xc.xs2.sp xdut.xc.xs2.sn
tran 2.5p 400n 300n

* HEADROOM AT THE SIGNAL PEAK
let vds_p = v(outp) - v(xdut.xc.xs2.sn)
let vds_n = v(outn) - v(xdut.xc.xs2.sp)
meas tran vds_p_min min vds_p
meas tran vds_n_min min vds_n
let vds_peak_v = min(vds_p_min, vds_n_min)
echo "vds_peak_v = $&vds_peak_v"

linearize v(outp) v(outn) v(inp) v(inn) v(xdut.xc.x1p) v(xdut.xc.x1n)
let x1p = v(xdut.xc.x1p)
let x1n = v(xdut.xc.x1n)
set wr_vecnames
set wr_singlescale
wrdata tone.txt v(outp) v(outn) v(inp) v(inn) x1p x1n
.endc
.end
