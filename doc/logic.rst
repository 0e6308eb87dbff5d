Test-mode controller
====================

``vg_testctl`` is the small synchronous block that drives the macro's
``test_en`` and ``det_sel`` pins and tells the tester when a detector reading
can be taken. It sits beside the macro in the chip's core domain
(sky130_fd_sc_hd, 1.8 V) and is written in ``rtl/vg_testctl.sv``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - core clock, 50 MHz
   * - ``rst_n``
     - input
     - reset, asserted low at once, released through a synchroniser
   * - ``test_req``
     - input
     - test-mode request from a tester pin or a register, asynchronous to ``clk``
   * - ``read_out``
     - input
     - asks for the divided output at the detector instead of the input,
       asynchronous to ``clk``
   * - ``test_en``, ``det_sel``
     - output
     - the macro's pins, each straight from a flop, low in normal mode
   * - ``ready``
     - output
     - from a flop, high once the detector has settled after the last change
       of ``test_en`` or ``det_sel``

Operation
---------

Each request passes a two-flop synchroniser. ``test_en`` follows the
synchronised ``test_req``, and ``det_sel`` follows the synchronised
``read_out`` only while the synchronised ``test_req`` is high. Both pins
therefore change on the same edge when test mode is entered or left, and
``det_sel`` is never high outside test mode. A request sampled by one rising
edge reaches the pins after the second edge that follows, so the pins move 2
to 3 cycles after a request. A request level that lasts less than one period
may be missed, and one that is caught moves the pins for as long as it was
sampled.

Every change of either pin clears ``ready`` and restarts the settle count,
also when the count is still running. ``ready`` rises exactly
``SETTLE_CYCLES`` cycles after the last change, and only in test mode. In
normal mode ``ready`` stays low, because there is no reading to take. The
tester reads ``det_out - det_ref`` while ``ready`` is high.

``rst_n`` clears the reset synchroniser at once, and that clears every other
flop, so the pins and ``ready`` go low without a clock. Release is taken by
the synchroniser's two flops, and the first request is sampled on the third
rising edge after ``rst_n`` rises.

Registers
---------

Every register is cleared by the reset.

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - Register
     - Bits
     - Function
   * - ``reset_stages``
     - 2
     - reset synchroniser, its second stage is the internal reset
   * - ``test_stages``, ``read_stages``
     - 2 each
     - request synchronisers
   * - ``test_en``, ``det_sel``
     - 1 each
     - the macro's pins
   * - ``remaining``
     - ceil(log2(``SETTLE_CYCLES``)), 10 at 600
     - cycles left in the settle count, loaded with ``SETTLE_CYCLES`` - 1 on
       each change
   * - ``ready``
     - 1
     - settled and in test mode

Settle count
------------

The count is the parameter ``SETTLE_CYCLES``, whose default in the RTL is the
only place where its value is held. The counter's width follows from it, and
the testbench, the flow and the sequence transient take it from there. It
stands at 600 cycles (12 us at 50 MHz).

The value comes from one continuous transient of the tester's procedure on
the transistors (``make sequence-settling``), with the controller's count
overridden to 1500 cycles (30 us) and 20 us after each switch of the tone,
at tt and at ss, 1.71 V, -40 C with high resistors and capacitors. A 2 us
reading taken from a given moment lies within 10 uV of its settled value
from these times after each change:

==========  ==========  ==================  ===========  ============
Corner      Entry       ``det_sel`` change  Tone on      Tone off
==========  ==========  ==================  ===========  ============
tt          6.87 us     6.52 us             0.40 us      0.91 us
ss_cold     8.46 us     8.01 us             0.30 us      1.60 us
==========  ==========  ==================  ===========  ============

The count of 12 us adds 42% to the slowest of these, and the tester's 3 us
after the tone adds 88%. The ``testmode_sequence`` row keeps the whole
procedure at this count within 1 dB at every corner. A new value is one
edit of the default, and must be at least 1.

Verification
------------

We check the controller with two Icarus testbenches in ``tests/logic/``,
which ``tests/logic/run.sh`` compiles and runs. It prints ``failures`` and
``unknown_outputs``, and exits non-zero if Icarus is missing, a compile fails
or a simulation ends without its figure. The rows ``logic_bench`` and
``logic_reset`` hold both at zero.

