Stage 2 alone for the model, a 10 MHz tone at several levels from a source like stage 1's output
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param rsrc=$DRIVE_OHMS vx1=$DRIVE_VOLTS phase=$DRIVE_PHASE start=$DRIVE_START amp=0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias nb1ref pb1 vg2 pbl vrep vrep nbd vdd 0 vg_bias

* DRIVE
* The tone starts at the phase where the coupling capacitors' steady charge
* equals their resting charge, so that the 0.2 us settling of RG and Cc is not
* excited. vstep cancels the tone's starting value, start times its amplitude,
* at the operating point and lets go within 10 ps.
vtone tone 0 dc 0 sin(0 {amp} 10e6 0 0 {phase})
vstep drive tone pulse({-amp*start} 0 0 10p 10p 1 2)
vcm cm 0 dc {vx1}
edp dp cm drive 0 0.5
edn dn cm drive 0 -0.5
rdp dp x1p {rsrc}
rdn dn x1n {rsrc}

* STAGE 2 AND LOAD
xs2 x1p x1n outp outn vg2 pbl vrep vdd 0 vg_stage2
rload outp outn 1k
clp outp 0 150f
cln outn 0 150f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save x1p x1n outp outn

* TONE LEVELS
* two periods to settle, then exactly one period at 50 ps
foreach level $TONE_LEVELS
  alterparam amp=$level
  reset
  tran 50p 300n 200n 50p
  linearize v(x1p) v(x1n) v(outp) v(outn)
  wrdata stage2_tone_{$level}.txt v(x1p) v(x1n) v(outp) v(outn)
end
.endc
.end
