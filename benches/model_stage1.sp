Stage 1 alone for the model, with its bias, the 100 ohm source and stage 2 behind it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias nb1ref pb1 vg2 pbl vrep vrep nbd vdd 0 vg_bias

* SOURCE
* two 50 ohm halves about a grounded centre, 1 nF board DC blocks
vsrc src 0 dc 0
esp srcp 0 src 0 0.5
esn srcn 0 src 0 -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap inp 1n
cbn an inn 1n

* STAGE 1 BEHIND ITS PORT SENSES
vsinp inp s1inp 0
vsinn inn s1inn 0
vsx1p x1p s1x1p 0
vsx1n x1n s1x1n 0
vspb1 pb1 s1pb1 0
xs1 s1inp s1inn s1x1p s1x1n nb1ref s1pb1 vdd 0 vg_stage1

* STAGE 2 AND LOAD
xs2 x1p x1n outp outn vg2 pbl vrep vdd 0 vg_stage2
rload outp outn 1k
clp outp 0 150f
cln outn 0 150f

* INJECTIONS
* One port at a time takes 1 A of AC, so that five runs give the five-port
* admittance with the neighbours in place.
iinp 0 inp dc 0 ac 0
iinn 0 inn dc 0 ac 0
ix1p 0 x1p dc 0 ac 0
ix1n 0 x1n dc 0 ac 0
ipb1 0 pb1 dc 0 ac 0

* DIFFERENTIAL RAMP
* The board blocks leave the stage alone to set its input voltage, and x1's own
* balance ties x1 to the input whatever drives it, so 2 us ramps of current up
* and back down give the DC transfer, with their small lags cancelling. A dc
* sweep would restart every point with gmin stepping under the kit's
* compatibility mode, at 0.3 s a point.
idm inn inp dc 0 pwl(0 0 10n 0 1.01u -1.5m 3.01u 1.5m 5.01u -1.5m)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* OPERATING POINT
op
print v(inp) v(inn) v(x1p) v(x1n) v(pb1) v(xs1.tail) > stage1_op.txt

* DIFFERENTIAL TRANSFER
tran 1n 5.01u 1.01u 5n
wrdata stage1_ramp.txt v(inp) v(inn) v(x1p) v(x1n)

* PORT ADMITTANCE RUNS
foreach port inp inn x1p x1n pb1
  alter i$port acmag=1
  ac dec 5 1e5 1e10
  wrdata stage1_y_{$port}.txt v(inp) v(inn) v(x1p) v(x1n) v(pb1) i(vsinp) i(vsinn) i(vsx1p) i(vsx1n) i(vspb1)
  alter i$port acmag=0
end
.endc
.end
