.subckt vg_ail out vdd vss
xm out gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 2 um fingers, whose narrow-width threshold is lower than that of wider fingers, for overdrive at the signal peak at ss and -40 C
xrg out gate vss sky130_fd_pr__res_high_po w=1.41 l=1.27 $ Rg about 570 ohm, near 1.5/gm so its noise stays small
xca gate vdd sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.16 pF with Cgs puts the zero near 1.5 GHz
.ends vg_ail
