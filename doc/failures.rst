Design failures
===============

Each entry is a failure met while building the design, with its cause and
the fix that went in. Figures are from ``signoff sim`` runs at the corner
named, on the schematic.

Gain stages
-----------

Noise figure of 7.3 dB at tt
  The first cut missed the 6.5 dB row by 0.8 dB. The largest contributors
  after the input pair were the stage-2 tail sinks, whose 0.2 V of VDS forces
  them to gm/ID 12, and the undegenerated stage-2 bleeds. Fix: each stage-2
  source returns to vss through an 80 ohm res_generic_po (RT), the VG2
  generator copies that resistor, and each bleed has a 66 ohm source
  resistor. The noise figure fell to 6.05 dB.

Noise figure of 6.05 dB at tt with an 8 mA first stage
  The input pair still gave 39% of the output noise, about 1.6 times the
  source, because its excess noise at L = 0.25 um is high and part of its
  noise at 400 MHz is flicker. Fix: the first-stage tail went to 10 mA, with
  the pair, RL, bleeds and Rf scaled to keep the match and the 0.45 V drop.
  The noise figure fell to 5.2 dB at tt, and the supply power rose to 29 mW.

Stage-2 bleed out of range at ss and -40 C
  With the bleed at L = 0.5 um its threshold is 1.12 V at ss and cold, so
  carrying 85% of the branch current needed pbl below 0.12 V and the replica
  loop railed, leaving the output 20 mV low. Fix: the bleed is L = 0.25 um,
  W = 600 um with RB = 66 ohm, and the replica bleed follows. pbl now spans
  0.35 V (ss, -40 C) to 0.74 V (ff, -40 C).

Stage-1 bleed 9% low
  The pb1 reference diode sits at 1.23 V of VSD while the bleeds see 0.45 V,
  so channel-length modulation cut the bleed current and the input common
  mode fell to 1.28 V. Fix: the bleeds are 10% wider than the pb1 ratio.

Gain of 19 to 23 dB overdrove the test mode
  With the first-cut stage 2 the tone drove 450 to 1200 mVppd at the output,
  and the amplifier's compression took the inputs-open test-mode error to
  0.91 dB at ss and 85 C. Fix: a 1.2 kohm res_generic_po across the outputs
  brings the gain to 17.4 dB at tt and 21 dB at ss and -40 C, and the tester
  tone is 0.5 V peak from a 50 ohm source, about 290 mVppd out at tt.

Linearity repair
----------------

Each attempt below was run with ``signoff sim`` on the schematic at the four
lock corners and the four crossings, on 2026-12-24.

HD3 of -49.0 dBc at ss and 85 C (IIP3 from HD3 -7.4 dBm)
  The stage-2 pair had 0.23 V of VDS at the signal peak against a VDsat of
  0.16 V, because RT dropped 0.24 V below a 0.57 V output. Fix: RT 50 ohm
  and RS 400 ohm, which keep the degeneration and give 0.08 V more VDS. The
  stage-2 HD3 there fell to -59.6 dBc.

Gain spread of 4.7 dB after the headroom fix
  The first stage's gain follows gm1 RL, and with a fixed tail current gm1
  rose 30% from 85 to -40 C while RL moved with the poly corner. Fix: a
  degenerated copy of the ibias diode feeds pb1 and nb1, so the stage
  currents rise with temperature and fall with the poly corner. The spread
  fell to 3.6 dB.

Weak-inversion reference gave no more temperature slope
  A Widlar cell run at 0.25 uA a square rose 22% from -40 to 85 C, no more
  than the strong-inversion cell's 23%, and took 500 um of devices. It was
  not kept. Raising the input diode's density (W = 2, L = 1) and using forty
  units took the slope from 16% to 23%.

Output common mode 55 mV from VDD/3 over mismatch
  Halving the load width to cut the loads' share of the gain also halved the
  output's common-mode conductance, so stage-to-replica mismatch moved the
  output common mode with a sigma of 19 mV. Larger RT and RB segments only
  brought the worst of ten samples to 27 mV, because the replica's own load
  and the OTA offset remained. Fix: the loads are 16 um, and RD returns its
  midpoint to vrep, so the stage's own error current closes through the
  replica loop. The OTA pair and mirror are twice as large. The worst of
  forty samples is 13.2 mV.

