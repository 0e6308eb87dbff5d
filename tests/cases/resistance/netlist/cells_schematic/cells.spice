* The cells of bench ac
* vg_stage1
.subckt vg_stage1 inp inn x1p x1n nb1 pb1 vdd vss
R0 inp inp__1 0.42
R1 tail tail__2 0.11
R2 tail tail__3 0.11
.ends
