Front amplifier two-port stability and replica loop margin
.include $ROOT/cells/vg_core.spice

* SUPPLY, BIAS AND CONTROLS
vsup vdd 0 {vdd}
ibias vdd ibias 50u
vtest test_en 0 0
vsel det_sel 0 0
rtone tone 0 1meg
rmo det_out 0 1meg
cmo det_out 0 10p
rmr det_ref 0 1meg
cmr det_ref 0 10p

* PORTS
* 50 ohm on every pin through large blocks, so each port sees its reference
* from 10 MHz up. Every source starts at zero and is set before each run.
vip eip 0 dc 0 ac 0
vin ein 0 dc 0 ac 0
vop eop 0 dc 0 ac 0
von eon 0 dc 0 ac 0
rip eip bip 50
rin ein bin 50
rop eop bop 50
ron eon bon 50
cip bip inp 1u
cin bin inn 1u
cop bop outp 1u
con bon outn 1u

* REPLICA LOOP PROBE
vprobe vsns vrep dc 0 ac 0
iprobe 0 vrep dc 0 ac 0

xdut inp inn outp outn ibias test_en det_sel tone det_out det_ref vrep vsns vdd 0 vg_core

.control
set num_threads=1
save inp inn outp outn vrep vsns vprobe#branch

* DIFFERENTIAL AND COMMON-MODE S-PARAMETERS
* Four runs, each port driven in one mode with the other terminated. The mode
* references are 100 ohm (differential) and 25 ohm (common), from 50 ohm pins.
* The sweep reaches 100 GHz, past the point where mu rises again.
set wr_vecnames
set wr_singlescale
alter @vip[acmag] = 1
alter @vin[acmag] = 1
alter @vin[acphase] = 180
ac dec 20 10e6 100e9
wrdata sdd_in.txt v(inp) v(inn) v(outp) v(outn)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
alter @von[acphase] = 180
ac dec 20 10e6 100e9
wrdata sdd_out.txt v(inp) v(inn) v(outp) v(outn)
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @vin[acphase] = 0
alter @von[acphase] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10e6 100e9
wrdata scc_in.txt v(inp) v(inn) v(outp) v(outn)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 10e6 100e9
wrdata scc_out.txt v(inp) v(inn) v(outp) v(outn)

* REPLICA LOOP BY TIAN PROBE
* Voltage injection, then current injection, combined as in Middlebrook's
* general feedback theorem. The loop gain is positive at DC for negative feedback.
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 50 1e3 1e9
wrdata tian_v.txt v(vrep) v(vsns)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1e3 1e9
wrdata tian_i.txt vprobe#branch
.endc
.end
