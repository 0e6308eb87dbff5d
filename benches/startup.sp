Front amplifier start-up from a supply ramp
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice

* SUPPLY, BIAS AND CONTROLS
* ibias ramps with the supply. The dc values serve the operating point alone.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 50u pwl(0 0 1u 50u)
vtest test_en 0 0
vsel det_sel 0 0
rtone tone 0 1meg

* SOURCE
* Two 50 ohm halves about a grounded centre and 1 nF board DC blocks, the
* largest allowed, discharged at the start.
rsp 0 ap 50
rsn 0 an 50
cbp ap inp 1n ic=0
cbn an inn 1n ic=0

* AMPLIFIER AND LOAD
xdut inp inn outp outn ibias test_en det_sel tone det_out det_ref vdd 0 vg_frontamp
rload outp outn 1k
clp outp 0 150f
cln outn 0 150f
rmo det_out 0 1meg
cmo det_out 0 10p
rmr det_ref 0 1meg
cmr det_ref 0 10p

.control
set num_threads=1
save inp inn outp outn

* FINAL VALUES
* Taken from the operating point at full supply, so a run that never settles
* cannot define its own end point.
op
let ocm_final = (v(outp) + v(outn))/2
let icm_final = (v(inp) + v(inn))/2
set ocm_ref = $&ocm_final
set icm_ref = $&icm_final

tran 10n 20u uic
let ocm_error = abs((v(outp) + v(outn))/2 - $ocm_ref)
let icm_error = abs((v(inp) + v(inn))/2 - $icm_ref)

* SETTLING
* The last time each error leaves the 10 mV window. A run that ends outside
* it prints no figure, so the row fails.
meas tran ocm_error_end find ocm_error at=19.9e-6
meas tran icm_error_end find icm_error at=19.9e-6
if ocm_error_end > 0.01
  echo "output common mode not within 10 mV at 20 us"
  quit 1
end
if icm_error_end > 0.01
  echo "input common mode not within 10 mV at 20 us"
  quit 1
end
meas tran ocm_settle when ocm_error=0.01 cross=last
meas tran icm_settle when icm_error=0.01 cross=last
let settle_us = 1e6*ocm_settle
if icm_settle > ocm_settle
  let settle_us = 1e6*icm_settle
end
let ocm_settle_us = 1e6*ocm_settle
let icm_settle_us = 1e6*icm_settle
echo "settle_us = $&settle_us"
echo "ocm_settle_us = $&ocm_settle_us"
echo "icm_settle_us = $&icm_settle_us"
.endc
.end
