.subckt vg_stage2 x1p x1n outp outn vg2 pbl vdd vss

* COUPLING AND GATE BIAS
xcc1 x1p g2p sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF with RG keeps the corner under 1.5 MHz at ff and low R, C
xcc2 x1n g2n sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xrg1 vg2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=59 $ RG 60 kohm
xrg2 vg2 g2n vss sky130_fd_pr__res_high_po w=0.35 l=59

* PAIR
xm3 outn g2p sp vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 2.5 mA at gm/ID 10, the fT gm/ID peak
xm4 outp g2n sn vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xrs sp sn sky130_fd_pr__res_generic_po w=4 l=16 $ RS 190 ohm, with RT about 45 ohm of degeneration a side

* SOURCE RESISTORS
* A sink at 0.2 V of VDS runs at gm/ID 12 and was the largest noise source after the input pair, so each source returns through RT instead.
xrt1 sp vss sky130_fd_pr__res_generic_po w=8 l=13.3 $ RT 80 ohm, 0.2 V at 2.5 mA
xrt2 sn vss sky130_fd_pr__res_generic_po w=8 l=13.3

* LOADS AND BLEEDS
xl1 outp vdd vss vg_ail
xl2 outn vdd vss vg_ail
xrd outp outn sky130_fd_pr__res_generic_po w=2 l=50 $ 1.2 kohm across the outputs sets 17 dB and dilutes the diodes' curvature
xmb1 outp pbl bsp vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=20 ad=87 as=95.7 pd=605.8 ps=666.4 $ carries what the load does not, 1.5 mA at tt; L 0.25 for its threshold at ss and cold
xmb2 outn pbl bsn vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=20 ad=87 as=95.7 pd=605.8 ps=666.4
xrb1 vdd bsp sky130_fd_pr__res_generic_po w=4 l=5.5 $ RB 66 ohm lowers the bleed's noise current, headroom is ample
xrb2 vdd bsn sky130_fd_pr__res_generic_po w=4 l=5.5
.ends vg_stage2
