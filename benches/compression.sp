Front amplifier output swing and third harmonic against input level, 100 MHz tone
.include $ROOT/cells/vg_core.spice
.include $ROOT/cells/vg_frontamp.spice
.param amp=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save outp outn src

* LEVELS
* Power available from the 100 ohm source in dBm, whose peak EMF is
* sqrt(0.8 P) in volts with P in mW. The lowest level stands for the small
* signal, so it must stay far below compression.
let count = 0
foreach dbm -30 -20 -17 -15 -13 -10 -5
  let count = count + 1
  let emf = sqrt(0.8 * 10^($dbm / 10))
  alter vsrc sin = [ 0 $&emf 100e6 ]

* Each level starts from the operating point. 10 periods settle the board's
* DC blocks, then 4 periods are kept at 40 ps. Settling for 300 ns, as the hd3
* bench does, moves the gain by under 0.01 dB and the HD3 at -30 dBm by about
* 1 dB, for three times the CPU time.
  tran 40p 140n 100n
  linearize v(outp) v(outn) v(src)
  wrdata level_{$&count}.txt v(outp) v(outn) v(src)
end
.endc
.end
