Front amplifier operating point, output common mode and load overdrive
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
op

* OUTPUT COMMON MODE
let ocm = (v(outp) + v(outn))/2
let ocm_err_mv = 1000*abs(ocm - v(vdd)/3)
echo "ocm_err_mv = $&ocm_err_mv"

* LOAD OVERDRIVE
* The loads' gates carry no DC current, so each load's VSG is vdd less its
* output. Vth comes from the replica load in vg_bias, which has the loads'
* finger width and length and sits at the same VSG, because the drawn stage's
* devices cannot be probed. ngspice reports the pfet's Vth as a magnitude.
let vout_high = max(v(outp), v(outn))
let vth_load = abs(@m.xdut.xc.xb.xmrload.msky130_fd_pr__pfet_01v8[vth])
let load_overdrive_v = v(vdd) - vout_high - vth_load
echo "load_overdrive_v = $&load_overdrive_v"
.endc
.end
