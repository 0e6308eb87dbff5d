Stage-1 tail reference against pb1, from the bias block and a copy of the stage-1 unit diode
.include $ROOT/cells/vg_bias.spice
vsup vdd 0 {vdd}
ibias vdd ibias 50u
xb ibias nb1ref pb1 vg2 pbl vrep vrep nbd vdd 0 vg_bias
xn1 nb1ref nb1ref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the nb1 unit diode of vg_stage1

.control
set num_threads=1
op
let nb1_unit_ua = @m.xn1.msky130_fd_pr__nfet_01v8[id] * 1e6
let pb1_unit_ua = @m.xb.xmpref.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "nb1_unit_ua = $&nb1_unit_ua"
echo "pb1_unit_ua = $&pb1_unit_ua"
.endc
.end
