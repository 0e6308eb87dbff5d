.subckt vg_ail out vdd vss
xm out gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 1 um fingers, whose narrow-width threshold is 45 mV lower than that of 4 um fingers at ss and -40 C, for overdrive at the signal peak
xrg out gate vss sky130_fd_pr__res_high_po w=1.41 l=1.27 $ Rg about 570 ohm, near 1.5/gm so its noise stays small
xca gate vdd sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.16 pF with Cgs puts the zero near 1.5 GHz
.ends vg_ail
