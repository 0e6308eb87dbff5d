.subckt vg_stage2 x1p x1n outp outn vg2 pbl vrep vdd vss

* COUPLING AND GATE BIAS
xcc1 x1p g2p sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF with RG keeps the corner under 1.5 MHz at ff and low R, C
xcc2 x1n g2n sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xrg1 vg2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=59 $ RG 60 kohm
xrg2 vg2 g2n vss sky130_fd_pr__res_high_po w=0.35 l=59

* PAIR
xm3 outn g2p sp vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 2.6 mA at gm/ID 10.3, the fT gm/ID peak; L 0.25 so that its ro no longer sets the gain; 10 um fingers gated from both ends
xm4 outp g2n sn vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xrs sp sn sky130_fd_pr__res_generic_po w=4 l=34 $ RS 400 ohm, with RT 40 ohm of degeneration a side

* SOURCE RESISTORS
* A sink at 0.2 V of VDS runs at gm/ID 12 and was the largest noise source after the input pair, so each source returns through RT instead.
xrt1 sp vss sky130_fd_pr__res_generic_po w=16 l=16.6 $ RT 50 ohm, 0.13 V at 2.6 mA leaves the pair 0.3 V of VDS at the peak at ss and 85 C
xrt2 sn vss sky130_fd_pr__res_generic_po w=16 l=16.6

* LOADS AND BLEEDS
xl1 outp vdd vss vg_ail
xl2 outn vdd vss vg_ail
* RD is 600 ohm across the outputs, and its midpoint returns to vrep. The stage's
* own common-mode error then flows into the replica loop, which corrects it.
xrdp outp vrep sky130_fd_pr__res_generic_po w=2 l=12.5 $ with the load and the loads' gm sets the stage gain near 1.8 dB
xrdn vrep outn sky130_fd_pr__res_generic_po w=2 l=12.5
xmb1 outp pbl bsp vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=20 ad=87 as=95.7 pd=605.8 ps=666.4 $ carries what the load does not, 1.8 mA at tt; L 0.25 for its threshold at ss and cold
xmb2 outn pbl bsn vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=20 ad=87 as=95.7 pd=605.8 ps=666.4
xrb1 vdd bsp sky130_fd_pr__res_generic_po w=8 l=16.6 $ RB 100 ohm lowers the bleed's noise current; wide for matching to the replica
xrb2 vdd bsn sky130_fd_pr__res_generic_po w=8 l=16.6

.ends vg_stage2
