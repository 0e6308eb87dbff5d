Sizing
======

The signal-path transistors are sized from our own gm/ID tables, which
``make gmid`` builds from ngspice DC sweeps of ``nfet_01v8`` and
``pfet_01v8`` at tt and 27 C (``python3 -m vitrogain.gmid``). The NMOS
sweeps hold VDS at 0.5 V and the PMOS sweeps hold VSD at 0.9 V, near the
planned operating points. The tables land in ``build/gmid`` with the peak of
fT times gm/ID for each length in ``build/gmid/peaks.csv``.

.. image:: figures/ft_gmid.png

The plot is drawn by ``make gmid`` from the same sweeps.

Peaks of fT times gm/ID
-----------------------

=======  =========  ======  =======  ===========  ======
Device   L (um)     gm/ID   fT GHz   ID/W uA/um   gm/gds
=======  =========  ======  =======  ===========  ======
nfet     0.15       9.9     54.9     26.9         15
nfet     0.25       10.6    18.9     15.1         35
nfet     0.5        9.6     5.3      9.4          63
nfet     1          9.6     1.3      4.8          101
pfet     0.15       6.5     15.7     14.5         8.5
pfet     0.25       7.2     7.0      8.9          33
pfet     0.5        7.7     1.9      4.2          90
pfet     1          7.7     0.5      2.2          272
=======  =========  ======  =======  ===========  ======

Signal-path devices
-------------------

The operating points below are from ``signoff sim`` at tt on the schematic
of the re-balanced stages, on 2026-12-24, with the widths of the redrawn
stages.

=====================  ======  ========  ==============  ========================================
Device                 L (um)  W (um)    gm/ID at tt     Reason
=====================  ======  ========  ==============  ========================================
Stage-1 pair           0.25    408       12.2 (5.0 mA)   fT gm/ID within 2% of its peak (10.6)
Stage-2 pair           0.25    240       12 (2.6 mA)     past the peak, for more gm in front of the same degeneration
Active-inductor PMOS   0.15    16        VSG set         2 um fingers, for the threshold at ss and -40 C
=====================  ======  ========  ==============  ========================================

The first-stage gain follows gm1 R_eff, where R_eff is RL in parallel with
the output resistances of the pair and the bleed. At tt gm1 is 67 mS, the
pair's gds 0.95 mS and the bleed's 0.25 mS, so with RL = 155 ohm R_eff is
about 130 ohm and gm1 R_eff is about 8. Rf then follows from the match,
Rf + R_eff = 50 (1 + gm1 R_eff), which gives 314 ohm. The redrawn stage
raised RL to 160 ohm and Rf to 330 ohm, which took 0.12 to 0.15 dB off the
noise figure and kept S11 under -15 dB at every lock corner. The pair sits
at gm/ID 12.2, where fT gm/ID is 98.5% of its peak
(``build/gmid/nfet_l0.25.csv``). A 510 um pair at gm/ID 13.5 took the noise
figure at tt 0.4 dB lower, but at 93% of the peak.

The active-inductor PMOS runs below its fT gm/ID peak on purpose. Its VSG is
2/3 of the supply, because the output sits at VDD/3, so its gm/ID follows the
threshold. L = 0.15 um has the lowest PMOS threshold in the kit, and among
its finger widths the narrower ones sit lower (at ss, -40 C and the load's
VSG, 0.894 V for 4 um fingers, 0.879 V for 2 um and 0.849 V for 1 um). The
load is drawn in 2 um fingers, which keeps 0.21 V of overdrive at the peak
of the 300 mVppd tone at ss and -40 C, and the replica load follows. The
width sets the load's share of the 2.6 mA branch, so that at ff and 85 C
the bleed keeps conducting.

Tails, mirrors, bleeds and switches use L = 0.5 um or longer for headroom
and matching, except the stage-2 bleed at L = 0.25 um, whose lower threshold
lets it carry most of the branch at ss and -40 C.

Distortion by stage
-------------------

