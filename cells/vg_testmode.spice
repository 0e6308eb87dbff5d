.subckt vg_testmode inp inn outp outn tone test_en det_sel det_out det_ref nbd vdd vss

* DECODE
XMI1N ten_b test_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P ten_b test_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N ten ten_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every tone, divider and bias switch
XMI2P ten ten_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI3N dsel_b det_sel vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3P dsel_b det_sel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1N1 sin_b ten na1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the inverter's width because the pair is in series
XMA1N2 na1 dsel_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1P1 sin_b ten vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1P2 sin_b dsel_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4N sin sin_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4P sin sin_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2N1 sout_b ten na2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2N2 na2 det_sel vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2P1 sout_b ten vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2P2 sout_b det_sel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5N sout sout_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI5P sout sout_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TONE BIAS AND T-SWITCH
* The pin floats in normal mode, so at entry the divider must recharge the board's
* DC block. 4 kohm a side does it in 2 us with 1 nF, inside the settle count.
XMTBP tbp ten_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ turns the divider off in normal mode
XRTB1 tbp tone vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ 4 kohm a side holds the tone pin near VDD/2 and draws 225 uA in test mode
XRTB2 tone tbn vss sky130_fd_pr__res_high_po w=1.41 l=16.1
XMTBN tbn ten vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1N tone ten tmid vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ the PMOS is three times wider so that both halves conduct across the 1.1 Vpp tone
XMT1P tone ten_b tmid vdd sky130_fd_pr__pfet_01v8 W=60 L=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMTS tmid ten_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the middle at vss while the switch is off
XMT2N tmid ten tinj vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMT2P tmid ten_b tinj vdd sky130_fd_pr__pfet_01v8 W=60 L=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XCINJ tinj cinj sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3 $ 30 pF is 530 ohm at 10 MHz and with RINJ sets the tone's level at the input
XRINJ cinj inp vss sky130_fd_pr__res_high_po w=5.73 l=1.98 $ 185 ohm with the switches sets 24 mV peak at the input

* OUTPUT DIVIDER
XMDPN outp ten dp0 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ NMOS-heavy because the output sits at 0.6 V, and small against a 30 kohm leg
XMDPP outp ten_b dp0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD1 dp0 dp1 vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm units give 80 kohm across the outputs
XRD2 dp1 dp2 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XRD3 dp2 tapp vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XRD4 tapp dmid vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XRD5 dmid tapn vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XRD6 tapn dn2 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XRD7 dn2 dn1 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XRD8 dn1 dn0 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XMDNN outn ten dn0 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDNP outn ten_b dn0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DETECTOR MUX
XMMIPP inp sin_b mp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS-heavy because the input sits at 1.3 V
XMMIPN inp sin mp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMINP inn sin_b mn vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMINN inn sin mn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMOPN tapp sout mp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS-heavy because the taps sit at 0.6 V
XMMOPP tapp sout_b mp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMONN tapn sout mn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMONP tapn sout_b mn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DETECTOR BIAS
XMBM nbm nbd vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the nbd diode for 20 uA
XMBS pbd ten nbm vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the current in normal mode
XMBD pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ its VSG of 1.2 V (1.29 V at ss and cold) leaves the nfet copy 0.4 V
XMBOFF pbd ten vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the sources off

* DETECTOR
XCACP mp gp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF gives about 0.6 us with RB and the gate, so common-mode steps clear within a reading
XCACN mn gn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRBP gp vss vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 Mohm loads the 19 kohm taps by under 0.1 dB
XRBN gn vss vss sky130_fd_pr__res_high_po w=0.35 l=2000
XMFP vss gp sd sd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 uA at gm/ID near 15, with one drain finger to keep sd light
XMFN vss gn sd sd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMCS sd pbd vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA, which leaves 0.55 V of VSD at ss and cold
XRAV sd avg vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm keeps the common-mode current out of the followers
XCAV avg vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF with RAV averages over 0.5 us
XMBUF vdd avg det_out vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives the 1 Mohm meter from a quiet DC node
XMBUS det_out ten bsk vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBUK bsk nbd vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA copy of nbd

* REFERENCE DETECTOR
* The reference takes the input common mode while the input is read, so the
* followers' response to the large common mode of the tone cancels in det_out - det_ref.
XMRCPP inp sin_b rcp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRCPN inp sin rcp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRCNP inn sin_b rcn vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRCNN inn sin rcn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCP rcp rcm vss sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kohm is a negligible load across the 100 ohm input
XRCN rcn rcm vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XMRCS rcm sin_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the midpoint while the output is read
XCACPR rcm gpr sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCACNR rcm gnr sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRBPR gpr vss vss sky130_fd_pr__res_high_po w=0.35 l=2000
XRBNR gnr vss vss sky130_fd_pr__res_high_po w=0.35 l=2000
XMFPR vss gpr sr sr sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMFNR vss gnr sr sr sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMCSR sr pbd vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRAVR sr avgr vss sky130_fd_pr__res_high_po w=0.35 l=1000
XCAVR avgr vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XMBUFR vdd avgr det_ref vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBUSR det_ref ten bskr vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBUKR bskr nbd vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOAD ESTIMATES
CWTAPP tapp vss 5f $ estimate
CWTAPN tapn vss 5f $ estimate
CWMP mp vss 5f $ estimate
CWMN mn vss 5f $ estimate
CWSD sd vss 20f $ estimate, n-well of both followers
CWSR sr vss 20f $ estimate, n-well of both followers
CWTINJ tinj vss 10f $ estimate
CWRCM rcm vss 5f $ estimate
.ends vg_testmode
