Gain stage layout
=================

Both gain stages are drawn by ``layout/vg_stages.py``, one gdstk script that
places finger rows, poly resistor segments and MIM plates in the kit's layers
and draws their wires directly. ``make layout`` writes
``build/gds/vg_stage1.gds`` and ``build/gds/vg_stage2.gds``, which are not
committed, and beside each a ``.parasitics.json`` record of the resistor
heads, the drawn series resistances and the rating checks. ``make
layout-plots`` redraws the two figures below from the GDS.

Wiring follows one pattern in both stages. Every source, drain and resistor
head is a metal1 column, every net crossing a row of devices is a metal2 bus,
and nets that join rows run on vertical metal3 trunks. A via is dropped
wherever a column, bus or trunk crosses another piece of its own net. Supply
and ground leave each stage on metal3 or metal4 straps, labelled at the
strap, so the stages can be joined at the top level without narrowing.

Each row of gate contacts lies under one strip of contact implant (npc) that
reaches 0.1 um past every poly contact, the end dummies' contacts included,
as the kit's rule licon.15 asks. The sign-off DRC does not check that rule (its
KLayout deck has no licon.15, and Magic reads npc only on res_high_po), so
``tests/test_layout.py`` checks it on both drawings.

Stage 1
-------

.. image:: figures/vg_stage1_layout.png

From the bottom up:

- The tail snubber: an NMOS gate capacitor (8 fingers, L = 2 um) and a
  triode NMOS (4 fingers, L = 0.15 um) beside it, both gates on vdd through
  a metal4 spine at the right edge. The triode's drains rise to the lower
  tail row's tail bus.
- The tail is two rows of 25 fingers with one nb1 gate channel between
  them, each row with 4 um metal2 vss and tail buses. The nb1 unit diode
  sits at the left with its source under the lower row's vss bus, and its
  10 kohm filter beside it, its top head on the gate channel. vss leaves
  through eight metal2 to metal4 stacks onto a metal4 plate over the tail.
- The input pair is eight rows of 12 two-finger units about a shared drain,
  with 4.25 um fingers, in B A A B B A A B order so that both devices have
  their centroid at the middle of the block. The inp and inn labels sit at
  the foot of 2 um metal3 gate trunks, and x1n and x1p at the top of their
  3 um drain trunks.
- RL and Rf are one group of two parallel segments each, in the order
  dummy, Rf1, RL1, RL2, Rf2, mirrored, with three contact rows a head. The
  tracks below the group are 1.6 um and those above it 2 um (vdd 4 um).
- The bleeds share one n-well with its own tap ring, in two rows of A B B A
  units with dummies. vdd rises on a 3.5 um metal3 trunk to a 3 um metal4
  strap along the top.
- Tap strips in local interconnect stand beside the snubber, the tail and
  the pair, so that every device is within 15 um of a substrate tap.

Stage 2
-------

.. image:: figures/vg_stage2_layout.png

The two Cc plates sit side by side at the bottom, over substrate, with the
RG segments between them on the axis and vg2 contacted below them. RD is two
resistors of one segment each, mirrored about the axis just outside RG, and
their lower heads meet on a metal2 row that carries the port vrep.

A metal4 ground strap runs across the stage above the plates. The substrate
ring joins it at both ends, and the vss label sits on it. Above it the pair
is two rows of twelve units in A B B A order, with 10 um fingers, each run of
like units on its own diffusion. Each pair half's sources are gathered on a
metal4 plate beside the pair, from which RS and RT hang: RT as two parallel
20 um wide segments per half, whose lower heads reach the ground strap on
metal1. Each half then has its bleed and active-inductor PMOS in one n-well,
the inductor in 2 um fingers with its MIM over the bleed and its gate
resistor and RB just outside the well. A metal3 strap along the top of both
n-wells takes the bleeds through RB and the loads through a trunk over each
load, so that no supply current runs in the tap rings.

Ports
-----

==========  =====  ====================================================
Port        Layer  Place
==========  =====  ====================================================
inp, inn    met3   stage 1, foot of the gate trunks
x1n, x1p    met3   stage 1, top of the drain trunks
x1p, x1n    met4   stage 2, centre of the left and right Cc top plates
nb1ref      met1   stage 1, at the unit diode
pb1         met1   stage 1, the bleeds' gate channel
vg2         met1   stage 2, on the axis at the bottom
vrep        met2   stage 2, on the axis just above vg2
pbl         met2   stage 2, on the axis across the bleed gates
outn, outp  met3   stage 2, top of the left and right output trunks
vdd         met4   stage 1, strap along the top
vdd         met3   stage 2, strap along the top of the n-wells
vss         met4   stage 1, plate over the tail
vss         met4   stage 2, strap across the stage above the plates
==========  =====  ====================================================

