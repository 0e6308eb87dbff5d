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
segments (two in series a side) and the RD segments stand between them, so
vg2 and the RD midpoint lie on the axis. Above them the pair is two rows in
A B B A order, and because its two halves have their own sources (sp, sn)
each run of like units is its own diffusion. p+ tap strips beside the pair
keep every finger within 15 um of a substrate tap. The RS and RT unit
segments stand beside the pair, with a dummy at each outer end. Each half
then has its bleed and active-inductor PMOS in one n-well, with the
inductor's MIM over the bleed and its gate resistor and RB just outside the
well.

Areas and extraction
--------------------

Figures from ``signoff run signoff/vg_stage1.toml`` and
``signoff run signoff/vg_stage2.toml``. The wiring capacitance is signoff's
pex figure (Magic, capacitance only).

=========  ===========  ==============  ============================================
Cell       Area (um2)   Wiring (fF)     Largest pairs
=========  ===========  ==============  ============================================
vg_stage1  5164         880             vdd to vss 143, tail to vss 119, x1n to vdd 86
vg_stage2  7090         1054            vdd to vss 174, x1p to g2p 127, bsn to outn 108
=========  ===========  ==============  ============================================

Together the stages take 12254 um2, within the 0.015 mm2 planned, and the Cc
plates take 2980 um2 of it. The 127 fF from x1p to g2p lies in parallel
with the 3 pF Cc, and the other half matches each of these pairs.

===========================  ==============  ========  ========  ========
Figure                       Limit           tt        ss_hot    ff_cold
===========================  ==============  ========  ========  ========
stage1_match.s11_max_db      at most -10 dB  -25.95    -16.96    -21.09
stage2_gain.stage2_gain_db   at least 0 dB   1.47      1.27      1.79
===========================  ==============  ========  ========  ========

Each row runs on both extracted stages, with ``vg_bias`` from its schematic
through the bench's own ``.include``. A row whose bench holds a listed cell
with ``layout = ""`` fails in kind ``analog``, so the two stage
configurations each list both drawn stages.

New sizes
---------

All device sizes are in the ``STAGE1`` and ``STAGE2`` tables at the top of the
script, as w, l and nf, or w and l with the number of parallel or series
segments. We edit the tables together with ``cells/``, run ``make layout``,
and then ``signoff extract`` for LVS and ``make stages`` for the rest. The
rows, trunks, rings and resistor groups are placed from those sizes. Every
pair, bleed and tail needs an even nf. RG, RD and RS stay two series
segments, and RT, RL and Rf two parallel ones.
