.subckt vg_frontamp inp inn outp outn ibias test_en det_sel tone det_out det_ref vdd vss
xc inp inn outp outn ibias test_en det_sel tone det_out det_ref vrep vrep vdd vss vg_core
.ends vg_frontamp