Replica loop phase margin of 52.8 degrees at ss and -40 C
  The smaller replica load raised the loop gain, and the unity-gain
  frequency went from 5.5 to 11.5 MHz. Fix: 3.6 pF on pbl. With the RD
  midpoint on vrep the margin is now 85 degrees.

Noise figure of 6.3 dB at ss, 85 C and low resistors
  Cutting the first stage to about 13 dB let stage 2's noise through, and
  the crossing missed the 5.9 dB target. Fix: the stage-1 pair went from 340
  to 510 um at the same 10 mA. The noise figure there is now 5.70 dB.

Stage-1 pair off the fT gm/ID peak
  The 510 um pair ran at gm/ID 13.5, where fT gm/ID is 7% below its peak,
  against the rule that signal-path devices sit at the peak. Fix: 408 um at
  gm/ID 12.2, with RL 155 ohm and Rf 314 ohm to hold the gain and the match.

Noise figure of 6.11 dB at ss, 85 C and low resistors
  With the pair back at the peak, the crossing misses the 5.9 dB target of
  the re-balance. Three attempts were recorded: the 340 um pair (6.27 dB),
  RB 150 ohm with more stage-1 gain (5.99 dB, but RB then did not fit beside
  the bleed), and the drawn RB of 100 ohm (6.05 dB on the schematic). With
  the gate stoppers below and the extracted stages it is 6.11 dB. The row of the specification (6.5 dB) is met, and the
  target is listed in ``signoff/pending``.

NMOS gain-tracking cell out of headroom at ss and -40 C
  Its drain sat on the pb1 PMOS diode, whose VSG reaches 1.3 V there, so
  the cell had 0.07 V of VDS at low resistors. Fix: the cell is PMOS, with
  Rw to vdd, and drives the nb1 NMOS diode directly. It keeps 0.48 V.

OTA tail at the edge of triode at ss and 85 C
  Copying the dense input diode left it 0.03 V above VDsat. Fix: it copies
  the nbd unit at 5 uA/um and keeps 0.24 V.

mu of 0.88 at 10 GHz on the drawn stages
  In common mode the stage-1 pair follows its inputs into the tail's
  capacitance, which gives the input a negative resistance near 10 GHz. The
  schematic gave 1.26, the extracted stages 0.88, because the drawn gate
  feeds add about 80 fF to each input. The gate poly damps this in silicon,
  but neither the models nor the extraction include it. Fix: 3 ohm
  res_generic_po gate stoppers, which give 1.07 on the extracted netlist.

Noise figure against a 290 K source
-----------------------------------

Each attempt below was run with ``signoff sim`` on the extracted stages at
ss, 1.71 V, 85 C and at ss, 1.71 V, -40 C, with power at tt, on 2026-12-24.

Noise figure taken with the source at the corner's temperature
  The noise bench divided the total output noise by that of the two source
  resistors, which ngspice runs at the circuit's temperature. At 85 C the
  source then makes 23% more noise than the 290 K of the standard
  definition, and the figure read 5.84 dB. Referred to 290 K it is 6.54 dB,
  over the 6.5 dB row (4.63 dB at -40 C). A resistor's own ``temp`` does not
  help, because ngspice ran a 50 ohm source given ``temp=16.85`` at 317 K.
  Fix: the post script rescales the source's share from the deck's ``.temp``
  to 290 K, and the datasheet's curve does the same.

Attempt 1, stage-1 tail 5.6% higher at every corner
  The nb1 unit went from 5 to 4.72 um. The noise figure at 85 C fell to
  6.44 dB, but the gain at -40 C rose to 17.84 dB, IIP3 from the transistor
  HD3 fell to -4.90 dBm, and power rose to 31.56 mW. The noise and IIP3 rows held by only 0.06
  and 0.10 dB.

Attempt 2, the whole reference tilted
  A resistor from the reference's NMOS diode to ground takes a share that
  falls with temperature, so pb1 and nb1 both rose at 85 C and fell at -40 C.
  The noise figure at 85 C was 6.44 dB, but stage 2's current fell 9% at
  -40 C and its HD3 rose to -51.8 dBc, so IIP3 fell to -5.25 dBm and missed
  its -5 dBm row.

