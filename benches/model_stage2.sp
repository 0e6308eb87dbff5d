Stage 2 alone for the model, with its bias, driven like stage 1's output and into the real load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param rsrc=$DRIVE_OHMS vx1=$DRIVE_VOLTS

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias nb1ref pb1 vg2 pbl vrep vrep nbd vdd 0 vg_bias

* DRIVE
* stage 1's output level and resistance, each half
vdp dp 0 dc {vx1}
vdn dn 0 dc {vx1}
rdp dp x1p {rsrc}
rdn dn x1n {rsrc}

* STAGE 2 BEHIND ITS PORT SENSES
vsx1p x1p s2x1p 0
vsx1n x1n s2x1n 0
vsoutp outp s2outp 0
vsoutn outn s2outn 0
vspbl pbl s2pbl 0
xs2 s2x1p s2x1n s2outp s2outn vg2 s2pbl vrep vdd 0 vg_stage2

* LOAD
rload outp outn 1k
clp outp 0 150f
cln outn 0 150f

* INJECTIONS
ix1p 0 x1p dc 0 ac 0
ix1n 0 x1n dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0
ipbl 0 pbl dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* OPERATING POINT
op
print v(outp) v(outn) v(pbl) v(xs2.g2p) v(xs2.sp) v($LOAD_GATE_P) v(xs2.bsp) > stage2_op.txt

* PORT ADMITTANCE RUNS
* The gate nets of the pair and of the loads are read alongside the ports.
foreach port x1p x1n outp outn pbl
  alter i$port acmag=1
  ac dec 5 1e5 1e10
  wrdata stage2_y_{$port}.txt v(x1p) v(x1n) v(outp) v(outn) v(pbl) i(vsx1p) i(vsx1n) i(vsoutp) i(vsoutn) i(vspbl) v(xs2.g2p) v(xs2.g2n) v($LOAD_GATE_P) v($LOAD_GATE_N)
  alter i$port acmag=0
end
.endc
.end
