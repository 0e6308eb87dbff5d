.subckt vg_stage1 inp inn x1p x1n nb1ref pb1 vdd vss

* PAIR
* Gate poly is 48 ohm a square, so 17 um fingers fed from one end would put
* about 45 ohm in series with each input, over 1 dB of noise figure. The
* fingers are 4.25 um, contacted at both ends, for about 0.7 ohm.
xm1 x1n inp tail vss sky130_fd_pr__nfet_01v8 w=408 l=0.25 nf=96 ad=59.16 as=60.3925 pd=435.84 ps=444.92 $ 5 mA at gm/ID 12.2 keeps fT gm/ID within 2% of its peak, and L 0.25 gives gm/gds 35
xm2 x1p inn tail vss sky130_fd_pr__nfet_01v8 w=408 l=0.25 nf=96 ad=59.16 as=60.3925 pd=435.84 ps=444.92

* TAIL AND ITS REFERENCE
* The nb1 unit diode's source sits on the tail's own source strap, so the
* drop in the ground strap is common to both and does not steal tail current.
xmt tail nb1 vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ 200 units of the nb1 reference, 10 mA for the noise figure
xmn1ref nb1ref nb1ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the nb1 unit, about 50 uA at tt
xrnb1 nb1ref nb1 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ with the tail gates (about 3 pF), filters the reference's noise

* TAIL SNUBBER
* In common mode the pair follows its inputs into the tail's capacitance, which
* shows a negative input resistance near 14 GHz. A gate stopper small enough for
* the noise figure would be mostly contact heads, so the tail node is damped
* instead, by a triode NMOS of about 10 ohm in series with a 3 pF gate capacitor.
xmsr tail vdd snub vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=62.32 ps=93.48
xmsc snub vdd snub vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=8 ad=29 as=36.25 pd=207.28 ps=259.1

* LOADS AND BLEEDS
* Each resistor body is trimmed so that body and contact heads give the design value at tt.
* The heads counted are the mean of the kit's 2 rcp1/N and Magic's extracted figure, which
* lumps each contact block at its centre, so the two extractions sit either side of the design.
xrl1 vdd x1n sky130_fd_pr__res_generic_po w=18 l=57.82 $ RL 160 ohm with 4.2 ohm of heads drops 0.46 V, which keeps the tail out of triode at ss and cold
xrl2 vdd x1p sky130_fd_pr__res_generic_po w=18 l=57.82
xmb1 x1n pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=28 ad=60.9 as=65.25 pd=428.12 ps=458.7 $ 2.1 mA bleed, 10% over the pb1 ratio because it sees only 0.45 V of VSD
xmb2 x1p pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=28 ad=60.9 as=65.25 pd=428.12 ps=458.7

* FEEDBACK
xrf1 x1n inp sky130_fd_pr__res_generic_po w=12 l=79.84 $ Rf 330 ohm with 6.3 ohm of heads, for 50 ohm per side with gm1 Reff near 8
xrf2 x1p inn sky130_fd_pr__res_generic_po w=12 l=79.84

.ends vg_stage1
