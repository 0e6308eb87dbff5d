Crossings
=========

The corners of the specification pair slow transistors with high resistors
and fast transistors with low ones. ``make crossings`` runs the shortest
benches once more at the crossings of those ranges, outside CI, on the
schematic. The corners are in ``crossings/frontamp_crossings.toml``.

==============  =======  =====  ======  ==========
Crossing        Process  VDD    Temp    R and C
==============  =======  =====  ======  ==========
ss_cold_rlow    ss       1.71   -40 C   low
ss_hot_rlow     ss       1.71   85 C    low
ff_hot_low      ff       1.71   85 C    high
ff_cold_rhigh   ff       1.89   -40 C   high
==============  =======  =====  ======  ==========

Results of ``make crossings`` on 2026-12-24, on the re-balanced design,
with both gain stages from their extracted layouts and ``vg_bias`` and
``vg_testmode`` from their schematics. Every figure meets its row, and
nothing stopped working.

==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========
Crossing        Gain (dB)  Flat dB   S11 (dB)  NF dB  HD3 (dBc)  IIP3 from   Testmode  Output CM   Load
                                                                 HD3 (dBm)   error dB  error (mV)  Vov (V)
==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========
ss_cold_rlow    16.82      1.07      -26.2     5.57   -56.2      -3.0        0.03      4.0         0.252
ss_hot_rlow     14.95      1.05      -24.3     6.11   -53.4      -2.5        0.15      1.6         0.514
ff_hot_low      15.19      0.83      -17.5     5.88   -51.1      -3.9        0.12      0.3         0.739
ff_cold_rhigh   17.54      0.43      -29.7     4.93   -55.2      -4.2        0.18      0.8         0.576
==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========

The lowest gain, 14.95 dB, is at ss and 85 C with low resistors, where the
first stage's gm R is lowest. With the lock corners the gain spans 14.95 to
17.54 dB, a spread of 2.6 dB. The noise figure there, 6.11 dB, meets the
specification's 6.5 dB but not the 5.9 dB that the re-balance aimed at,
which is listed in ``signoff/pending``.

``make split`` gives each stage's own HD3 at tt, ss_hot, ss_cold and
ff_hot_low, and ``sizing.rst`` holds its results.
