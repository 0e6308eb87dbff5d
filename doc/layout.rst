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
- The input pair is four rows of 12 two-finger units about a shared drain,
  with 8.5 um fingers. The units run B A A B in the two outer rows and
  A B B A in the two inner rows, with a dummy finger at each end of each
  row, so both devices have their centroid at the middle of the block. x1n
  and inpg leave to the left and x1p and inng to the right.
- Each gate stopper (3 ohm) is one res_generic_po segment, 16 um wide and
  1 um long, laid on its side beside the lowest pair row so that its heads
  face left and right. The inner head lands on the inpg or inng trunk. The
  port is a metal3 bar at the foot of that trunk, where its label sits,
  joined to a line that covers the outer head and runs up to Rf.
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

Above the plates the pair is two rows of eight units in A B B A order, with
10 um fingers. Because its two halves have their own sources (sp, sn), each
run of like units is its own diffusion. The substrate ring's top follows
whichever is higher, the n-wells or the pair's upper gate tracks. p+ tap
strips beside the pair keep every finger within 15 um of a substrate tap.
The RS and RT unit segments stand beside the pair, with a dummy at each
outer end. Each half then has its bleed and active-inductor PMOS in one
n-well, with the inductor's MIM over the bleed and its gate resistor and RB
just outside the well. RB stands above the inductor's gate row, and its
lower head lands on the bsp or bsn bus.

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

Gate feeds
----------

Gate poly is 48.2 ohm a square in Magic's extraction rules, and neither the
device models nor the capacitance-only extraction include it, so the pairs
keep it small by drawing. Every finger of both pairs has a poly gate bar at
its top and at its bottom. Each bar is cut per run of like units and
contacted to its own metal1 pad, and beyond each bar row lie two metal2
tracks, one for each gate net. A pad runs out to the track of its net,
passing under the nearer track when that belongs to the other net. The
nearer net alternates from row to row, so facing rows put the same net on
their far tracks, and each row has one net nearer above it and the other
nearer below it. The tracks end on the metal3 gate trunks (inpg and g2p on
the left, inng and g2n on the right).

With a finger fed from both ends, its distributed gate resistance is
R = Rsheet (W/L) / 12, where W is the finger width and L the gate length.

=========  =============  =================  ==================
Pair       Finger (um)    Per finger (ohm)   Per device (ohm)
=========  =============  =================  ==================
stage 1    8.5 x 0.25     137                2.8 (48 fingers)
stage 2    10 x 0.25      161                10.0 (16 fingers)
=========  =============  =================  ==================

The poly contacts are not in these figures. They are 152 ohm each in the same
rules, and a stage-1 device has 116 of them and a stage-2 device 38, which
taken in parallel add about 1.3 ohm and 4.0 ohm. The 3 ohm gate stoppers of
stage 1 come on top of these figures and, unlike them, are in the extracted
netlist.

Areas and extraction
--------------------

The figures below come from ``signoff run signoff/vg_stage1.toml -j 3`` and
``signoff run signoff/vg_stage2.toml -j 3``, both run on the layout of
commit e157b69 and both ending SIGNOFF PASS. The wiring capacitance is
signoff's pex figure (Magic, capacitance only), and the pairs are summed from
the extracted netlist.

=========  ===========  ==============  ============================================
Cell       Area (um2)   Wiring (fF)     Largest pairs (fF)
=========  ===========  ==============  ============================================
vg_stage1  4693         888             tail to vss 120, vdd to vss 101, tail to x1n 78
vg_stage2  9396         1113            vdd to vss 179, x1p to g2p 127, bsn to outn 108
=========  ===========  ==============  ============================================

Together the stages take 14089 um2, within the 0.015 mm2 planned, and the Cc
plates take 2980 um2 of it. The 127 fF from x1p to g2p lies in parallel
with the 3 pF Cc, and the other half matches each of these pairs.

The gate tracks add wiring between the two gate nets of each pair, 23 fF
from inpg to inng and 8.5 fF from g2p to g2n. In total inpg carries 82 fF of
wiring and inng 81 fF, and g2p 185 fF and g2n 183 fF. The gate feeds give
both nets the same track lengths and contact counts, and we have not traced
the remaining difference further.

