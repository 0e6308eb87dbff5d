Mismatch
========

``make mismatch`` runs the ac, dc and testmode benches over 100 fixed-seed
mismatch samples at tt, outside CI, with both gain stages from their
extracted layouts and ``vg_bias`` and ``vg_testmode`` from their schematics.
Each finger of a drawn device draws its own mismatch. CI runs the first ten
of the same samples.

Results of ``make mismatch`` on 2026-12-24 (37 minutes on eight cores), run
before the stage-1 tail got its own reference branch and before the tone
bias divider went to 4 kohm. Every sample met its row. The 100 samples have
not been run again since those changes. The ten samples of the whole
sign-off run after them give a worst gain of 16.07 dB, S11 of -27.97 dB,
test-mode error of 0.21 dB and output common-mode error of 6.75 mV.

==================  ====================  =========  ========  =========  ==============
Row                 Limit                 Mean       Sigma     Worst      Sample
==================  ====================  =========  ========  =========  ==============
gain_mismatch       at least 12 dB        16.19 dB   0.15 dB   15.88 dB   17
s11_mismatch        at most -10 dB        -29.8 dB   1.6 dB    -26.5 dB   12
testmode_mismatch   at most 1 dB          0.14 dB    0.07 dB   0.33 dB    10
output_cm_mismatch  at most 25 mV         4.1 mV     3.3 mV    14.4 mV    3
==================  ====================  =========  ========  =========  ==============

The output common-mode error is an absolute value, so its sigma is that of
the magnitude. Before RD's midpoint was returned to vrep, ten samples on the
schematic already reached 27 mV, because the replica's own load and the OTA
offset moved the output with nothing to correct them.