The logic testbench runs four copies of the controller side by side, each
against its own cycle-level reference model (``vg_testctl_model.sv``). The
model is written from the behaviour above, as a record of sampled requests
and a count of cycles since the pins last moved, and shares no structure with
the RTL. Each copy gets its own fixed-seed random sequence of:

- slow changes of one or both requests, which let the count finish,
- changes that arrive during a count,
- pulses of one or two periods, which the synchronisers may or may not catch,
- glitches that start and end between two rising edges,
- resets asserted and released between edges (2% of the sequences).

Every request change lands 0.1 to 19.9 ns after a rising edge, at a random
picosecond, so the device and the model always sample the same level. All
three outputs of each copy are compared with the model at every falling edge,
and X or Z counts as a mismatch. A copy whose count never finished, or was
never cut short by a change, adds a failure. The run stops with an error
after 2,000,000 cycles.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - ``SETTLE_CYCLES``
     - Sequences
     - Cycles
     - Rises of ready
     - Restarts during a count
     - Failures
   * - 1
     - 3000
     - 14,759
     - 1,125
     - none possible
     - 0
   * - 13
     - 3000
     - 31,654
     - 557
     - 1,026
     - 0
   * - 16
     - 3000
     - 34,632
     - 514
     - 1,098
     - 0
   * - 600 (the RTL's default)
     - 60
     - 19,114
     - 9
     - 30
     - 0

The reset testbench holds three copies. Every flop starts unknown. One copy
has ``rst_n`` low from time zero, one sees it fall before the first clock
edge, and one only after eight cycles of requests (with a count of 8 cycles,
so that later resets also land while ``ready`` is high). Then 300 resets are
asserted and released between edges at random, amid random requests and
glitches. From its first reset on, each copy's outputs are sampled at every
falling edge, 29,206 samples in all, and a sample with any output at X or Z
counts in ``unknown_outputs``, which was 0.

The planted fault ``settle_no_restart`` (``tests/faults/``) reloads the count
only once it has run out, so a change during a count does not restart it.
In the faults check of the whole sign-off run the logic testbench reports
4770 failures on the patched copy, and the row
``logic_bench`` is missed.

Physical flow
-------------

``flow/run.sh`` copies the RTL, ``flow/config.mk`` and ``flow/vg_testctl.sdc``
into its run folder and runs the kit's stock OpenROAD flow on sky130hd there,
from synthesis (Yosys with slang) to the routed and filled layout. It writes
nothing into the repository or the flow's installation.

- The slow corner is ss at 1.60 V and 100 C, and the fast corner is ff at
  1.95 V and -40 C. The kit has no Liberty view at 1.71 V or 1.89 V, so both
  lie beyond the supply range.
- The clock is 20 ns with 0.25 ns of uncertainty, and a 5% derate (early
  0.95, late 1.05) applies to cells and nets.
- The request and reset inputs are false paths, because they land only on
  synchroniser flops. The outputs have 4 ns of output delay and 20 fF of load.
- The die is 60 um by 60 um with a 50 um core, placed at a density of 0.5,
  with a hold repair margin of 0.2 ns, ``NUM_CORES`` of 2 and ``OR_SEED`` of 7.

``vitrogain/flowreport.py`` reads the figures from the flow's own files. The
worst setup and hold slack are the flow's metrics, which must agree with the
worst paths of its finish report, and both corners must be loaded. The final
SDC must still carry the derate. The violations are the markers in the
detailed router's report, which must equal the last count in its log. A
missing report or a line that does not parse is a failure.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Value
     - Corner
     - Row
   * - ``setup_slack_ns``
     - 12.64 ns
     - slow
     - at least 0
   * - ``hold_slack_ns``
     - 0.308 ns
     - fast
     - at least 0
   * - ``violations``
     - 0
     -
     - at most 0

The figures are from the whole sign-off run (``make signoff``, 2026-12-24)
with the product count of 600 cycles. With an earlier count of 1000 the
routed block held 134 cells (19 flops, 35 buffers from timing repair) with
1200 um2 of cell area, the flow took 79 s of wall time and 1.6 CPU minutes
under ``signoff sim``, and two runs gave the same figures.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it does
   * - ``make logic``
     - both testbenches, results in ``build/logic/``
   * - ``make flow``
     - the flow and its figures, run folder ``build/flow/``
   * - ``signoff sim signoff/frontamp.toml logic --corner tt --samples 0``
     - the logic bench, judged against its rows
   * - ``signoff sim signoff/frontamp.toml flow --corner tt --samples 0``
     - the flow bench, judged against its rows
