.subckt vg_bias ibias nb1ref pb1 vg2 pbl vrep vsns nbd vdd vss

* INPUT DIODE
XMin ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, wide for the copies' VDsat

* GAIN-TRACKING REFERENCE
* Forty units of a dense PMOS diode over Rw run at about dVSG/Rw, so nb1
* and pb1 rise with temperature and fall with the poly corner. That holds
* gm R in the first stage, whose gain would otherwise spread with the gm of a
* fixed current. The cell is PMOS so that its drain sits on an NMOS diode,
* because a PMOS diode at ss and -40 C left the NMOS cell under 0.1 V. The sink and
* its diode are 8 um wide, because at 2 um the sink sat in triode at every corner
* and the reference, and with it the gain, followed VDD (1.4 dB from 1.71 to
* 1.89 V at ss and -40 C).
XMwsink wref ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, copy of the input diode
XMwref wref wref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 uA/um, above threshold so that dVSG grows with temperature
XMw nbref wref wsrc vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61 $ 50 uA at tt
XRw vdd wsrc vss sky130_fd_pr__res_high_po w=1.41 l=19.5
XMnref nbref nbref vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA/um
XMpsrc pb1 nbref vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpref pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the pb1 unit itself

* NB1 TILT
* A second output of the reference, less the share that XRsh takes across the
* stage-1 unit diode, feeds the stage-1 tail alone. That share falls with
* temperature, mostly because XRsh rises with it in the kit's res_high_po model,
* so the tail rises faster than pb1 does. The hot corner gains noise figure and
* the cold one keeps its IIP3, while stage 2 and the bleeds stay on pb1. The unit
* diode and its filter sit in vg_stage1, beside the tail, so that both share the
* tail's source strap.
* XMw1 is eight times as wide as XMw, so its VSG moves little with its current
* and the branch follows the resistor corner more closely. At 85 C the tail
* rises 23% from high to low resistors, which keeps the first stage's gain up
* where RL is lowest and stage 2's noise would otherwise weigh most.
XMw1 nb1ref wref w1src vdd sky130_fd_pr__pfet_01v8 W=640 L=1 nf=64 ad=92.8 as=94.25 pd=658.56 ps=668.85 $ gm/ID 17 at tt
XRw1 vdd w1src vss sky130_fd_pr__res_high_po w=1.41 l=15
XRsh nb1ref vss vss sky130_fd_pr__res_high_po w=1.41 l=100

* FIXED PMOS REFERENCE
* The detector and the OTA keep a plain copy of ibias, so that their bias does not move with the gain-tracking current.
XMpsink pbu ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, copy of the input diode
XMpuref pbu pbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DETECTOR REFERENCE
XMdsrc nbd pbu vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, the nbd unit current
XMdref nbd nbd vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nbd unit itself

* VG2 GENERATOR
* Source resistors here and in the replica are stage-2 segments in series,
* because a narrower resistor of the same value misses the ratio by 5 to 10%.
* The 1.4 kohm shift holds the copy at about 0.42 V of VDS, as in the stage,
* because the copy must see the stage's VDS to run an eighth of its current.
XMgsrc vg2 pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=67.5 L=0.5 nf=5 ad=11.745 as=11.745 pd=82.74 ps=82.74 $ 312.5 uA for 1/8 of a stage-2 half, 8% over the pb1 ratio for its 0.8 V of VSD
XRgshift vg2 gendrain sky130_fd_pr__res_generic_po w=1 l=27.6
XMgrep gendrain vg2 gensrc vss sky130_fd_pr__nfet_01v8 W=30 L=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ three fingers of the stage-2 NMOS
XRgen1 gensrc gentap1 sky130_fd_pr__res_generic_po w=20 l=20.37
XRgen2 gentap1 gentap2 sky130_fd_pr__res_generic_po w=20 l=20.37
XRgen3 gentap2 gentap3 sky130_fd_pr__res_generic_po w=20 l=20.37
XRgen4 gentap3 gentap4 sky130_fd_pr__res_generic_po w=20 l=20.37
XRgen5 gentap4 gentap5 sky130_fd_pr__res_generic_po w=20 l=20.37
XRgen6 gentap5 gentap6 sky130_fd_pr__res_generic_po w=20 l=20.37
XRgen7 gentap6 gentap7 sky130_fd_pr__res_generic_po w=20 l=20.37
XRgen8 gentap7 vss sky130_fd_pr__res_generic_po w=20 l=20.37

* REPLICA HALF
* Half of a stage-2 half, with the stage's finger width in every device. A
* 2.5 um load falls in another model bin. The stage's RD returns its midpoint
* here, so the stage's own current errors are corrected by the loop too.
XMrin vrep vg2 repsrc vss sky130_fd_pr__nfet_01v8 W=120 L=0.25 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XRrt1 repsrc rttap1 sky130_fd_pr__res_generic_po w=20 l=20.37
XRrt2 rttap1 vss sky130_fd_pr__res_generic_po w=20 l=20.37
XMrload vrep repgate vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XRrg vrep repgate vss sky130_fd_pr__res_high_po w=0.69 l=1.31 $ twice the stage's Rg
XCra repgate vdd sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XMrbleed vrep pbl repbleed vdd sky130_fd_pr__pfet_01v8 W=300 L=0.25 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5 $ half of a stage-2 bleed
XRrb1 vdd rbtap1 sky130_fd_pr__res_generic_po w=5 l=14.96
XRrb2 rbtap1 repbleed sky130_fd_pr__res_generic_po w=5 l=14.96

* SENSE AND REFERENCE DIVIDERS
* Both strings are three equal units. The reference string gives VOCM = VDD/3
* at its lower tap. The sense string ends in its own lower unit, so at lock the
* current it draws from vrep is zero and the replica carries no extra load.
XRref1 vdd refmid vss sky130_fd_pr__res_high_po w=1.41 l=212
XRref2 refmid vocm vss sky130_fd_pr__res_high_po w=1.41 l=212
XRref3 vocm vss vss sky130_fd_pr__res_high_po w=1.41 l=212
XRsns1 vdd snsmid vss sky130_fd_pr__res_high_po w=1.41 l=212
XRsns2 snsmid vsns vss sky130_fd_pr__res_high_po w=1.41 l=212
XRsns3 vsns vss vss sky130_fd_pr__res_high_po w=1.41 l=212

* OTA
* Current-mirror OTA, so pbl swings from near vss to near vdd. The bleed gate
* spans 0.3 V (ss, -40 C) to 0.65 V (ff).
XMotail otatail nbd vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, copy of the nbd unit, whose low density leaves it 0.2 V above VDsat
XMoref otaref refmid otatail vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMosns otasns snsmid otatail vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMoldref otaref otaref vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide and long for low VSG and low offset
XMoldsns otasns otasns vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMocpref otamir otaref vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 10 uA, unity copy
XMocpsns pbl otasns vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 10 uA, unity copy
XMomir otamir otamir vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ L = 2 for the output conductance
XMosink pbl otamir vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA, unity copy

* COMPENSATION
XCc pbl vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.6 pF beside the bleed gates, for the replica's higher loop gain

* WIRE LOADS (ESTIMATES)
Cwpbl pbl vss 10f
Cwvrep vrep vss 5f
Cwvg2 vg2 vss 10f

.ends
