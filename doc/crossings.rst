Crossings
=========

The corners of the specification pair slow transistors with high resistors
and fast transistors with low ones. ``make crossings`` runs the shortest
benches once more at the crossings of those ranges, outside CI. The
corners are in ``crossings/frontamp_crossings.toml``, whose row
``noise_figure_crossings`` holds the noise figure to 6.5 dB at each of them,
and ``make crossings-noise`` runs that row in CI.

==============  =======  =====  ======  ==========
Crossing        Process  VDD    Temp    R and C
==============  =======  =====  ======  ==========
ss_cold_rlow    ss       1.71   -40 C   low
ss_hot_rlow     ss       1.71   85 C    low
ff_hot_rlow     ff       1.71   85 C    low
ff_hot_low      ff       1.71   85 C    high
ff_cold_rhigh   ff       1.89   -40 C   high
ss_cold_vhigh   ss       1.89   -40 C   high
==============  =======  =====  ======  ==========

Results of ``make crossings`` on 2026-12-25, with both gain stages from
their extracted layouts (capacitance only) and ``vg_bias`` and
``vg_testmode`` from their schematics. The noise figure has the source at
290 K. Every row of the specification and every project row that these
benches print is met at every crossing.

==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========
Crossing        Gain (dB)  Flat dB   S11 (dB)  NF dB  HD3 (dBc)  IIP3 from   Testmode  Output CM   Load
                                                                 HD3 (dBm)   error dB  error (mV)  Vov (V)
==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========
ss_cold_rlow    16.54      1.33      -30.3     4.83   -56.1      -2.7        0.11      6.6         0.208
ss_hot_rlow     15.53      1.36      -25.3     6.43   -54.8      -2.4        0.18      4.2         0.476
ff_hot_rlow     15.47      1.12      -29.4     6.42   -53.7      -2.9        0.38      2.0         0.681
ff_hot_low      16.32      1.37      -18.3     6.09   -53.2      -4.0        0.00      1.3         0.681
ff_cold_rhigh   16.78      0.96      -25.3     4.46   -52.6      -4.7        0.04      1.0         0.520
ss_cold_vhigh   17.39      1.35      -23.4     4.37   -55.3      -4.0        0.24      3.1         0.335
==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========

The lowest gain, 15.47 dB, and the highest noise figures are at 1.71 V and
85 C with low resistors, where RL and with it the first stage's gain are
lowest. The noise bench alone was also run at every crossing of tt, ss and
ff with 1.71 and 1.89 V, -40 and 85 C and the low, nominal and high
resistor and capacitor corners (36 in all, ``signoff sim`` on 2026-12-25).
The worst noise figure there is the 6.43 dB of ss_hot_rlow, and every hot
corner with low resistors reads 6.27 to 6.43 dB.

With resistance extracted as well (``make extracted-rc``, ``layout.rst``),
the noise figure misses 6.5 dB at ss_hot_rlow (6.99 dB), ff_hot_rlow
(6.93 dB) and ff_hot_low (6.52 dB), and ``signoff/pending`` lists them.

``make split`` gives each stage's own HD3 at tt, ss_hot, ss_cold and
ff_hot_low, and ``sizing.rst`` holds its results.
