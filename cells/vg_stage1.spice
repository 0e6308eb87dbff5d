.subckt vg_stage1 inp inn x1p x1n nb1 pb1 vdd vss

* PAIR
xm1 x1n inp tail vss sky130_fd_pr__nfet_01v8 w=340 l=0.25 nf=20 ad=49.3 as=54.23 pd=345.8 ps=380.4 $ 5 mA at gm/ID 11, near the fT gm/ID peak; L 0.25 for gm/gds 35
xm2 x1p inn tail vss sky130_fd_pr__nfet_01v8 w=340 l=0.25 nf=20 ad=49.3 as=54.23 pd=345.8 ps=380.4

* TAIL
xmt tail nb1 vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ 100 units of the nb1 reference, 10 mA for the noise figure

* LOADS AND BLEEDS
xrl1 vdd x1n sky130_fd_pr__res_generic_po w=6 l=28 $ RL 225 ohm, 0.45 V drop keeps the tail out of triode at ss and cold
xrl2 vdd x1p sky130_fd_pr__res_generic_po w=6 l=28
xmb1 x1n pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=660 l=0.5 nf=30 ad=95.7 as=102.1 pd=668.7 ps=713.3 $ 3 mA bleed, 60% of the branch; 10% over the pb1 ratio for its 0.45 V of VSD
xmb2 x1p pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=660 l=0.5 nf=30 ad=95.7 as=102.1 pd=668.7 ps=713.3

* FEEDBACK
xrf1 x1n inp sky130_fd_pr__res_generic_po w=4 l=30 $ Rf 360 ohm for 50 ohm per side with gm1 Reff near 10
xrf2 x1p inn sky130_fd_pr__res_generic_po w=4 l=30
.ends vg_stage1
