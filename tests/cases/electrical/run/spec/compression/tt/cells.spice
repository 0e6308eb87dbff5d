* The cells of bench compression
* vg_stage1
.subckt vg_stage1 inp inn x1p x1n nb1 pb1 vdd vss
.ends vg_stage1