Resistor heads
--------------

The kit's res_generic_po model is the body alone, and a poly contact costs
rcp1 = 145.28 ohm with typical resistors, 213.88 ohm with high ones and
61.28 ohm with low ones (the combined models' parameter files, at 30 C). Each
head is therefore drawn with three rows of contacts, and each body is
trimmed so that body and heads give the design value at tt. Heads in the
table are 2 rcp1 / N for N contacts at each end, with the segments of a
resistor in parallel or in series as drawn, and bodies are 48.2, 53.52 and
44.0 ohm a square times L/W, without the kit's width bias. Values are at
30 C and move with the resistors' temperature coefficients.

====  ==========  ==========  ========  ===============  =================  ======
Name  W x L (um)  Segments    Contacts  Heads (ohm)      Body (ohm)         Design
                              a head    tt / high / low  tt / high / low    (ohm)
====  ==========  ==========  ========  ===============  =================  ======
RL    18 x 57.8   2 parallel  78        1.86/2.74/0.79   154.8/171.9/141.3  160
Rf    12 x 79.8   2 parallel  51        2.85/4.19/1.20   320.7/356.1/292.7  330
RT    20 x 20.4   2 parallel  232       0.63/0.92/0.26   49.1/54.5/44.8     50
RS    4 x 32.0    2 series    66        8.80/12.96/3.71  385.7/428.3/352.1  400
RD    3 x 17.1    1           48        6.05/8.91/2.55   273.9/304.2/250.1  285
RB    5 x 15.0    1           70        4.15/6.11/1.75   144.2/160.1/131.6  150
====  ==========  ==========  ========  ===============  =================  ======

Magic's resistance extraction sees more than the contact count gives,
because it lumps a head's merged contact block at its centre and counts the
poly from the body's edge to there. Port to port, with their tracks, RL
reads 9.7 to 10.2 ohm over its body and Rf 11.8 to 12.3 ohm. More contact
rows do not lower that figure, since the block's centre moves away from the
body as rows are added, so RL and Rf are drawn twice as wide as before, and
their bodies count the mean of the two figures (4.2 and 6.3 ohm). The other
bodies count 2 rcp1 / N. The res_high_po resistors (RG, the loads' Rg and
the nb1 filter) are left out, because their model counts its own heads.

Branch currents and straps
--------------------------

The layout script keeps one table of branch currents for each stage, the
largest over the lock corners and crossings from a schematic operating point
(ss, 1.71 V, 85 C with low resistors for stage 1) plus 20%, and stops its
own build where a drawn wire or cut array on that branch falls below the
kit's rating at 90 C (2.8 mA/um for metal1 and metal2, 6.8 mA/um for metal3
and metal4, 0.36 mA a mcon, 0.29 mA a via, 0.48 mA a via2 or via3). The
narrowest piece drawn on each branch:

=============  ========  ==========================================
Branch         mA        Narrowest drawn (rated mA)
=============  ========  ==========================================
s1 tail        13.8      metal2 buses 8 um (22.4), 192 via2 (92.2)
s1 vss         13.9      metal2 8 um (22.4), 400 via3 (192)
s1 vdd         13.8      metal4 strap 3 um (20.4), 56 via3 (26.9)
s1 drain       6.9       metal2 4.07 um (11.4)
s1 RL          4.2       metal2 track 1.6 um (4.48)
s1 bleed       2.7       metal2 3 um (8.4)
s1 Rf          1.3       metal2 track 1.6 um (4.48), signal only
s2 vdd         7.26      metal3 strap 3 um (20.4)
s2 vss         7.26      metal4 strap 3 um (20.4)
s2 pair half   3.63      metal2 bus 1.5 um (4.2), 12 via2 (5.76)
s2 RT half     3.63      metal1 19.8 um (55.6), 288 via2 (138)
s2 bleed       2.88      metal2 6.4 um (17.9), 30 via2 (14.4)
s2 load        1.25      metal2 bus 0.7 um (1.96), 11 via2 (5.28)
=============  ========  ==========================================

