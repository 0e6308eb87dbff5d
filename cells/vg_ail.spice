.subckt vg_ail out vdd vss
xm out gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1 mA at VSG 1.2 V, 0.24 V overdrive at ss and cold
xrg out gate vss sky130_fd_pr__res_high_po w=1 l=1.6 $ Rg about 480 ohm, near 1.5/gm so its noise stays small
xca gate vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.2 pF with Cgs puts the zero near 1.5 GHz
.ends vg_ail