Attempt 3, the stage-1 tail alone tilted
  A second output of the reference, with that shunt, feeds only the nb1
  unit, and stage 2 stays on pb1. The noise figure at 85 C is 6.42 dB, IIP3
  at -40 C rose to -4.66 dBm, the gain at -40 C was 17.31 dB and power at
  tt 31.84 mW.

Reference that followed VDD
  The review of the tilt found the reference's 2 um NMOS sink in triode at
  every corner, so the reference, and the tilted tail most of all, followed
  VDD. At ss, -40 C and 1.89 V, which no lock corner or crossing runs, the
  gain was 18.72 dB, over the gain_ceiling row. Fix: the input diode, its
  three copies and the reference's PMOS diode are 8 um wide, and Rw, Rw1
  and Rsh were refitted with ``make bias-tilt``. At ss, -40 C the nb1 unit
  now moves from 38.0 to 39.8 uA between 1.71 and 1.89 V (the bias_tilt
  bench with ``--at vdd=1.71,1.89``), and the gain at 1.89 V is 17.85 dB
  (crossing ss_cold_vhigh). In the whole sign-off run that followed, the
  noise figure is 6.26 dB at worst (ss, 85 C), IIP3 from HD3 -4.11 dBm at
  worst (ss, -40 C), the gain 15.85 to 18.05 dB and power 30.7 mW, on the
  extracted stages. At ss, 85 C
  with low resistors the noise figure is still 6.70 dB, over the 6.5 dB
  row, and ``signoff/pending`` lists it.

Test mode
---------

Settle count read twice a clock in the sequence bench
  The first sequence transient raised ``ready`` 6 us after each change, half
  the controller's 12 us. The clock's analog-to-digital bridge had an unknown
  band between 30% and 70% of VDD, and in Verilog both 0 to X and X to 1 are
  rising edges. With that short wait, the gain read 1.44 dB off at ss and
  -40 C (0.04 dB at tt), which shows the failing case of the review's finding
  on the settle count. Fix: the bridge slices at VDD/2 with no unknown band.

Tone level still rising after entry
  In normal mode the tone pin floats. At entry its 20 kohm bias divider
  recharged the 1 nF board block with a 20 us time constant, so the tone
  reaching the input grew by 7% between the Din and Dout readings, and the
  sequence read 0.47 dB high at ss and 85 C. Fix: the divider is 4 kohm a
  side, which recharges the block in 2 us, within the settle count.

Detector coupling too slow
  With 2 pF and 2 Mohm (4 us) at the detector gates, slow common-mode steps
  passed to det_out, because the followers track common mode. The output
  common mode moves 1.6 mV when the tone starts, and Dout came out with the
  wrong sign. Fix: 0.25 pF (about 0.6 us with the gate), 8 us transients,
  readings averaged from 6 to 8 us.

Averager loading the shared source
  A 50 kohm and 10 pF average on the followers' shared source modulated their
  current with the common mode by about 7%, which rectified to -65 uV and cost
  0.24 dB. Fix: a 1 Mohm and 0.5 pF average and an NMOS buffer to the pin.

Followers' channel-length modulation
  With the drains at vss the followers rectify common mode, +24 uV at 0.2 V
  peak, which read 0.58 dB high behind a floating source. Fix: while the
  input is read, the reference detector's gates take the input common mode
  through a switched 20 kohm midpoint, so the effect cancels in
  det_out - det_ref.

Tone start in the bench
  A sine that starts at full amplitude leaves DC steps behind the AC
  couplings. Fix: the bench tone rises under a 0.3 us raised cosine.

Tolerance
  At reltol 1e-6 the test-mode transient stops with a time step too small.
  Fix: reltol 1e-5, which agrees with 2e-6 to 0.0001 dB.

Bias block
----------

OTA pair in triode at ss and -40 C
  PMOS diode loads of 5 um needed 1.27 V of VSG and left the pair 0.08 V of
  VDS. Fix: W = 40 um, L = 1 um loads.

Systematic OTA offset of 5 mV
  Channel-length modulation between the output mirrors and their diodes.
  Fix: L = 1 um PMOS and L = 2 um NMOS in the mirrors.

