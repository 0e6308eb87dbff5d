Gain stage layout
=================

Both gain stages are drawn by ``layout/vg_stages.py``, one gdstk script that
places finger rows, poly resistor segments and MIM plates in the kit's layers
and draws their wires directly. ``make layout`` writes
``build/gds/vg_stage1.gds`` and ``build/gds/vg_stage2.gds``, which are not
committed. ``make layout-plots`` redraws the two figures below from them.

Wiring follows one pattern in both stages. Every source, drain and resistor
head is a metal1 column, every net crossing a row of devices is a metal2 bus,
and nets that join rows run on vertical metal3 trunks. A via is dropped
wherever a column, bus or trunk crosses another piece of its own net. Metal4
carries only the MIM top plates.

Stage 1
-------

.. image:: figures/vg_stage1_layout.png

From the bottom up:

- The tail is two rows of 25 fingers with one nb1 gate channel between them.
- The input pair is two rows of two-finger units about a shared drain. The
  units run A B B A in one row and B A A B in the other, with a dummy finger
  at each end of each row. The A gates (inp) are contacted above each row and
  the B gates (inn) below, so x1n and inp leave to the left and x1p and inn
  to the right.
- RL and Rf are one group of two parallel segments each, in the order
  dummy, Rf1, RL1, RL2, Rf2, Rf2, RL2, RL1, Rf1, dummy. Each resistor's two
  segments are mirror images about the axis.
- The bleeds share one n-well with its own tap ring, in two rows of A B B A
  units with dummies.

Stage 2
-------

.. image:: figures/vg_stage2_layout.png

The two Cc plates sit side by side at the bottom, over substrate. The RG
segments (two in series a side) stand between them on the axis, with vg2
contacted below them. RD is two resistors of one segment each, mirrored
about the axis just outside RG. They hang from the top of the plates, so the
output straps stay short, and their lower heads meet on a metal2 row across
the axis that carries the port vrep. The long metal1 columns beside RG
therefore carry vrep, a common-mode node, rather than the outputs.

Above the plates the pair is two rows in A B B A order, and because its two
halves have their own sources (sp, sn) each run of like units is its own
diffusion. Its 20 um fingers make the pair the tallest part of the stage, and
the substrate ring is drawn around its top. p+ tap strips beside the pair
keep every finger within 15 um of a substrate tap. The RS and RT unit
segments stand beside the pair, with a dummy at each outer end. Each half
then has its bleed and active-inductor PMOS in one n-well, with the
inductor's MIM over the bleed and its gate resistor and RB just outside the
well. RB stands above the inductor's gate row, and its lower head lands on
the bsp or bsn bus.

=====  =====  =====================================
Port   Layer  Place
=====  =====  =====================================
x1p    met4   centre of the left Cc top plate
x1n    met4   centre of the right Cc top plate
vg2    met1   on the axis, at the bottom
vrep   met2   on the axis, just above vg2
outn   met3   top of the left output trunk
outp   met3   top of the right output trunk
pbl    met2   on the axis, across the bleed gates
vdd    met1   top left corner of the left n-well ring
vss    met1   bottom left corner of the substrate ring
=====  =====  =====================================

Areas and extraction
--------------------

The figures below come from ``signoff run signoff/vg_stage1.toml -j 3`` and
``signoff run signoff/vg_stage2.toml -j 3``, both run on the layout of
commit d9c661c and both ending SIGNOFF PASS. The wiring capacitance is
signoff's pex figure (Magic, capacitance only), and the pairs are summed from
the extracted netlist.

=========  ===========  ==============  ============================================
Cell       Area (um2)   Wiring (fF)     Largest pairs (fF)
=========  ===========  ==============  ============================================
vg_stage1  4367         744             tail to vss 118, tail to x1n 85, tail to x1p 85
vg_stage2  10287        1109            vdd to vss 175, x1p to g2p 127, bsn to outn 108
=========  ===========  ==============  ============================================

Together the stages take 14654 um2, within the 0.015 mm2 planned, and the Cc
plates take 2980 um2 of it. The 127 fF from x1p to g2p lies in parallel
with the 3 pF Cc, and the other half matches each of these pairs.

Each row runs at the three corners of its configuration:

===========================  ==============  ========  ========  ========
Figure                       Limit           tt        ss_hot    ff_cold
===========================  ==============  ========  ========  ========
stage1_match.s11_max_db      at most -10 dB  -26.34    -18.74    -21.34
stage2_gain.stage2_gain_db   at least 1 dB   2.18      1.94      2.30
===========================  ==============  ========  ========  ========

Each row runs on both extracted stages, with ``vg_bias`` from its schematic
through the bench's own ``.include``. A row whose bench holds a listed cell
with ``layout = ""`` fails in kind ``analog``, so the two stage
configurations each list both drawn stages. In both benches stage 2's vrep
goes to the bias block's vrep net, as in ``vg_core``.

With the layout keys in ``signoff/frontamp.toml`` the whole amplifier was
simulated once at tt by ``signoff sim signoff/frontamp.toml ac`` and
``signoff sim signoff/frontamp.toml dc``, with both stages from their
extracted netlists and ``vg_bias`` and ``vg_testmode`` from their schematics:

====================  ==============  ==========
Figure                Limit           tt
====================  ==============  ==========
ac.gain_100m_db       at least 12 dB  16.30 dB
ac.flat_dev_db        at most 3 dB    0.59 dB
ac.peaking_db         at most 1.5 dB  0.005 dB
ac.s11_max_db         at most -10 dB  -25.54 dB
dc.ocm_err_mv         at most 25 mV   1.14 mV
dc.load_overdrive_v   at least 0.2 V  0.545 V
====================  ==============  ==========

Both commands ran with ``--corner tt --samples 0 -j 2``. No other corner and
no mismatch sample of the whole amplifier was run on the new layout.

New sizes
---------

All device sizes are in the ``STAGE1`` and ``STAGE2`` tables at the top of the
script, as w, l and nf, or w and l with the number of parallel or series
segments. We edit the tables together with ``cells/``, run ``make layout``,
and then ``signoff extract`` for LVS and ``make stages`` for the rest. The
rows, trunks, rings and resistor groups are placed from those sizes. Every
pair, bleed and tail needs an even nf. RG and RS stay two series segments,
each RD half one segment, and RT, RL and Rf two parallel ones. The script
stops if RB is too long to stand beside the bleed above the inductor's gate
row.
