* The cells of bench testmode
* vg_stage1, extracted by Magic
.subckt vg_stage1 inp inn x1p x1n nb1 pb1 vdd vss
.ends vg_stage1
* vg_bias
.subckt vg_bias ibias nb1 pb1 vg2 pbl vrep vsns nbd vdd vss
.ends vg_bias