Replica current 15% low against the VG2 generator
  At L = 0.15 um the generator's copy ran at VDS = VGS, the stage at 0.42 V.
  Fix: a 1.4 kohm shift resistor holds the copy at 0.42 V of VDS.

Replica source and bleed resistors off ratio by 5 to 10%
  Narrow res_generic_po has head and width effects that the stage's wide
  segments do not. Fix: the replica uses series chains of the stage's own
  segments.

Output common mode 17 mV from the replica, changing sign from ss to ff
  A 2.5 um replica load fell in another model bin than the stage's 5 um
  fingers. Fix: the replica is a quarter of a stage-2 half, not an eighth,
  with the stage's finger width in every device. It tracks within 0.5 mV.

Output common mode spread over mismatch
  With a quarter-size replica the settled output common mode spread 15 mV
  (1 sigma) over ten samples at tt, and the worst sample was 24.7 mV from
  VDD/3 against the 25 mV project row. The replica's single load finger and
  its bleed set most of it. Fix: a half-size replica, which costs 0.6 mA.
  The worst sample is now 19.9 mV and the supply power 30.1 mW.

Benches and tools
-----------------

Start-up bench read its final values from a 0 V supply
  The operating point takes a PWL source's value at t = 0. Fix: the ramped
  sources carry a ``dc`` value for the operating point.

Measure at the stop time
  ``meas ... at=`` exactly at the stop time fails as out of interval, and the
  last vector element read wrong. Fix: the start-up bench measures at 19.9 us.

Tone level from a scalar
  ngspice refused to index the AC result at one frequency (``emf_gain[0]``),
  which left the source level undefined and stopped the transient with a time
  step too small. Fix: the scalar is used as it is.

Supply in a control block
  ``{vdd}`` is not expanded inside ``.control``. Fix: the power bench
  multiplies by the supply node's own vector.

Differential S-parameters off by a factor of 2
  The first stability deck took S11d as vd/2 - 1 and S21d as vd_out/2. With
  unit EMFs in antiphase through 50 ohm per pin the incident voltage into
  100 ohm is 1, so the right forms are vd - 1 and vd_out. A matched 6 dB pi
  attenuator on each pin read S11d = -0.5 instead of 0. Fix: the two-port
  module uses the corrected forms, which agree with the ac bench's S11, and
  mu_dm fell from 1.72 to 1.40 at tt.

Whole-period check too loose
  The spectrum module's tolerance of 1e-3 period accepted a record one sample
  too long at 4000 samples a period. Fix: the tolerance is 0.1 of a time step.

gm/ID lookup on the wrong side of the curve
  ``lookup`` interpolated over both sides of a gm/ID curve that dips below
  threshold (pfet, L = 0.15 um) and returned 0.52 V where 0.68 V was right.
  Fix: it reads only the falling stretch that runs to the top of the sweep
  and rejects a gm/ID outside it.

Truncated sweep row reported as an unreadable number
  NumPy raises ValueError for rows of unequal length before the intended
  check. Fix: row lengths are checked first, and the error names the row.

Bias fault that the gain row no longer caught
  With XMw1 at 640 um, the planted slip of its width (64 typed for 640)
  left the gain at 13.4 dB at worst (ac bench at the lock corners), above
  the 12 dB row, because the narrower source still sets a current. Fix: the
  fault is Rw1 typed 150 for 15 um (``nb1_resistor_length``), which the
  gain row catches in the faults check.

Layout
------

These were met while drawing the two gain stages with ``layout/vg_stages.py``.
The checks are ``signoff extract`` and ``signoff run`` on
``signoff/vg_stage1.toml`` and ``signoff/vg_stage2.toml``, which run Magic's
full rules, the kit's KLayout deck ``sky130A_mr.drc``, netgen and the extracted
benches.

Finger straps without vias
  The first stage-1 extraction found 176 nets against 9, because no via1 was
  placed on the 0.26 um metal1 straps over the source and drain contacts. The
  via placement asked for 0.085 um of metal1 on every side of the cut. Fix: a
  narrow strap takes its via with 0.055 um on the two long sides and 0.085 um
  at the ends, as via.4a and via.5a allow. The same fault left the stage-2
  bleed gates open, where the pbl track and the gate bus are 0.29 um tall, so
  the narrow enclosure may lie along either axis.

