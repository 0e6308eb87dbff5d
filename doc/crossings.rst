Crossings
=========

The corners of the specification pair slow transistors with high resistors
and fast transistors with low ones. ``make crossings`` runs the shortest
benches once more at the crossings of those ranges, outside CI. The
corners are in ``crossings/frontamp_crossings.toml``.

==============  =======  =====  ======  ==========
Crossing        Process  VDD    Temp    R and C
==============  =======  =====  ======  ==========
ss_cold_rlow    ss       1.71   -40 C   low
ss_hot_rlow     ss       1.71   85 C    low
ff_hot_low      ff       1.71   85 C    high
ff_cold_rhigh   ff       1.89   -40 C   high
ss_cold_vhigh   ss       1.89   -40 C   high
==============  =======  =====  ======  ==========

Results of ``make crossings`` on 2026-12-24 (ss_cold_vhigh run on its own
with the same benches, because it joined the list afterwards), after the
stage-1 tail got its own reference branch and the reference's sink was
widened, with both gain
stages from their extracted layouts and ``vg_bias`` and ``vg_testmode`` from
their schematics. The noise figure has the source at 290 K. Nothing stopped
working, and every figure meets its row except the noise figure at
ss_hot_rlow.

==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========
Crossing        Gain (dB)  Flat dB   S11 (dB)  NF dB  HD3 (dBc)  IIP3 from   Testmode  Output CM   Load
                                                                 HD3 (dBm)   error dB  error (mV)  Vov (V)
==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========
ss_cold_rlow    16.74      1.07      -29.1     4.96   -57.6      -2.2        0.30      4.5         0.252
ss_hot_rlow     15.25      1.04      -26.0     6.70   -53.5      -2.7        0.14      2.1         0.515
ff_hot_low      15.96      0.81      -20.0     6.28   -51.9      -4.2        0.06      0.1         0.739
ff_cold_rhigh   16.85      0.44      -35.7     4.49   -53.0      -4.6        0.19      0.4         0.575
ss_cold_vhigh   17.85      0.91      -30.5     4.40   -56.6      -3.8        0.13      1.7         0.378
==============  =========  ========  ========  =====  =========  ==========  ========  ==========  ========

The lowest gain, 15.25 dB, is at ss and 85 C with low resistors, where the
first stage's gm R is lowest. With the lock corners the gain spans 15.25 to
18.05 dB, a spread of 2.8 dB. The noise figure there, 6.70 dB, misses the
specification's 6.5 dB, which every lock corner meets, and
``signoff/pending`` lists it with the attempts in ``failures.rst``.
ss_cold_vhigh was added after a review found that the reference had
followed VDD, which gave 18.72 dB of gain there before the fix.

After the stages were redrawn with their resistance counted, the crossings
were run again as part of ``make extracted-rc`` on 2026-12-24 (ac and noise
on the signed-off capacitance-only extraction, and with resistance). The
test-mode and distortion benches were not rerun at the crossings.

==============  =========  ========  ========  ===========  ===========
Crossing        Gain (dB)  Flat dB   S11 (dB)  NF dB (C)    NF dB (R)
==============  =========  ========  ========  ===========  ===========
ss_cold_rlow    16.41      1.33      -32.1     4.87         5.40
ss_hot_rlow     15.25      1.37      -23.3     6.54         7.09
ff_hot_low      16.27      1.37      -18.1     6.11         6.54
ff_cold_rhigh   17.07      0.95      -28.0     4.37         4.76
ss_cold_vhigh   17.65      1.34      -25.3     4.29         4.73
==============  =========  ========  ========  ===========  ===========

With the lock corners the gain now spans 15.25 to 17.76 dB, a spread of
2.5 dB. The noise figure at ss_hot_rlow still misses 6.5 dB, by 0.04 dB on
the signed-off extraction and by 0.59 dB with resistance, and ff_hot_low
misses it with resistance.

``make split`` gives each stage's own HD3 at tt, ss_hot, ss_cold and
ff_hot_low, and ``sizing.rst`` holds its results.
