.subckt vg_core inp inn outp outn ibias test_en det_sel tone det_out det_ref vrep vsns vdd vss
xs1 inp inn x1p x1n nb1ref pb1 vdd vss vg_stage1
xs2 x1p x1n outp outn vg2 pbl vrep vdd vss vg_stage2
xb ibias nb1ref pb1 vg2 pbl vrep vsns nbd vdd vss vg_bias
xt inp inn outp outn tone test_en det_sel det_out det_ref nbd vdd vss vg_testmode

* WIRE LOAD ESTIMATES
* 0.1 fF/um of route between blocks, 5 fF at least
cwx1p x1p vss 10f
cwx1n x1n vss 10f
cwinp inp vss 15f
cwinn inn vss 15f
cwoutp outp vss 15f
cwoutn outn vss 15f
cwnb1ref nb1ref vss 20f
cwpb1 pb1 vss 20f
cwvg2 vg2 vss 20f
cwpbl pbl vss 30f
cwnbd nbd vss 30f
.ends vg_core
