.subckt vg_stage1 inp inn x1p x1n nb1 pb1 vdd vss

* PAIR
xm1 x1n inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 $ pair
xm2 x1p inn tail vss sky130_fd_pr__nfet_01v8 w=10
+ l=0.25 nf=2
xmt tail nb1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5

* LOADS
xrl1 vdd x1n sky130_fd_pr__res_generic_po w=6 l=19.3 $ RL
xrl2 vdd x1p sky130_fd_pr__res_generic_po w=6 l=19.3
cdec vdd vss 1p
.ends vg_stage1