Buses that stopped short
  Some bleed drains and both rows of tail sources were open. The x1n bus of a
  bleed row began at the x1n trunk, inside the row, and the vss buses of the
  tail ended before the substrate ring. Fix: every metal2 bus spans its whole
  row and then runs on to its trunk or ring.

Stage-2 sources split between the pair's rows
  Each row of the pair had its own sp and sn buses and nothing joined them, and
  the right-hand RT columns ended at the height of the sp bus, not the sn bus.
  Fix: a metal3 trunk for sp and for sn over the RS segments joins the rows,
  and each resistor column runs to the bus of its own net.

Contact enclosures at the finger ends
  Magic and KLayout reported li.5 on every strap, since the first contact sat
  0.06 um from the diffusion edge and the local interconnect ended 0.02 um
  past it. The resistor heads gave met1.4 and met1.2, because their mcon row
  covered the full head while metal1 covered only a 1 um column. Fix: contacts
  start 0.12 um inside the diffusion, and every head has metal1 over it.

Gate contact too near p+ diffusion
  The gate bar was 0.15 um from the diffusion, which put its contact 0.23 um
  from the bleed's p+ diffusion against 0.235 um (licon.9 with psdm.5a). Fix:
  the bar is 0.16 um from the diffusion.

End dummies' gate contacts short of contact implant
  The npc over each row of gate contacts ended at the ends of the diffusion,
  0.06 um from the gate contact of each end dummy, against the 0.1 um of
  licon.15: 26 contacts in stage 1 and 12 in stage 2, reported by the kit's
  KLayout deck ``sky130A.lydrc`` with its front-end rules on. The sign-off DRC
  does not read licon.15. Fix: the npc reaches 0.1 um past those contacts,
  and ``tests/test_layout.py`` checks every poly contact of both drawings.
  The capacitance-only extraction of both stages did not change.

Crowded via2 at the output trunk
  Two like-net metal2 rows that overlap (the bleed's outn bus and the pair's)
  each dropped a via2 array where they cross the outn trunk, and the cuts
  merged into shapes longer than 0.2 um (via2.1a_b, via2.2). Fix: a cut is
  left out where it would crowd one already placed.

Via2 under the coupling capacitor
  The RG track landed on the Cc bottom plate inside the capm, and Magic wants
  0.1 um from capm to via2 (capm.8). Fix: a metal3 tab on the inner side of
  the plate takes the via2, clear of the capm.

Pair too far from a substrate tap
  The stage-2 pair sits more than 15 um from the substrate ring, so Magic
  reported LU.2 on every finger. Fix: a p+ tap strip in local interconnect runs
  beside each side of the pair, under the gate wiring, and the diffusion
  islands of the pair share one nsdm (nsdm.1 between the islands).

Wiring capacitance from the buses
  With metal2 buses as tall as the fingers, the stage-1 extraction carried
  1083 fF of wiring capacitance, about 120 fF from x1n to vdd and 74 fF from
  x1n to tail, and the stage's S11 at tt rose from -33.7 dB on the schematic
  to -23.3 dB. Fix: buses are at most 1.5 um tall. The wiring capacitance fell
  to 880 fF and S11 to -26.0 dB at tt (-17.0 dB at ss_hot).

Rows on a stage alone with schematic neighbours
  Each stage's row needs the other stage and the bias block around it. With
  those listed as cells with ``layout = ""``, the row failed with "vg_bias,
  vg_stage2 has no layout yet; met on the schematic", and a ``cell`` key on
  the row did not change that. Fix: each configuration lists both drawn
  stages with their GDS, and the benches include ``cells/vg_bias.spice``
  themselves, so vg_bias stays schematic there. signoff notes the bias
  block's 42 devices as kit devices in no layout.

Substrate ring across the stage-1 resistor group
  After the sizes changed, the first stage-1 extraction shorted inp, inn and
  vss. The ring's half width was taken from the tail and the bleeds only, and
  with the smaller bleeds it fell inside the RL and Rf group (26.5 um wide)
  and under the metal1 pads of the wider pair's gate trunks. Fix: the half
  width also covers the resistor group and the inp and inn trunks, each with
  0.7 um to spare.