Every path in series with RL, Rf, RT, RS, RB or a pair's sources is recorded
in ``.parasitics.json`` at the nominal sheet and cut resistances. The worst
are 1.47 ohm on RL (0.92%), 2.72 ohm on Rf (0.83%), 0.48 ohm on RT (0.96%)
and 1.17 ohm on RB (0.78%). The stage-1 tail's source reaches its vss plate
through 0.12 ohm, which the unit diode's source shares. ``make
noise-breakdown`` writes these, with the heads, into copies of the schematic
stages (``sizing.rst``).

Gate feeds
----------

Gate poly is 48.2 ohm a square in Magic's extraction rules, and neither the
device models nor the capacitance-only extraction include it, so the pairs
keep it small by drawing. Every finger has a poly gate bar at its top and at
its bottom, each bar is contacted to its own metal1 pad, and two metal2
tracks beyond each bar row carry the two gate nets to their metal3 trunks.
With a finger fed from both ends, its distributed gate resistance is
R = Rsheet (W/L) / 12.

=========  =============  =================  ==================
Pair       Finger (um)    Per finger (ohm)   Per device (ohm)
=========  =============  =================  ==================
stage 1    4.25 x 0.25    68                 0.7 (96 fingers)
stage 2    10 x 0.25      161                6.7 (24 fingers)
=========  =============  =================  ==================

The stage-1 figure is 2.7% of a 50 ohm source half, and its trunk adds about
0.7 ohm. Magic's resistance extraction lumps each finger's gate at its
centre and reads 3.8 ohm from the input port to all 96 gates, which is the
largest part of the stage-1 noise figure gap below.

Areas
-----

=========  ===========
Cell       Area (um2)
=========  ===========
vg_stage1  18,621
vg_stage2  10,777
=========  ===========

Together the stages take 29,398 um2, against 14,089 um2 before the redraw.
Most of the growth is the stage-1 resistor group at twice its width and the
eight-row pair.

Resistance-extracted figures
----------------------------

``make extracted-rc`` writes a configuration under ``build/`` with
``parasitics = "rc"`` on both stages and reruns ac, noise, power, dc and hd3
at the lock corners and crossings beside the capacitance-only sign-off
extraction. At every lock corner it holds the two within 0.3 dB of NF and
gain, 2 dB of S11, 2% of power and 5 mV of output CM.

The table gives the layout of commit ff3c93d with the present ``vg_bias``,
from the steps of ``make extracted-rc`` run one by one on 2026-12-26 (ac,
noise, power and dc, with resistance and with capacitance only). HD3 with
resistance was not run, because one transient with resistance takes over
30 minutes.

===========  ==============  ==============  ==============  ============  ==============
Corner       NF (dB)         Gain (dB)       S11 (dB)        Power (mW)    CM error (mV)
             R / C           R / C           R / C           R / C         R / C
===========  ==============  ==============  ==============  ============  ==============
tt           5.93 / 5.45     16.18 / 16.27   -22.6 / -26.0   29.7 / 31.1   4.1 / 2.3
ss_hot       6.55 / 6.07     16.32 / 16.52   -15.5 / -16.9   27.2 / 28.6   5.8 / 3.8
ss_cold      4.92 / 4.47     17.33 / 17.55   -19.1 / -21.3   21.5 / 22.5   8.2 / 6.4
ff_cold      5.25 / 4.77     16.01 / 16.05   -28.3 / -24.6   30.0 / 31.6   2.9 / 1.6
===========  ==============  ==============  ==============  ============  ==============

At the crossings, with resistance: the noise figure is 5.36 dB at
ss_cold_rlow, 6.99 dB at ss_hot_rlow, 6.93 dB at ff_hot_rlow, 6.52 dB at
ff_hot_low, 4.85 dB at ff_cold_rhigh and 4.81 dB at ss_cold_vhigh, the gain
15.37 to 17.23 dB, and S11 -16.7 dB at worst (ff_hot_low).

Gain and output CM agree within their tolerances at every lock corner, and
the output CM error is under 10 mV everywhere. The noise figure reads 0.45
to 0.48 dB higher with resistance, the power 4.3 to 5.2% lower and S11 up
to 3.7 dB apart, so the agreement of the make target is not reached, and
``signoff/pending`` lists it. Two parts of the extraction account for most
of it. Magic lumps each gate finger's node at its centre, so the stage-1
gate network reads 3.8 ohm from the port to all 96 gates against about
1.4 ohm distributed, which adds noise in series with the input and moves
the input resistance. It also lumps each resistor head at the centre of its
contact block, which puts several ohms more on RT, RL and Rf than the
contact count gives and lowers the stage currents. With resistance the noise
figure at ss_hot is 6.55 dB, over the specification's 6.5 dB, and
``signoff/pending`` lists that too.
