Design review
=============

The plan was reviewed twice before the first cut, once more before the gain
stages were drawn, and its re-balance once again, by hand arithmetic from the plan, the specification
and the kit's model files. The table keeps every
finding, what was done about it, and the bench or run that now covers it.
Rows marked as project rows are in ``signoff/frontamp.toml`` beside the locked
rows.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 24 9 40 27

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - First-stage gain taken as gm1 RL, ignoring the pair's output resistance,
       so the chain gives 11 to 12.6 dB at tt
     - serious
     - R_eff = RL, ro1 and the bleed's ro in parallel, read from the gm/ID
       tables. The pair is L = 0.25 um (gm/gds 35) at 10 mA, so gm1 R_eff is
       9.7 and the gain 17.4 dB at tt
     - ``ac`` rows gain and gain_mismatch, ``function`` rows, every corner
   * - Single-ended tone puts common mode into an NMOS detector whose body
       sits at vss
     - serious
     - PMOS followers in one n-well tied to their shared source. The bench
       source is two 50 ohm halves about a grounded centre
     - ``testmode``, and the project rows testmode_open and
       testmode_floating
   * - Active-inductor PMOS at its threshold with VOCM at VDD/2
     - serious
     - VOCM = VDD/3, load at L = 0.15 um, whose threshold is the kit's lowest
     - project row load_overdrive (``dc``), at least 0.2 V at every corner,
       and the ``hd3`` row
   * - A gate resistor of several kohm makes the active inductor noisy
     - serious
     - Rg is about 480 ohm, near 1.5/gm, and Ca places the zero
     - ``noise`` row; the Rg share is printed in the noise bench's log
       (2.8% at tt)
   * - Noise budget understated
     - moderate
     - The noise figure is read from ``.noise`` with each contributor's share.
       The first cut needed a 10 mA first stage and quieter stage-2 sources
       to reach 5.3 dB at tt
     - ``noise`` row at every corner
   * - Gain not defined, so the test-mode row would compare two gains
     - moderate
     - Gain is the pin gain V(outp,outn)/V(inp,inn) with the source connected
       in every bench
     - ``ac``, ``function`` and ``testmode`` benches
   * - OTA input pair out of headroom at ss and -40 C
     - moderate
     - The OTA senses (vrep + vdd)/2 against (VOCM + vdd)/2 through matched
       res_high_po dividers, with L = 1 um loads
     - ``stability`` row cm_loop, ``startup`` row, project rows output_cm
       and output_cm_mismatch
   * - Test-mode readings far apart and very small
     - moderate
     - The tone gives about 290 mVppd out at tt, so the readings differ by a
       factor of 3.4. The detector followers run at gm/ID near 15, and a
       reference detector cancels drift and the followers' common-mode
       response
     - ``testmode`` row, every corner and ten mismatch samples
   * - CI time without margin
     - moderate
     - The no-tone readings come from the operating point and the tone
       readings from two short transients, and planted faults stay off the
       test-mode row
     - the CI run's own time, printed by ``signoff run``
   * - Coupling high-pass corner above its budget at ff
     - moderate
     - Cc = 3 pF and RG = 60 kohm
     - ``ac`` row flatness from 10 MHz at ff_cold

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 24 9 40 27

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The detector's shift is 0.2 to 1 mV on a 1 V level, and a follower
       drifts about 1 mV/K, so a 0.1 K drift between readings uses the whole
       error budget
     - serious
     - An identical detector and averager without signal drive ``det_ref``,
       and the tester reads det_out - det_ref
     - ``testmode`` bench, which steps the supply between the no-tone and
       tone readings
   * - No row checks that the output common mode is VDD/3, so a railed
       replica loop passes
     - serious
     - Project rows on the settled output common mode. The stage-2 bleed
       still conducts at ff and 85 C (1.2 mA), and the loop's pbl stays
       between 0.35 and 0.74 V over the corners
     - project rows output_cm (every corner) and output_cm_mismatch (ten
       samples), ``dc`` bench
   * - The tone pin has no DC level or drive range, and its switch sits
       outside the coupling capacitor
     - serious
     - The tone pin is biased at VDD/2 on chip in test mode, a board DC block
       is required, and the peak drive is stated in the datasheet. Cinj, Rinj
       and the switches are sized for it
     - ``testmode`` benches, which drive exactly that
   * - Start-up passes while the first stage is still unbiased behind the
       board capacitors
     - moderate
     - The datasheet allows at most 1 nF of board DC block, and the start-up
       bench starts with it discharged and prints the later of the output and
       input common-mode settling times
     - ``startup`` row, every corner
   * - The HD3 target of -48 dBc contradicts the IIP3 and SFDR targets
     - moderate
     - The first cut's IIP3 from the transistor HD3 at 300 mVppd out was
       -3.2 dBm at tt and -8.9 dBm at ss and -40 C, where the gain was
       21 dB. The linearity repair in the revised plan below mended it, and
       the model now judges the stretch rows iip3 and sfdr
     - project row iip3_transistor, and the model's stretch rows iip3 and
       sfdr (``model`` bench, every corner)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 9 40 27

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The controller's settle count was taken from a testmode bench that
       never switches ``det_sel`` mid-run, where a change needs 7.3 us (tt)
       to 8.9 us (ss, -40 C) to settle within 10 uV
     - serious
     - The count (600 cycles, 12 us) and the datasheet's waits come from
       one continuous transient of the tester's procedure, run with long
       waits at tt and at ss, 1.71 V, -40 C with high R and C
       (``make sequence-settling``). With an accidental count of half that,
       the gain read 1.44 dB off at ss and -40 C
     - project row ``testmode_sequence``: the whole procedure in one
       transient at every corner, with the controller's RTL co-simulated
       and each reading taken when ``ready`` rises
   * - Device probes into a drawn stage fail, because its extracted devices
       are renumbered
     - serious
     - No bench probes a drawn stage. The load overdrive takes VSG from the
       output nodes and Vth from the replica load in ``vg_bias``, and the
       distortion split reads VDsat from the replica's input device
     - every bench of ``signoff/frontamp.toml``, run by CI with the
       ``layout`` keys in place
   * - A DC sweep of stage 2 moves only its common mode, so a model fitted
       to it has no differential transfer
     - serious
     - The model's stage-2 coefficients come from 10 MHz tones at four
       amplitudes, fitted on harmonics 1 to 5, and stage 1's from slow
       current ramps
     - ``model`` bench at every corner (``model_agreement`` row), and
       ``tests/test_model.py`` (synthetic cubic fit)
   * - A patch to a drawn stage's schematic no longer changes what is
       simulated, so it plants no fault
     - serious
     - The circuit fault is a slip in ``vg_bias``, which stays schematic
       (the nb1 branch's Rw1 typed ten times too long,
       ``nb1_resistor_length``), and a layout fault in the layout script
       (``stage1_rf_wrong_output``) is caught by LVS
     - faults check of ``signoff/frontamp.toml`` and
       ``signoff/vg_stage1.toml``
   * - IIP3 from the transistor HD3 missed -5 dBm at three places, by
       headroom at the hot corners and by gain at ss and -40 C
     - moderate
     - Each stage's HD3 was measured at the four places, and stage 2 set it
       at all of them. Stage 2 gained headroom and a more resistive load, a
       gain-tracking reference narrowed the gain spread, and the first stage
       was cut. The figures are in ``sizing.rst``
     - project rows iip3_transistor and gain_ceiling (``hd3`` and ``ac``,
       every corner), ``make split`` and ``make crossings``
   * - Cutting the first stage's gain costs noise figure
     - moderate
     - The stage-1 pair is 510 um wide at the same current. The noise figure
       is 5.36 dB at tt and 5.70 dB at worst over the corners and crossings
       on the schematic
     - ``noise`` row at every corner, ``make crossings``

