Stage 1 input match with its bias block and the real stage 2 behind it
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
save inp inn srcp ap
ac dec 50 1e6 1e9

* INPUT MATCH
let zin = (v(inp)-v(inn))/((v(srcp)-v(ap))/50)
let s11 = db((zin-100)/(zin+100))
meas ac s11_max_db max s11 from=10e6 to=600e6
.endc
.end