``make split`` runs ``benches/split.sp`` at tt, ss_hot, ss_cold and the ff,
85 C, 1.71 V crossing. It drives the whole amplifier to 300 mVppd at the
output with a 100 MHz tone, takes the third-order term at the input, at x1
and at the output, and gives each stage its own share as the difference of
the terms on either side of it (``vitrogain.spectrum``). The stage-2 pair's
VDS is read at rest and at the signal peak against its VDsat.

The first cut, on the schematic (``signoff sim`` on 2026-12-24, the commit
before the re-balance):

============  ======  ======  ======  =========  =========  =========  ==========  ========
Place         Gain    Stage   Stage   HD3 out    Stage 1    Stage 2    IIP3 from   VDS peak
              (dB)    1 (dB)  2 (dB)  (dBc)      own (dBc)  own (dBc)  HD3 (dBm)   / VDsat
============  ======  ======  ======  =========  =========  =========  ==========  ========
tt            17.40   15.88   1.52    -56.9      -64.2      -59.2      -3.3        0.30/0.12
ss_hot        17.51   16.28   1.23    -49.0      -65.4      -49.8      -7.4        0.23/0.16
ss_cold       21.00   17.66   3.35    -52.7      -70.5      -52.5      -8.9        0.27/0.11
ff_hot_low    16.12   16.38   -0.26   -49.4      -61.1      -50.9      -5.7        0.23/0.14
============  ======  ======  ======  =========  =========  =========  ==========  ========

Stage 2 set the HD3 at every place. At the hot places the cause was
headroom. RT dropped 0.24 V, so the pair kept only 0.08 V above VDsat at the
signal peak. At ss and cold the cause was the gain, 21 dB, with the same
output swing referred to a smaller input.

The re-balanced design, with both stages from their extracted layouts
(``make split`` on 2026-12-24):

============  ======  ======  ======  =========  =========  =========  ==========  ========
Place         Gain    Stage   Stage   HD3 out    Stage 1    Stage 2    IIP3 from   VDS peak
              (dB)    1 (dB)  2 (dB)  (dBc)      own (dBc)  own (dBc)  HD3 (dBm)   / VDsat
============  ======  ======  ======  =========  =========  =========  ==========  ========
tt            16.15   14.58   1.57    -55.1      -61.9      -57.8      -2.9        0.37/0.14
ss_hot        15.67   14.45   1.21    -52.7      -61.2      -55.0      -3.6        0.33/0.17
ss_cold       17.49   15.04   2.45    -54.1      -60.3      -56.7      -4.8        0.37/0.10
ff_hot_low    15.11   14.50   0.61    -51.1      -58.9      -53.7      -3.9        0.33/0.16
============  ======  ======  ======  =========  =========  =========  ==========  ========

The changes, each tried in turn with ``signoff sim`` at the four lock
corners and the four crossings (the attempts are in ``failures.rst``):

- RT went from 80 to 50 ohm and RS from 190 to 400 ohm, which keeps about
  40 ohm of degeneration a side and gives the pair 0.08 V more VDS. The
  stage-2 HD3 at ss_hot fell from -49.8 to -59.6 dBc.
- The stage-2 pair went to L = 0.25 um, because at L = 0.15 um its output
  conductance (1.5 to 2.8 mS) was a third of the output load and moved with
  the corner.
- RD went from 1.2 kohm to 600 ohm, so resistors carry more of the load, and
  the loads went from 20 to 16 um. RD's midpoint returns to vrep, which
  keeps the output common mode within 15 mV over mismatch.
- The stage currents follow a gain-tracking reference (``vg_bias``), a
  degenerated copy of the ibias diode whose current rises about 20% from -40
  to 85 C and falls with the poly corner. With a fixed current the
  first-stage gain spread 3.8 dB over the places, and it now spreads 1.6 dB.
