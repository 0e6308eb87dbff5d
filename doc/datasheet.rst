Receive front amplifier datasheet
=================================

The amplifier is a two-stage, inductorless differential amplifier for the
receive path of a copper or optical link. It gives about 16 dB of pin gain,
flat from 10 MHz to beyond 800 MHz, with a resistive 100 ohm differential
input match. The first stage is an NMOS pair with resistive shunt feedback
that sets the input resistance. The second stage is AC-coupled, source
degenerated and loaded by PMOS active inductors, each a diode-connected PMOS
whose gate is reached through a series resistor, with a MIM capacitor from
gate to supply placing the zero. A replica of one half of the second stage
holds the output common mode at VDD/3, and the midpoint of the resistor
across the outputs returns to the replica node, so the loop also corrects
the stage itself. A test mode lets a tester read the
gain at 10 MHz with one tone and a DC voltmeter.

Gain is the pin gain V(outp,outn)/V(inp,inn) with the source connected,
everywhere in this sheet.

Pins
----

=============  =========  ==================================================
Pin            Direction  Function
=============  =========  ==================================================
inp, inn       input      100 ohm differential input, self-biased near 1.3 V;
                          AC-coupled on the board, at most 1 nF per pin
outp, outn     output     differential output at VDD/3, for 1 kohm
                          differential and 150 fF per side
ibias          input      50 uA sourced into the pin
test_en        input      static CMOS level, high selects test mode
det_sel        input      static CMOS level, low reads the input, high reads
                          the divided output
tone           input      10 MHz tester tone through a board DC block; biased
                          at VDD/2 on chip in test mode
det_out        output     averaged detector voltage, for the tester's DC
                          voltmeter (1 Mohm, 10 pF)
det_ref        output     the same detector without signal; the voltmeter
                          reads det_out - det_ref
vdd, vss       supply     1.71 to 1.89 V, -40 to 85 C
=============  =========  ==================================================

Performance
-----------

Figures are from ``signoff run signoff/frontamp.toml``, with both gain
stages from their extracted layouts and the bias and test-mode blocks from
their schematics. The README gives the run, its date and the figures.

.. image:: figures/gain_s11.png

The curves are drawn by ``make plots`` (``vitrogain/datasheet.py``) from
the ac bench's runs at the four corners of the last whole run.

Noise figure
  The noise figure is taken from ``.noise`` at 400 MHz against the 100 ohm
  source. The 1 kohm load is noiseless in the bench, because it stands for
  the next stage's input.

Board DC blocks
  The inputs bias themselves through the feedback resistors, so the board
  capacitors charge through about 500 ohm at power-up. With the largest
  allowed value of 1 nF the input common mode settles within 3 us.

Output faults
  The midpoint of the output resistor is tied to the replica node, so an
  output shorted to a rail drives up to 3 mA into the common-mode loop. The
  loop then turns the bleeds off and the other output moves by about 0.25 V.
  This was found by hand analysis and has not been simulated.

Test mode
---------

With ``test_en`` high the tone is switched into ``inp`` through a 30 pF MIM
capacitor and 185 ohm, a 3-2-3 ladder of 10 kohm units is switched across
the outputs so that its taps carry a quarter of the differential output, and
two identical PMOS peak detectors are powered. ``det_sel`` selects whether
the signal detector reads the input pins or the ladder's taps. The second
detector sees no signal and drifts with the first, so the difference
det_out - det_ref cancels supply and temperature drift between readings.
With ``test_en`` low every switch is open and the test path draws no current.

Tester procedure:

1. Apply the supply and 50 uA into ``ibias``. Terminate the inputs in 50 ohm
   per side through board DC blocks.
2. Drive ``test_en`` high and ``det_sel`` low. With the tone off, read
   Din0 = det_out - det_ref.
3. Apply a 10 MHz sine of 0.5 V peak from a 50 ohm source through a board DC
   block of at least 1 nF into ``tone`` (about 0.47 V peak at the pin, within
   the rails at every corner). After 6 us, read Din.
4. Drive ``det_sel`` high. Read Dout with the tone on, then Dout0 with the
   tone off.
5. The gain is 4 sqrt((Dout0 - Dout)/(Din0 - Din)). Both differences are
   positive, because the detector output falls as its input's mean square
   rises. ``python3 -m vitrogain.readout`` computes it from the four
   readings.

The readings differ from their no-tone values by 0.1 to 1 mV, so the
voltmeter must resolve 10 uV or better. The testmode bench rounds every
reading to 10 uV, steps the supply by 10 mV and the temperature by 0.5 K
between the no-tone and tone readings, and still agrees with the AC gain at
10 MHz within 0.35 dB at every corner and mismatch sample. With the inputs
left open or behind a floating 100 ohm source the error stays under 0.7 dB.
