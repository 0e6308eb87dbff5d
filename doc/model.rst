Behavioural model
=================

The model is one half circuit of the two gain stages for gain and noise, and
one cubic for each stage for distortion. Every term is fitted at the corner
being run, from simulations of each stage alone with its real neighbours, so
the model follows the extracted stages wherever they go. The command bench
``model`` (``python3 -m model.bench``) runs the simulations, fits the model,
and then simulates the whole amplifier's AC gain at 100 MHz through
``vg_frontamp`` to hold the model against it. Gain is the pin gain
V(outp, outn)/V(inp, inn) with the 100 ohm source connected, as in every
testbench.

The equations are in ``model/frontamp.py``, the fits in ``model/fit.py`` and
the simulations in ``model/bench.py``.

Equations
---------

All quantities belong to one half of the differential circuit, so RS and RD,
which sit across the halves, count at half their value.

Stage 1 is a two-port from the input pin to x1::

    Y11 = 1/Rf + s (Cin + Cf)
    Y12 = -(1/Rf + s Cf)
    Y21 = gm1 - 1/Rf - s Cf
    Y22 = 1/Rf + 1/RL + gds1 + gds_bleed + s (Cx1 + Cf)

With a load YL on x1, its gain is -Y21/(Y22 + YL) and its input impedance is
1/(Y11 - Y12 Y21/(Y22 + YL)). The x1 pole is x1's resistance with the 50 ohm
half source in place against Cx1 + Cf and the load's capacitance.

The coupling high-pass takes x1 to stage 2's gate through Cc into RG, with the
gate capacitance Cg2 (the Miller part included) behind it and the plates' own
capacitance Cp on x1::

    v(g2)/v(x1) = H = s Cc RG / (1 + s RG (Cc + Cg2))
    Yin2 = s Cp + s Cc (1 - H)

Stage 2 is a transconductance into its own output admittance and the real
load (1 kohm differential, 150 fF a side)::

    Rdeg = RT || RS/2
    Gm2  = gm2 / (1 + (gm2 + gmb2) Rdeg)
    Zail = (1 + s Rg Cgg) / (gm_p + s Cgg)
    Yout = 1/Zail + 2/RD + g_bleed + s Cout + 1/(500 ohm) + s 150 fF
    v(out)/v(g2) = -Gm2 / Yout

The body term gmb2 is kept apart because the pair's sources sit 0.13 V above
its bulk. g_bleed holds the bleed's and the pair's output conductance. The
model solves all of this as one nodal network on the nodes in, x1, g2 and
out, so stage 1 sees the coupling network as its load.

Noise is taken at 400 MHz from these current sources, each solved to the
output and compared with the source's own:

==============  ====================================  ======
Source          Density (A2/Hz)                       Node
==============  ====================================  ======
100 ohm source  4kT / 50 ohm                          in
Rf              4kT / Rf                              in, x1
Gate stopper    4kT Rst gm1^2                         x1
Pair 1          4kT gamma gm1                         x1
RL              4kT / RL                              x1
Bleed 1         4kT gamma gm_bleed                    x1
RG              4kT / RG                              g2
Pair 2          4kT gamma gm2 / (1 + F)^2             out
RS and RT       4kT / Rdeg (F / (1 + F))^2            out
Load            4kT gamma gm_p                        out
Rg              4kT Rg / abs(Zail)^2                  out
RD              4kT 2 / RD                            out
Bleed 2         4kT G (gamma (1 - G RB) + G RB)       out
==============  ====================================  ======

Here F = (gm2 + gmb2) Rdeg, and G = gm_bleed / (1 + gm_bleed RB) is bleed 2's
transconductance behind RB.

The devices are at the corner's temperature and the source at 290 K, as the
standard noise figure defines it and as the noise testbench's figure is
referred. Induced gate noise is left out.

For distortion each stage is y = a1 x + a2 x^2 + a3 x^3 about its operating
point, in differential volts. The fitted curvature is kept and a1 is set to
the stage's gain magnitude at 100 MHz from the half circuit. Two stages
cascade to::

    c1 = a1 b1
    c2 = a2 b1 + b2 a1^2
    c3 = a3 b1 + 2 a1 a2 b2 + b3 a1^3

The input IIP3 is the tone of peak amplitude A with A^2 = 4/3 abs(c1/c3),
taken as power into 100 ohm. The input P1dB is the tone at which
c1 A + 3/4 c3 A^3 falls 1 dB below c1 A, which is 9.6 dB under IIP3. The
spurious-free range over 1 GHz is SFDR = 2/3 (IIP3 - (-174 + 90 + NF)) dB,
with the model's own noise figure.

Where the terms come from
-------------------------

