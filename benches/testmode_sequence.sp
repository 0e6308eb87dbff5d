Tester's whole test-mode procedure in one transient, with the controller's RTL
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice

* RUN LENGTH
* count_cycles must be at least the controller's SETTLE_CYCLES. A shorter run loses
* the last reading, and its failed measure voids the run.
.param count_cycles=600 read_time=2u tone_wait=3u
.param tone_block=1n
.param settle_time={count_cycles*20n+200n} tone_time={tone_wait+100n}
.param t_stop={1u + 2*settle_time + 4*read_time + 2*tone_time + 0.5u}
.csparam t_stop={t_stop} read_time={read_time}

* SUPPLY AND BIAS
vsup vdd 0 dc {vdd}
iib vdd ibias dc 50u

* CONTROLLER AND TESTER
* 50 MHz core clock with 0.2 ns edges, sliced at VDD/2 with no unknown band, because
* an X between two thresholds reads as a second rising edge. The controller's pins
* reach the macro through a flop's output resistance.
vclk clka 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_pin dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
.model procedure d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/testmode_sequence"]
aclk [clka] [clkd] to_logic
aseq [clkd] [tend sdel rdyd toned readd] procedure
apins [tend sdel rdyd toned readd] [tena sela ready tone_on reading] to_pin
rten tena test_en 1k
rsel sela det_sel 1k
rrdy ready 0 100k
rton tone_on 0 100k
rrd reading 0 100k

* TONE
* 0.5 V peak from 50 ohm through the board DC block, gated by the tester
btone temf 0 v = 0.5 * sin(2*pi*10meg*time) * v(tone_on) / {vdd}
vtone tsrc temf dc 0 ac 0
rtone tsrc tblk 50
ctone tblk tone {tone_block}

* SOURCE
* two 50 ohm halves about a grounded centre, 1 nF board DC blocks
vsrc src 0 dc 0 ac 1
esp srcp 0 src 0 0.5
esn srcn 0 src 0 -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap inp 1n
cbn an inn 1n

* LOAD AND METER
rload outp outn 1k
clp outp 0 150f
cln outn 0 150f
rmo det_out 0 1meg
cmo det_out 0 10p
rmr det_ref 0 1meg
cmr det_ref 0 10p

* DUT
xamp inp inn outp outn ibias test_en det_sel tone det_out det_ref vdd 0 vg_frontamp

.control
set num_threads=1
option reltol=1e-5 vntol=1e-8 abstol=1e-13 chgtol=1e-17
save inp inn outp outn det_out det_ref test_en det_sel ready reading tone_on

* WHOLE PROCEDURE
* The co-simulated controller runs once a deck, so the reference gain is the tone's own
* gain at 10 MHz in the same transient, found by the post script.
tran 10n $&t_stop 0 0.5n
let meter = v(det_out) - v(det_ref)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran t_entry when v(test_en)=0.9 rise=1
meas tran t_select when v(det_sel)=0.9 rise=1
meas tran t_ready_entry when v(ready)=0.9 rise=1
meas tran t_ready_select when v(ready)=0.9 rise=2
meas tran t_tone_on when v(tone_on)=0.9 rise=1
meas tran t_tone_off when v(tone_on)=0.9 fall=1
meas tran t_din0 when v(reading)=0.9 rise=1
meas tran t_din when v(reading)=0.9 rise=2
meas tran t_dout when v(reading)=0.9 rise=3
meas tran t_dout0 when v(reading)=0.9 rise=4
let e_din0 = t_din0 + read_time
let e_din = t_din + read_time
let e_dout = t_dout + read_time
let e_dout0 = t_dout0 + read_time
meas tran din0 avg meter from=$&t_din0 to=$&e_din0
meas tran din avg meter from=$&t_din to=$&e_din
meas tran dout avg meter from=$&t_dout to=$&e_dout
meas tran dout0 avg meter from=$&t_dout0 to=$&e_dout0

* SETTLE TIMES
let entry_wait_us = (t_ready_entry - t_entry) * 1e6
let select_wait_us = (t_ready_select - t_select) * 1e6
echo "entry_wait_us = $&entry_wait_us"
echo "select_wait_us = $&select_wait_us"

* READINGS FILE
echo "din0 = $&din0" > readings.txt
echo "din = $&din" >> readings.txt
echo "dout0 = $&dout0" >> readings.txt
echo "dout = $&dout" >> readings.txt
echo "din_from = $&t_din" >> readings.txt
echo "din_to = $&e_din" >> readings.txt

* EVENTS
echo "entry = $&t_entry" > events.txt
echo "tone_on = $&t_tone_on" >> events.txt
echo "select = $&t_select" >> events.txt
echo "tone_off = $&t_tone_off" >> events.txt
echo "din0_at = $&t_din0" >> events.txt
echo "din_at = $&t_din" >> events.txt
echo "dout_at = $&t_dout" >> events.txt
echo "dout0_at = $&t_dout0" >> events.txt

* WAVEFORMS
linearize meter vin vout
set wr_vecnames
set wr_singlescale
wrdata sequence.txt meter vin vout
.endc
.end