Review of the re-balance
------------------------

The re-balance changed the architecture in two places: the stage currents
follow a gain-tracking reference, and stage 2 returns the midpoint of RD to
the replica node vrep. Both were reviewed by hand arithmetic from the
netlists and the kit's model files, with no simulation, before the stages
were redrawn. The first three findings were then checked with ``signoff
sim`` at the lock corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 24 9 40 27

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The stage-1 pair ran at gm/ID 13.5, off the peak of fT gm/ID (about
       10.6 at L = 0.25 um) where signal-path devices belong
     - moderate
     - The pair is 408 um, at gm/ID 12.2, where fT gm/ID is 98.5% of its
       peak. The noise figure rose by about 0.3 dB, and at ss, 85 C with low
       resistors it missed the 5.9 dB target of the re-balance. Referred to
       a 290 K source it later missed the specification's 6.5 dB there
       (``failures.rst``, Noise figure against a 290 K source)
     - ``noise`` row, ``make crossings``, ``sizing.rst``
   * - The VG2 generator's shift resistor could push its copy into triode at
       ff, 1.71 V and 85 C, so stage 2 would run above eight times its copy
     - moderate
     - None needed. The operating point at the four corners and four
       crossings gives the copy 0.31 to 0.55 V of VDS against a VDsat of at
       most 0.19 V, and the stage-to-copy ratio stays within 7.96 to 8.13
     - ``ac`` and ``hd3`` rows at every corner
   * - The OTA tail copied the dense input diode and had about 0.03 V above
       VDsat at ss and 85 C
     - minor
     - The tail copies the nbd unit (5 uA/um) and keeps at least 0.24 V above
       VDsat. The same check showed the first, NMOS, gain-tracking cell at
       0.07 V of VDS at ss, -40 C with low resistors, so the cell is now PMOS
       and drives an NMOS diode, with at least 0.48 V
     - project rows output_cm and output_cm_mismatch, ``cm_loop`` and
       ``startup`` rows
   * - The stages' wire-load estimates were dropped while their devices grew
     - minor
     - Once drawn, a stage's wiring comes from its extraction, and every
       figure of ``signoff run`` is on the extracted stages. The schematic
       survey figures in ``sizing.rst`` leave the stages' wiring out and say
       so
     - every row of ``signoff/frontamp.toml``
   * - res_high_po was drawn at widths that the kit does not offer (1, 1.6,
       2 and 4 um), and Magic's DRC does not catch it
     - minor
     - Every res_high_po is at 0.35, 0.69, 1.41 or 5.73 um
     - LVS of the drawn stages, reading of ``cells/``
   * - With one output shorted to a rail, the RD midpoint drives up to
       3.1 mA into vrep, the loop turns every bleed off, and the other output
       moves by about 0.25 V
     - minor
     - None. The fault already leaves the amplifier without a signal path,
       and the datasheet states the behaviour
     - not simulated