- Stage 1 was cut to about 14.5 dB, with RL 155 ohm and Rf 314 ohm.
- The stage-1 tail has a reference branch of its own, with a shunt
  resistor across its NMOS diode that takes a share falling with
  temperature, and a source (XMw1, 640/1 at gm/ID 17) whose VSG moves
  little with its current, so that the branch follows the resistor corner
  closely. At ss the tail current rises 45% from -40 to 85 C, where pb1
  rises 20%, and at 85 C it rises 23% from high to low resistors, where RL
  falls 24% (the bias_tilt bench of ``make bias-tilt``, ``vg_bias`` alone,
  also run at ss_hot_rlow on 2026-12-25). The noise figure
  against a 290 K source then holds at 85 C with low resistors, where the
  first stage's gain is lowest, and IIP3 at -40 C. Stage 2 and the bleeds
  stay on pb1, because cutting stage 2's current at -40 C raised its HD3
  (``failures.rst``, Noise figure against a 290 K source).

The gain and IIP3 at every lock corner and crossing, on the extracted
stages, are in ``crossings.rst`` and the README.

Noise by stage
--------------

The noise bench prints each group's share of the output noise at 400 MHz.
On the schematic at tt:

===============  ===========  ============
Group            First cut    Re-balanced
===============  ===========  ============
source           29.1%        29.1%
Rf               8.1%         8.9%
stage-1 pair     33.9%        29.4%
RL               1.2%         1.6%
stage-1 bleed    6.0%         2.0%
Rg               2.8%         2.8%
rest of stage 2  19.0%        26.2%
===============  ===========  ============

The re-balanced column is from the schematic without the stages' wire-load
estimates, with the 510 um pair, before the pair went back to the fT gm/ID
peak and the gate stoppers were added. The lower first-stage
gain lets more of stage 2 through. Inside stage 2 the pair, RT and the bleed
source resistors RB take about equal parts. The final figures are in the
README (lock corners) and ``crossings.rst``.

Tail reference and snubber
--------------------------

The stage-1 tail copies the nb1 unit diode at 200 to 1. The diode and its
10 kohm filter are drawn in stage 1, with the diode's source on the tail's
own source bus, so that the drop in the ground strap is common to both. The
bias block hands over the unit current on ``nb1ref``.

The pair follows its inputs into the tail's capacitance in common mode, and
without damping that shows a negative input resistance near 14 GHz. A gate
stopper small enough for the noise figure would be mostly contact heads, so
the tail node is damped instead by a triode NMOS of about 10 ohm (60/0.15,
gate on vdd) in series with an NMOS gate capacitor of about 3 pF (200/2).
Trials on the netlist gave a least mu of 1.010 with an ideal 10 ohm and
5 pF, 1.000 with a 30 um triode and 1.010 with the drawn sizes.

Noise with heads and straps
---------------------------

``make noise-breakdown`` writes the heads and the drawn series resistances
that ``make layout`` records into copies of the schematic stages and prints
each device's share of the output noise at 400 MHz. On the redrawn stages
(run of 2026-12-24), grouped:

==================  ======  ======
Group               tt      ss_hot
==================  ======  ======
source              28.0%   27.8%
stage-1 pair        32.1%   35.6%
Rf                  8.6%    7.5%
stage-1 bleeds      3.8%    4.3%
RL                  1.6%    1.6%
stage-1 straps      1.5%    1.4%
stage-2 pair        7.8%    7.0%
RT                  4.4%    4.1%
RB                  2.6%    2.4%
loads and their Rg  4.7%    3.8%
RD                  2.3%    2.0%
RS                  1.1%    1.0%
stage-2 bleeds      0.6%    0.6%
heads and straps    0.9%    0.7%
==================  ======  ======

The noise figure of these copies is 5.64 dB at tt and 6.24 dB at ss_hot.
The heads add under 0.3% because each is a small share of its resistor,
while the stage-1 straps are mostly the pair's source wiring (0.81 ohm) and
gate trunk (0.46 ohm). The same run gives the current that the straps cost:
stage 1 draws 9.89 mA with them against 10.02 mA without (0.13 mA), and
stage 2 5.00 mA against 5.04 mA, at tt.
