.subckt vg_stage1 inp inn x1p x1n nb1 pb1 vdd vss

* PAIR
* Gate poly is 48 ohm a square, so 17 um fingers fed from one end would put
* about 45 ohm in series with each input, over 1 dB of noise figure. The
* fingers are 8.5 um, contacted at both ends, for about 3 ohm.
xm1 x1n inpg tail vss sky130_fd_pr__nfet_01v8 w=408 l=0.25 nf=48 ad=59.16 as=61.625 pd=421.92 ps=439.5 $ 5 mA at gm/ID 12.2, where fT gm/ID is within 2% of its peak; L 0.25 for gm/gds 35
xm2 x1p inng tail vss sky130_fd_pr__nfet_01v8 w=408 l=0.25 nf=48 ad=59.16 as=61.625 pd=421.92 ps=439.5

* GATE STOPPERS
* In common mode the pair follows its inputs into the tail's capacitance, and
* the drawn stage showed a mu of 0.88 at 10 GHz. 3 ohm a side restores 1.07.
xrgp inp inpg sky130_fd_pr__res_generic_po w=16 l=1
xrgn inn inng sky130_fd_pr__res_generic_po w=16 l=1

* TAIL
xmt tail nb1 vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ 100 units of the nb1 reference, 10 mA for the noise figure

* LOADS AND BLEEDS
xrl1 vdd x1n sky130_fd_pr__res_generic_po w=6 l=19.3 $ RL 155 ohm, its 0.45 V drop keeps the tail out of triode at ss and cold
xrl2 vdd x1p sky130_fd_pr__res_generic_po w=6 l=19.3
xmb1 x1n pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=28 ad=60.9 as=65.25 pd=428.12 ps=458.7 $ 2.1 mA bleed; 10% over the pb1 ratio for its 0.45 V of VSD
xmb2 x1p pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=28 ad=60.9 as=65.25 pd=428.12 ps=458.7

* FEEDBACK
xrf1 x1n inp sky130_fd_pr__res_generic_po w=4 l=26.2 $ Rf 314 ohm for 50 ohm per side with gm1 Reff near 8
xrf2 x1p inn sky130_fd_pr__res_generic_po w=4 l=26.2

.ends vg_stage1