Review of the stage-1 tail tilt
-------------------------------

Referred to a 290 K source, the noise figure missed its row at ss, 85 C,
and the stage-1 tail was given a reference branch of its own that rises
faster with temperature than pb1 (``failures.rst``, Noise figure against a
290 K source). The change, the noise figure's new reference and the
tester's procedure with the controller were reviewed by hand arithmetic
from the netlists, the kit's model files and two operating-point sweeps,
by a reviewer who had no part in them. Each finding was then run with
``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 24 9 40 27

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The reference's NMOS sink (2 um) sat in triode at every corner, with
       0.1 to 0.24 V of VDS against 0.28 to 0.42 V of VDsat, so the
       reference followed VDD. At ss, -40 C and 1.89 V the gain was
       18.72 dB, over the gain_ceiling row
     - serious
     - The input diode, the sink, the fixed PMOS reference's sink and the
       reference's PMOS diode are 8 um wide, and Rw, Rw1 and Rsh were
       refitted. The nb1 unit now moves 5% from 1.71 to 1.89 V at ss and
       -40 C (42% in the review's sweep before), and the gain there is
       17.85 dB
     - ``make bias-tilt``, the new crossing ss_cold_vhigh of
       ``make crossings``, every row at the lock corners
   * - The readout's highest accepted gain (18.5 dB) had lost its 1 dB of
       room over the highest gain at any corner and crossing
     - moderate
     - The range is now 14.2 to 19.0 dB: the test-mode gain at 10 MHz of
       the refitted design over the lock corners, crossings and mismatch
       samples (15.19 to 18.03 dB), widened by 1 dB at each end
     - ``tests/test_readout.py``, ``make crossings``
   * - In normal mode the tone pin floats, and at entry its 20 kohm divider
       recharged the 1 nF board block with a 20 us time constant, so the
       tone at the input still grew between Din and Dout. The sequence read
       0.47 dB high at ss and 85 C
     - serious
     - The divider is 4 kohm a side (2 us with 1 nF, 225 uA in test mode
       only). The sequence then reads within 0.14 dB at ss and 85 C
     - project row ``testmode_sequence``, every corner
   * - A 10 uV meter against shifts of 50 uV and 125 uV can move the gain
       by 1.23 dB by rounding alone, and the readout accepted them
     - moderate
     - The readout refuses readings whose rounding alone could move the
       gain by more than 1 dB at the meter's resolution, and the datasheet
       recommends 1 uV
     - ``tests/test_readout.py``
   * - The stage-1 tail keeps only 0.11 V above VDsat at ss, 85 C and
       1.71 V, against about 0.19 V before the tilt
     - minor
     - None needed. HD3 and IIP3 hold at every corner and crossing
     - ``hd3`` row, project row iip3_transistor
   * - The power row held by 0.16 mW with the first tilt
     - minor
     - With the refitted reference the tail at tt is lower, and power is
       30.7 mW
     - ``power`` row
   * - The tilt was credited to the diode's VGS, but most of it comes from
       the rising resistance of XRsh in the kit's res_high_po model
     - minor
     - The comment in ``vg_bias`` says so
     - reading of ``cells/vg_bias.spice``

Review of the plan for margin and modes
---------------------------------------

With both stages drawn and signed off on a capacitance-only extraction, the
plan for margin, power-down, a gain step and the whole macro was reviewed by
hand arithmetic from the plan, the netlists, the layout script and the kit's
model files. The first finding came from a resistance extraction of the
drawn stages made for the review. The stages were then redrawn for the
first two findings and the last, and the other four wait for the work that
they concern.

.. list-table::
   :header-rows: 1
   :widths: 24 9 40 27

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Capacitance-only extraction hides the resistance that sets the noise
       figure: with resistance, NF 7.09 dB at tt and 7.66 dB at ss_hot, the
       stage-1 tail short by a quarter of its current, and the output CM
       30 mV off
     - serious
     - The tail mirror's reference sits in stage 1 on the tail's own source
       bus, supply and ground leave on metal4, and every wire and cut array
       is rated for its branch current by the layout script. Sign-off keeps
       the capacitance-only extraction, and a make target reruns the main
       benches with resistance beside it. The agreement that it holds is
       not reached for NF and power at every lock corner and for S11
       at three lock corners, and the noise figure with resistance misses
       6.5 dB at ss_hot (``signoff/pending``)
     - ``make extracted-rc`` (``layout.rst``), ``make noise-breakdown``
       (``sizing.rst``), the rating checks of ``make layout``
   * - Resistor heads move the gain, the tail headroom and RT at the lock
       corners
     - serious
     - Every res_generic_po has three contact rows a head and a body
       trimmed for its heads, and the 3 ohm gate stoppers gave way to a
       tail snubber. The gain at ss_cold is 17.7 dB, under the 18.5 dB
       ceiling, with resistance counted
     - project rows gain_ceiling and stability_wide, the heads table in
       ``layout.rst``
   * - Power-down cannot hold the pins at their operating level within
       10 uA
     - serious
     - Open. The pins are to rise toward vdd in power-down, which is not
       built yet
     - not yet built
   * - The readout refuses every low-gain reading
     - moderate
     - Open, with the gain step, which is not built yet
     - not yet built
   * - ``ready`` cannot mark a wake or a gain change
     - moderate
     - Open. A separate ``settled`` output comes with the modes
     - not yet built
   * - A 0.03 mm2 macro is smaller than its parts
     - moderate
     - Open. The redrawn stages alone now take 29,398 um2, so the area
       target of the whole macro is to be recomputed when it is drawn
     - not yet built
   * - The margin targets do not give the SFDR that they aim at
     - moderate
     - The targets are NF 5.5 dB with IIP3 -3.0 dBm at every lock corner
       (50.3 dB). Neither is met, and both stay in ``signoff/pending``
       with their best figures
     - project rows nf_target_tt, nf_target, iip3_target and sfdr_target

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 24 9 40 27

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Test-mode figures come from noiseless transients, yet a 2 us reading
       carries detector noise as large as its shifts
     - moderate
     - The datasheet says so and asks for repeated, averaged readings
     - not simulated
   * - NF 6.54 dB at ff, 1.71 V, 85 C with low resistors, where the first
       stage's gain is lowest
     - minor
     - XMw1 is 640 um, so the tail follows the resistor corner. 6.43 dB at
       worst
     - row noise_figure_crossings, ``make crossings-noise`` in CI
   * - Gate contacts of the end dummies with 0.06 um of contact implant
       against the 0.1 um of licon.15, which the sign-off DRC does not read
     - moderate
     - The implant strip of every row of gate contacts reaches 0.1 um past its
       outermost contacts
     - ``tests/test_layout.py`` on both drawn stages, in CI