Substrate ring across the stage-2 pair
  With 20 um fingers the stage-2 pair rises about 11 um above the n-wells,
  and the ring, still drawn from the top of the wells, crossed the upper row.
  LVS found outp and outn shorted to vss. Fix: the ring's top follows
  whichever is higher, the wells or the pair's upper gate contacts.

Long RB on the inductor gate
  RB grew from 5.5 um to 16.6 um, and placed from the top of the bleed its
  lower head reached down onto the inductor's gate row, which joined bsp to
  the gate net. Fix: RB stands 1.6 um above the load row, so its lower head
  lands on the bs bus, and the script stops if RB would then pass the top of
  the bleed.

Resistance counted
------------------

Each entry below was found by extracting the drawn stages with resistance
(``parasitics = "rc"`` in a configuration under ``build/``, as ``make
extracted-rc`` writes it) and rerunning the benches, or by the layout
script's own checks, on 2026-12-24.

Stage-1 tail current lost to the ground strap
  With resistance, the supply power at tt fell from 30.7 to 23.3 mW. About
  2.84 ohm of metal lay between the vss port and the tail's source, while the
  nb1 unit diode in ``vg_bias`` met the port directly, so the tail ran at
  about three quarters of its copy. Fix: the unit diode and its 10 kohm
  filter moved into ``vg_stage1``, with the diode's source on the tail's own
  source bus, and the tail leaves through a metal4 plate. The bias block now
  hands over the reference current on the port ``nb1ref``. The stage's own
  share of the power gap fell to 1.3 to 1.8%.

Gate stoppers whose heads exceed their value
  Each 3 ohm stopper carried about 6 ohm of poly-contact heads, in series
  with the input. Removing the stoppers with nothing in their place gave a
  common-mode mu of -1.04 at 14 GHz at ss_cold on the capacitance-only
  extraction. Fix: a tail snubber (a triode NMOS of about 10 ohm in series
  with an NMOS gate capacitor of about 3 pF) damps the pair's follower
  action at the tail. The least mu is 1.049 to 10 GHz and 1.004 to 100 GHz.

Seven contact rows per head
  Magic's resistance extraction lumps a head's merged contact block at its
  centre, so the poly from the body edge to that centre counts as well. With
  seven rows RL read 12.3 ohm a head, and the stage-1 gain with resistance
  came out 0.76 dB over the capacitance-only figure. Fix: three rows, which
  is the least extracted head for a given width, and wider segments.

Heads that the contact count understates
  After the first redraw RL read 11.4 ohm and Rf 18.2 ohm over their bodies
  port to port, against the 3.7 and 6.0 ohm that 2 rcp1/N gives. Fix: RL and
  Rf are drawn twice as wide (18 and 12 um in two segments), which halves
  the extracted heads, and each body counts the mean of the two head figures,
  so the two extractions sit either side of the design value.

Substrate taps too far from the tail and pair
  With the unit diode and filter beside the tail, the ring moved more than
  15 um from the middle of the pair, the tail and the snubber's capacitor,
  and Magic reported LU.2 in 63 places. Fix: tap strips in local interconnect
  beside each block.

Gate network of the stage-1 pair
  With 8.5 um fingers Magic put each finger's gate node at its centre, which
  gave 11.3 ohm a device, 8.9% of the output noise and 0.33 dB of noise
  figure over the capacitance-only figure. Fix: the pair is eight rows of
  4.25 um fingers. The extracted gate network is 3.8 ohm, and the noise
  figure gap from stage 1 is under 0.2 dB.

Wiring in series with Rf and RL over 1%
  A 0.6 um Rf track put 3.15 ohm in series with Rf, and at double width the
  longer trunks and tracks gave 1.79 ohm on RL and 4.48 ohm on Rf. Fix: the
  trunks are 3 um (vdd 3.5 um) and the tracks 1.6 to 2 um. The worst is now
  1.47 ohm on RL and 2.72 ohm on Rf, under 1% of each.

