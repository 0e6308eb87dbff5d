.subckt vg_stage2 x1p x1n outp outn vg2 pbl vrep vdd vss

* COUPLING AND GATE BIAS
xcc1 x1p g2p sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF with RG keeps the corner under 1.5 MHz at ff and low R, C
xcc2 x1n g2n sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xrg1 vg2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=59 $ RG 60 kohm
xrg2 vg2 g2n vss sky130_fd_pr__res_high_po w=0.35 l=59

* PAIR
xm3 outn g2p sp vss sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 2.6 mA at gm/ID 12, past the fT gm/ID peak, for more gm in front of the same degeneration
xm4 outp g2n sn vss sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xrs sp sn sky130_fd_pr__res_generic_po w=4 l=32.01 $ RS 400 ohm gives 40 ohm of degeneration a side with RT, and its body is 391 ohm because four heads of 66 contacts add 8.8 ohm at tt

* SOURCE RESISTORS
* A sink at 0.2 V of VDS runs at gm/ID 12 and was the largest noise source after the input pair, so each source returns through RT instead.
xrt1 sp vss sky130_fd_pr__res_generic_po w=20 l=20.37 $ RT 50 ohm drops 0.13 V, which leaves the pair 0.3 V of VDS at the signal peak at ss and 85 C, and its heads of 464 contacts a side add 0.63 ohm at tt
xrt2 sn vss sky130_fd_pr__res_generic_po w=20 l=20.37

* LOADS AND BLEEDS
xl1 outp vdd vss vg_ail
xl2 outn vdd vss vg_ail
* RD is 570 ohm across the outputs, and its midpoint returns to vrep. The stage's
* own common-mode error then flows into the replica loop, which corrects it.
xrdp outp vrep sky130_fd_pr__res_generic_po w=3 l=17.05 $ 285 ohm sets the stage gain with the loads' gm, and its body is 279 ohm because heads of 48 contacts add 6.0 ohm at tt
xrdn vrep outn sky130_fd_pr__res_generic_po w=3 l=17.05
xmb1 outp pbl bsp vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=20 ad=87 as=95.7 pd=605.8 ps=666.4 $ carries what the load does not (1.8 mA at tt), at L 0.25 for its lower threshold at ss and cold
xmb2 outn pbl bsn vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=20 ad=87 as=95.7 pd=605.8 ps=666.4
xrb1 vdd bsp sky130_fd_pr__res_generic_po w=5 l=14.96 $ RB 150 ohm lowers the bleed's noise current and still leaves pbl 0.2 V at ss and -40 C, and its heads of 70 contacts add 4.1 ohm at tt
xrb2 vdd bsn sky130_fd_pr__res_generic_po w=5 l=14.96

.ends vg_stage2
