Stage-1 tail reference against pb1, from the bias block alone
.include $ROOT/cells/vg_bias.spice
vsup vdd 0 {vdd}
ibias vdd ibias 50u
xb ibias nb1 pb1 vg2 pbl vrep vrep nbd vdd 0 vg_bias

.control
set num_threads=1
op
let nb1_unit_ua = @m.xb.xmn1ref.msky130_fd_pr__nfet_01v8[id] * 1e6
let pb1_unit_ua = @m.xb.xmpref.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "nb1_unit_ua = $&nb1_unit_ua"
echo "pb1_unit_ua = $&pb1_unit_ua"
.endc
.end
