Stage 2 gain from x1 into the output load, driven by the real stage 1
.include $ROOT/cells/vg_bias.spice
* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias nb1ref pb1 vg2 pbl vrep vrep nbd vdd 0 vg_bias

* SOURCE
* two 50 ohm halves about a grounded centre, 1 nF board DC blocks
vsrc src 0 dc 0 ac 1
esp srcp 0 src 0 0.5
esn srcn 0 src 0 -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap inp 1n
cbn an inn 1n

* STAGES AND LOAD
xs1 inp inn x1p x1n nb1ref pb1 vdd 0 vg_stage1
xs2 x1p x1n outp outn vg2 pbl vrep vdd 0 vg_stage2
rload outp outn 1k
clp outp 0 150f
cln outn 0 150f

.control
set num_threads=1
save x1p x1n outp outn
ac dec 20 10e6 1e9

* STAGE 2 GAIN
let gain = db((v(outp)-v(outn))/(v(x1p)-v(x1n)))
meas ac stage2_gain_db find gain at=100e6
.endc
.end
