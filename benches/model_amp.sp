Whole front amplifier AC gain beside the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save inp inn outp outn
ac dec 10 10e6 1e9
wrdata amp_ac.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