The port lines beside the stoppers add 19 fF on inp and 18 fF on inn, most
of it to the substrate. They run outside the gate trunks, away from the
drain trunks, and inp and inpg together couple 21 fF to x1n. For comparison
we ran the stage-1 configuration with ``--only pex`` and with ``--only
spec`` on the layout of commit 320d33e, which has no stoppers. Its wiring
was 859 fF, 20 fF of it from inp to x1n, and its S11 row lay within 0.1 dB
of the figures below at every corner.

Each row runs at the three corners of its configuration, in the same two
runs:

===========================  ==============  ========  ========  ========
Figure                       Limit           tt        ss_hot    ff_cold
===========================  ==============  ========  ========  ========
stage1_match.s11_max_db      at most -10 dB  -30.19    -16.42    -18.71
stage2_gain.stage2_gain_db   at least 1 dB   1.61      1.26      1.98
===========================  ==============  ========  ========  ========

Each row runs on both extracted stages, with ``vg_bias`` from its schematic
through the bench's own ``.include``. A row whose bench holds a listed cell
with ``layout = ""`` fails in kind ``analog``, so the two stage
configurations each list both drawn stages. In both benches stage 2's vrep
goes to the bias block's vrep net, as in ``vg_core``.

Whole amplifier, schematic and extracted
----------------------------------------

Each row's worst figure over the four lock corners (and ten mismatch
samples where the row has them), from ``signoff sim signoff/frontamp.toml
... --schematic`` and from ``signoff run signoff/frontamp.toml`` on
2026-12-24. The schematic leaves the stages' wiring out, and the extracted
column takes both stages from this layout. Both runs predate the bias
refit and the noise figure's 290 K source, so they compare the wiring only;
the README holds the figures of the design as built.

=========================  ====================  =====================
Row                        Schematic             Extracted
=========================  ====================  =====================
gain                       15.8 dB (ss_hot)      15.7 dB (ss_hot)
flatness                   0.89 dB (ss_cold)     1.37 dB (ss_cold)
s11                        -17.6 dB (ss_hot)     -16.4 dB (ss_hot)
noise_figure               5.87 dB (ss_hot)      5.84 dB (ss_hot)
hd3                        -52.9 dBc (ss_hot)    -52.7 dBc (ss_hot)
testmode                   0.22 dB (tt)          0.15 dB (ss_hot)
stability                  1.26 (ss_cold)        1.07 (ss_cold)
cm_loop                    85.4 deg (ff_cold)    85.5 deg (ff_cold)
startup                    2.90 us (ss_cold)     2.94 us (ss_cold)
iip3_transistor            -4.54 dBm (ss_cold)   -4.76 dBm (ss_cold)
gain_ceiling               17.6 dB (ss_cold)     17.5 dB (ss_cold)
output_cm_mismatch         8.3 mV                14.4 mV
=========================  ====================  =====================

The wiring lowers the bandwidth, so the flatness at ss_cold grows by
0.5 dB, and the input capacitance costs about 1 dB of S11 at 600 MHz. The
largest change is in mu, which the gate stoppers hold above 1. The power row
is on the schematic only (30.6 mW at tt, 30.5 mW with the extracted stages).

New sizes
---------

All device sizes are in the ``STAGE1`` and ``STAGE2`` tables at the top of the
script, as w, l and nf, or w and l with the number of parallel or series
segments. We edit the tables together with ``cells/``, run ``make layout``,
and then ``signoff extract`` for LVS and ``make stages`` for the rest. The
rows, trunks, rings and resistor groups are placed from those sizes. The
stage-1 pair's nf must be a multiple of 4, and every other pair, bleed and
tail needs an even nf. RG and RS stay two series segments, each RD half one
segment, and RT, RL and Rf two parallel ones. Each stage-1 gate stopper is
one segment on its side. The script stops if RB is too long to stand beside
the bleed above the inductor's gate row.
