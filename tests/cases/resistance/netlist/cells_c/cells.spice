* The cells of bench ac
* vg_stage1, extracted by Magic
.subckt vg_stage1 inp inn x1p x1n nb1 pb1 vdd vss
X0 x1n inpg tail vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.25
X1 inp inpg sky130_fd_pr__res_generic_po w=16 l=1
C0 inp vss 1.2f
.ends
* vg_bias
.subckt vg_bias ibias nb1 pb1 vg2 pbl vrep vsns nbd vdd vss
R1 nb1 vss 10k
.ends vg_bias