Load overdrive at the signal peak
  Taken at the peak of the 300 mVppd tone, the active-inductor load kept
  only 0.176 V of overdrive at ss_cold, against 0.252 V at the operating
  point, so the load_overdrive row missed its 0.2 V. The 4 um fingers of
  the load carry a higher threshold than narrower ones (0.894 V against
  0.879 V for 2 um and 0.849 V for 1 um, at ss, -40 C and the load's VSG).
  A first fix in 1 um fingers gave 0.249 V, but its row left no room for a
  supply bus rated for the load's current, and the bus fell within 0.28 um
  of the wide output bus (met2.3b). Fix: 2 um fingers, which give 0.209 V at
  ss_cold, with the replica load in ``vg_bias`` drawn the same.

Noise and linearity margin
--------------------------

The margin targets are NF 5.0 dB at tt and 5.5 dB at every lock corner,
6.5 dB at every crossing with resistance counted, and a model IIP3 of
-3.0 dBm at every lock corner (SFDR 50 dB over 1 GHz). Three attempts were
made, each run with ``signoff sim`` on the extracted stages at the lock
corners and the ss_hot_rlow crossing.

Attempt 1, stage-2 noise
  At tt the output noise at 400 MHz split 28% source, 47% stage 1 and 25%
  stage 2 (``make noise-breakdown``). The stage-2 pair went to 240 um at
  gm/ID 12 for more transconductance in front of the same degeneration, and
  RB to 150 ohm. Stage 2's share fell to 24.4% and the noise figure at tt by
  about 0.1 dB.

Attempt 2, stage-1 gate network
  The shorter pair fingers of the redraw cut the extracted gate network from
  11.3 to 3.8 ohm, which took 0.19 dB off the resistance-extracted noise
  figure, but the added wiring capacitance cost 0.08 dB on the
  capacitance-only one.

Attempt 3, Rf and RL
  Rf rose 5% to 330 ohm and RL 3% to 160 ohm, which lowered the noise figure
  by 0.12 to 0.15 dB at every corner and raised the gain by 0.3 dB. A further
  5% of Rf would leave S11 at ss_hot near -15.1 dB with resistance, so it
  stopped there.

Result and analysis
  The noise figure is 5.48 dB at tt and 6.09 dB at ss_hot on the signed-off
  extraction (5.96 and 6.57 dB with resistance), and IIP3 from the model is
  -3.33 dBm at tt and -4.81 dBm at ss_hot. At tt the source gives 28% of the output noise, the stage-1 pair
  32%, Rf 8.6% and stage 2 24%. A noise figure of 5.0 dB needs the source at
  31.6%, that is an eighth less noise from everything else, and the largest
  single share is the input pair at its power. The power row leaves about
  0.4 mA at tt, and more current in the pair raises the gain past the
  18.5 dB ceiling at ss_cold unless RL falls with it. The IIP3 at ss_hot is
  set by the stage-2 pair's VDS at the signal peak, which the same supply
  and VOCM bound. Both targets stay in ``signoff/pending`` with these
  figures.

Crossings
---------

The entry below was run with ``signoff sim`` on the extracted stages
(capacitance only) on 2026-12-25, at every crossing of tt, ss and ff with
1.71 and 1.89 V, -40 and 85 C and the low, nominal and high resistor and
capacitor corners.

Noise figure of 6.54 dB at ff, 1.71 V, 85 C and low resistors
  No lock corner or crossing ran fast transistors hot with low resistors,
  and there the noise figure read 6.538 dB, over the 6.5 dB row (6.544 dB
  at ss in the same place). The chain's gain at 100 MHz was 15.18 dB, the
  lowest anywhere, and stage 2 gave about 28% of the output noise at
  400 MHz against 21% at ss_hot (schematic breakdown). The first stage's
  gain falls with the resistor corner, because RL falls 24% from high to
  low resistors while the tail rose only 14%: the 80 um source of the nb1
  branch ran at gm/ID 10 with 0.2 V across Rw1, so its own VSG took up a
  third of the change. A fixed sink from ibias on the branch was swept
  first, in ``vg_bias`` alone, and gave 3% more tail at low resistors for
  5% less at ss, -40 C. Fix: XMw1 is 640 um (gm/ID 17, 0.32 V across
  Rw1), and Rw1 went from 9 to 15 um. At 85 C the tail now rises 23% from
  high to low resistors, the worst noise figure over the 36 crossings is
  6.43 dB (ss, 1.71 V, 85 C, low resistors), ss_hot reads 6.07 dB, and the
  power at tt rose from 30.79 to 31.09 mW.