Once drawn, the stages are flat and renumbered, so no term is read by a
device probe into them. Small-signal terms come from port-level AC with
every neighbour in place and from the voltages of labelled nets. Both stages
take their bias from ``vg_bias``. Stage 1 is driven by the 100 ohm source
through the 1 nF board blocks and loaded by stage 2 and the real load.
Stage 2 is driven at stage 1's output level through stage 1's output
resistance at 100 MHz, and loaded by the real load. A port's current is sensed by a 0 V
source at the stage's pin, and each AC run injects 1 A into one port, so five
runs give the five-port admittance Y = I V^-1 whatever the neighbours are.
The differential and common-mode half circuits follow from the single-ended
matrix.

==========================  ====================================================================
Term                        Source
==========================  ====================================================================
gm1, Rf, Cin, Cf, Cx1       stage 1's differential Y-parameters (ports inp, inn, x1p, x1n, pb1),
                            fitted as G + jwC from 10 MHz to 1 GHz. gm1 is Re(Y21 - Y12),
                            Rf is -1/Re(Y12)
1/RL + gds1 + gds_bleed     Re(Y22 + Y12) of the same runs
gm of bleed 1               common-mode current into x1 per volt on pb1, same runs
RL, RS, RT, RD, RB, Rg      the kit's resistors at the corner, placed with the cells' own
                            geometry in a deck of their own and read at 1 MHz
gds_bleed                   a copy of the bleed at the stage's node voltages. gds1 is what
                            remains of the x1 conductance
Cc, RG, Cg2, Cp             stage 2 driven in antiphase at x1, v(g2)/v(x1) and its input
                            admittance from 100 kHz to 100 MHz
Gm2                         -v(out) (Y22 + YL) / v(g2) in the same run, 10 MHz to 1 GHz
gm2, gmb2                   gm2 from a copy of the pair at its node voltages, gmb2 so that
                            Gm2 is met
gm_p, Cgg, g_bleed, Cout    stage 2's output admittance Y22 from 10 MHz to 2 GHz, with
                            v(gate)/v(out) = 1/(1 + s Rg Cgg) from the loads' gate nets and Rg
                            from the resistor deck, because Y22 alone cannot tell g_bleed
                            from gm_p
gm of bleed 2               common-mode output current per volt on pbl, behind RB
gamma of each device        a copy at the stage's node voltages, drain noise at 400 MHz over
                            4kT gm
Stage 1 cubic               2 us differential current ramps into the input pins, up and back
                            down, polynomial of degree 7 within +-0.1 V of the operating point
Stage 2 cubic               10 MHz tones at 0.05, 0.1, 0.2 and 0.4 V peak, harmonics 1 to 5
                            fitted with a4 and a5 in the fit so that a3 is not biased by them
==========================  ====================================================================

Two choices in these fits are not obvious.

- Stage 1's transfer comes from slow ramps, not a ``dc`` sweep. Under the
  kit's compatibility mode every point of a sweep of this circuit restarts
  with gmin stepping, at 0.3 s a point. x1's own balance ties it to the input
  voltage whatever drives the input, so the ramps give the DC transfer. At tt
  their a1 and a3 are within 0.05% of a 301-point ``dc`` sweep's, which took
  100 s against 5 s. Ramping up and back down cancels the lag, which
  otherwise shows as an a2 of 0.02 per volt.
- Stage 2 is AC-coupled at its gates and both RG return to the one vg2 node,
  so a DC sweep of its inputs moves only the common mode. Its cubic comes
  from tones at 10 MHz, well above the 0.6 to 1 MHz coupling corner. Each tone
  starts at the phase where the coupling capacitors' steady charge equals
  their resting charge, so the 0.2 us RG Cc settling is not excited and two
  periods settle the record.

Runs
----

The bench writes its decks into the run folder and runs each with ngspice
on one thread. Any ngspice error line, a missing or garbled output, a NaN,
a singular system of runs or a fitted term of the wrong sign stops it with
a message and a non-zero exit.

==================  =============================================================
Deck                Contents
==================  =============================================================
model_stage1        operating point, differential ramp, five admittance runs
model_stage2        operating point, five admittance runs with the gate nets read
model_parts         the resistors, and copies of the five signal-path devices with
                    their AC and noise runs, written by the bench from the cells
model_tone          the four 10 MHz tones into stage 2
model_amp           the whole amplifier with ``benches/fixture.inc``, AC gain
==================  =============================================================

``model_stage1``, ``model_stage2``, ``model_tone`` and ``model_amp`` are
templates in ``benches/``. One run takes 27 to 34 CPU seconds at one corner,
of which the tones take 17.

It prints ``gain_db`` (the model's), ``gain_transistor_db``, ``gain_err_db``,
``stage1_gain_db``, ``stage2_gain_db``, ``nf_db``, ``iip3_dbm``, ``p1db_dbm``
and ``sfdr_db``, then the fitted terms and the noise shares. It also writes
two tables into the run folder for the datasheet:

=========================  ===========================================================
File                       Columns
=========================  ===========================================================
``model_ail.txt``          ``frequency gain_db gain_rg0_db``, the model's pin gain from
                           1 MHz to 10 GHz with the loads' Rg in place and shorted
``model_compression.txt``  ``pin_dbm vout_ppd hd3_dbc``, the output swing in volts
                           peak-to-peak differential and HD3 of a 100 MHz tone, from
                           -40 dBm to 3 dB past P1dB
=========================  ===========================================================

Results
-------

The figures below come from the ``model``, ``noise`` and ``hd3`` benches of
the whole sign-off run (``make signoff``, 2026-12-24) at the four lock
corners, with the extracted stages. Both noise figures have the source at
290 K.

=========  =======  ========  ========  =====  =========  =========  ========
Corner     Gain dB  Error dB  NF dB     IIP3   P1dB dBm   SFDR dB    x1 pole
                                        dBm                          GHz
=========  =======  ========  ========  =====  =========  =========  ========
tt         16.20    0.0011    5.72      -3.82  -13.46     49.6       3.29
ss_hot     16.46    0.0006    6.34      -5.87  -15.51     47.9       2.52
ss_cold    18.05    0.0016    4.57      -4.61  -14.24     49.9       2.91
ff_cold    15.85    0.0012    5.00      -4.14  -13.77     49.9       4.26
=========  =======  ========  ========  =====  =========  =========  ========

=========  ==============  ====================  ==================  ===================
Corner     NF, model (dB)  NF, noise bench (dB)  IIP3, model (dBm)   IIP3 from HD3 (dBm)
=========  ==============  ====================  ==================  ===================
tt         5.72            5.63                  -3.82               -2.90
ss_hot     6.34            6.26                  -5.87               -4.03
ss_cold    4.57            4.50                  -4.61               -4.11
ff_cold    5.00            4.90                  -4.14               -3.36
=========  ==============  ====================  ==================  ===================

The model meets ``model_agreement`` by a wide margin at every corner,
because its terms are fitted to the same extracted stages. It leaves out the
test-mode block and the wire loads of ``vg_core``, and the error of 0.002 dB
at most bounds their effect together with that of the fits. Its noise
figure reads 0.07 to 0.10 dB above the noise bench. The ``iip3`` stretch
row is missed at ss_hot (-5.87 dBm) and met at the other corners, and the
``sfdr`` stretch row is missed at every corner (47.9 to 49.9 dB).

The model's IIP3 is 0.5 to 1.8 dB below the estimate from the transistor
HD3 at 300 mVppd. We have not traced the gap. The memoryless cubics and
stage 2's fit at 10 MHz are the first suspects. The gap is widest at
ss_hot.

The stage-1 gate stoppers were removed when the stages were redrawn with
their resistance counted, so the model's stopper term is zero since then,
and the shares below predate the redraw. Noise at tt was shared as
follows: source 26.8%, pair 1 30.8%, Rf 8.4%,
pair 2 8.1%, RS and RT 5.4%, bleed 2 4.7%, Rg 3.4%, bleed 1 3.2%, load
2.9%, gate stopper 2.5%, RD 2.3% and RL 1.4%. The copies give both NMOS
pairs a channel noise factor of 2.2 to 2.3 at every corner.

Planted fault
-------------

``tests/faults/vg2_source_width.patch`` types the VG2 generator's source in
``vg_bias`` as W=6.75 for W=67.5. vg2 falls by about 0.3 V, the stage-2 pair
runs at about a seventh of its current and the model's gain falls to
10.3 to 11.0 dB over the four corners (faults check of the whole sign-off
run).
The project row ``model_gain`` holds the model's gain to the specification's
12 dB, and the fault entry names it. The model still fits at every corner
under the fault, so the row fails on a figure and not on a crash.

Limits
------

- Each stage is a memoryless cubic. Stage 1's comes from a quasi-static ramp
  and stage 2's from 10 MHz, and both are scaled to the stage gains at
  100 MHz.
- P1dB and the compression table use the cascaded third-order term only. The
  table stops 3 dB past P1dB, below the point where the cubic turns over.
- Stage 2's reverse transmission is left out of the half circuit. Its input
  admittance is taken under the real load, so the Miller part is kept.
- The resistor deck and the device copies take the schematic's geometry,
  which LVS holds to the drawn stages.
