Controller
==========

The controller (``scitrim_controller``) is one clock domain on the 1 MHz ``clk``. A sequencer
runs the search engine over the 19 cells, L bits 2 to 5 and then unary cells 1 to 15, and the
store keeps each swap-summed search word. After the last search a sums unit makes, one addition a
cycle, the stored words of L bits 2 to 5 and the prefix sums of the centred unary words. In normal
operation the select lines follow ``code``, and the correction word is 64 plus the prefix sum of the
code's unary cells and the words of its set L bits 2 to 5, rounded once. The reset is released
through a two-flop synchroniser, and ``test`` and ``sclk`` come in through two-flop synchronisers
with an edge detect, so the tester's clock never clocks a flop.

Every register that only a calibration or the serial port writes is clocked through the kit's
clock gate, ``sky130_fd_sc_hd__dlclkp_1``, opened only in the cycles that write it. With the code
held, only the line and correction registers, the synchronisers and the comparator clock's flop see
the clock, besides the gates themselves.

================== =============================================================
Module             Job
================== =============================================================
scitrim_controller top, synchronisers and edge detects
scitrim_sequencer  order of the searches, restart, busy
scitrim_search     one cell's wake-up and both swapped searches
scitrim_store      search words, their multiplexer, serial port
scitrim_sums       L-bit words and prefix sums, one addition a cycle
scitrim_lines      correction word and select lines
scitrim_sync       two-flop synchroniser
scitrim_clock_gate the kit's clock gate for one register group
================== =============================================================

``rtl/clock_gate_model.sv`` is a simulation model of the kit's gate for Icarus and Verilator: the
gate's enable passes a latch while ``clk`` is low and ANDs the clock while it is high. The flow and
the synthesis for the supply row leave that file out and take the cell from the Liberty.

Ports
-----

=================================================== ========= =================================================
Port                                                Direction Function
=================================================== ========= =================================================
clk                                                 in        1 MHz clock
rst_n                                               in        active-low reset, asynchronous assert
code[9:0]                                           in        DAC code, straight binary, taken on each clk edge
test                                                in        a rising edge starts a calibration; while high the port shifts
sclk                                                in        tester shift clock
cmp                                                 in        comparator decision
pd, swap, eq, cmp_clk                               out       sense path and comparator controls
u_o, u_a, l_o, l_a, l_b, dm_b, c_o, c_a, c_b        out       the 68 select lines
sdo                                                 out       serial search words
busy                                                out       high while a calibration runs
=================================================== ========= =================================================

Registers
---------

================== ========= ===== ==============================================================
Register           Bits      Reset Content
================== ========= ===== ==============================================================
search words       19 x 9    0     swap-summed word w of each cell in word order, two's complement,
                                   one count is half a C-DAC unit; gated, one gate a word
L-bit words        4 x 16    0     stored word of L bits 2 to 5 in eighths of a C-DAC unit; gated
prefix sums        15 x 16   0     P_h, the sum of the stored words of unary cells 1 to h, in
                                   eighths; gated, one gate a sum
sums unit          19 + 16   0     accumulator and a second operand (L, then L - m); gated
                   + 8             step, running, done; gated
correction         7         0     C-DAC word of the present code
line registers     15 + 6    0     unary thermometer and L bits of the present code
sequencer          3 + 5 + 1       state, cell under search (19 in the sums), busy; gated
search engine      58              state, trials, results; gated while no calibration runs
serial port        5 + 4 + 1       word and bit of the next shift, sdo; gated while at rest
synchronisers      9               reset, test and sclk, with the last level of test and sclk
================== ========= ===== ==============================================================

The stored words are those of ``model/scitrim_model.py``, and the correction word is the model's for
every code. For any set of 9-bit search words the running sum S of the unary corrections needs 19
bits, each prefix sum lies within +-16,885 eighths and each L-bit word within +-1,470, so 16 bits
hold every stored quantity. The correction path adds in 19 bits, enough for any contents of the
registers.

Sums
----

The sums unit has one 19-bit adder, ``a + (b XOR invert) + carry``, and writes its result to the
register that the step names. Search word i enters as 4 w_i, its half in eighths.

========== ======================================= ============================================
Steps      Operation                               Result
========== ======================================= ============================================
0 to 7     c_k = s + half_k, then s = 2 s + half_k L-bit corrections c_2 to c_5; s ends at L
8, 9       keep L, then acc = 16 L - L             15 L
10 to 24   acc = acc + half of unary cell n        S = u_1 + ... + u_15
25 to 28   word_k = c_k - round(S 2^k / 1024)      stored words of L bits 2 to 5
29         L - round(S / 16)                       L - m
30 to 59   acc = acc + half_n, then + (L - m)      P_1 to P_15, each written as it is made
========== ======================================= ============================================

A rounding to the nearest, halves up, of S / 2^j is the arithmetic shift plus bit j - 1 of S, so each
subtraction with its rounding is one step, with the inverted shift and the carry from that bit. The
unit reads the search words through the store's multiplexer, which serves the serial port
otherwise. Its 60 steps start in the cycle after the last search word is written, and ``busy`` falls
one cycle after the last prefix sum is written, so the correction register already holds the full
correction of the code present when ``busy`` falls. During the sums ``pd`` is high and every cell and
C-DAC bit is on the dump.

Calibration
-----------

A calibration takes 808 cycles (808 us at 1 MHz): 747 for the searches and 61 for the sums. The
first cell gets the 64-cycle wake-up with its cells parked on the buses, ``pd`` low and the equalise
closed, and the first comparison comes 69.3 us after the release of ``rst_n`` or after the rising
edge of ``test`` (both 200 ns after a clock edge in the bench). ``pd`` stays low between the
searches and rises as the last search ends. The sums then run, and ``busy`` falls one cycle after
the last prefix sum is written.

Serial port
-----------

While ``test`` is high and no calibration runs, each rising edge of ``sclk`` moves ``sdo`` to the
next bit of the 19 search words: word 0 (L bit 2) first, each word as 9 bits of two's complement,
MSB first, 171 bits in all, after which the port starts again at the first bit. With ``test`` low
or ``busy`` high the port waits at the first bit and ``sdo`` is low. A tester keeps these times:

======================================= ==============================
Rule                                    Clock cycles
======================================= ==============================
``sclk`` high, at least                 3
``sclk`` low, at least                  3
``test`` low before a rise, at least    3
first bit valid after ``busy`` falls    1
next bit valid after a rising ``sclk``  4, held until the next rise
======================================= ==============================

The tester raises ``test``, waits for ``busy`` to fall, and then reads ``sdo`` just before each
rising edge of ``sclk``. At 1 MHz the fastest ``sclk`` is 166 kHz and a whole read takes about
1 ms.

Events during a calibration
---------------------------

=================== ================================================= ==========================================================
Event               While idle                                        During a calibration
=================== ================================================= ==========================================================
code changes        lines follow on the next clock edge               ignored, in a search or in the sums; the lines take the code
                                                                      present when ``busy`` falls, with its full correction
``test`` rises      a calibration starts with the wake-up             the search or the sums stop and the calibration starts again
                                                                      from the first cell with the wake-up; ``busy`` stays high
``rst_n`` low       words, correction and lines cleared, ``pd`` high  the same, in a search or in the sums; the calibration is lost
``rst_n`` released  a calibration starts with the wake-up             a calibration starts with the wake-up
``sclk`` rises      shifts while ``test`` is high                     ignored; the port stays at the first bit
=================== ================================================= ==========================================================

A level of ``test`` held high through a reset counts as a rising edge after the release, so the
calibration that the release starts begins again a few cycles later.

Verification
------------

``benches/rtl.py`` runs two Icarus benches, and signoff reads its ``failures`` and
``unknown_outputs``. The self-checking bench (``tests/rtl/controller_bench.sv``) answers ``cmp``
from the cell currents of five fixed-seed model samples, summed from the lines that the controller
drives, with the mirror's gain and the comparator's offset. It checks every search word and both
halves, the L-bit words and prefix sums against the model's stored words, the correction word and
lines of all 1024 codes, the serial output with one pass round again, ``busy``, the timing of the
wake-up, and each case of the table above, a rising ``test`` and a reset in the sums among them.
While ``busy`` is high it changes the code every cycle, to codes of height 15 during the sums, and
checks the correction of the code taken in the cycle after ``busy`` falls, after a reset and after
a ``test`` edge. Its vectors come from the model (``python3 tests/test_controller.py`` writes them).
The reset test (``tests/rtl/controller_reset_bench.sv``) holds every input unknown in reset and
counts unknown output bits at 166 points, among them resets in the wake-up, in a search, in the sums
and while the port shifts; ``tests/test_controller.py`` runs it on the Yosys netlist too, with the
gate's model. The module bench (``tests/rtl/scitrim_bench.sv``, ``tests/test_rtl.py``) runs the
sums unit on 157 sets of search words, all at -256 and all at 255 among them, and the correction
path on word sets whose prefix sums reach the ends of 16 bits.

======================================================== ===============================
Run                                                      Result
======================================================== ===============================
``signoff sim signoff/scitrim.toml rtl --corner tt``     67,515 checks, 0 failures
the same, reset test                                     166 samples, 0 unknown outputs
module bench, ``python3 -m pytest tests/test_rtl.py``    160,653 checks, 0 failures
controller bench built by Verilator 5.046 (``--binary``) 67,515 checks, 0 failures
======================================================== ===============================

Flow
----

``flow/config.mk`` takes the RTL without the gate's model through the kit's stock OpenROAD flow on
``nproc`` threads (``NUM_CORES`` may be set lower), at 40% utilisation with a placement density of
0.5, without port buffers, and without dummy loads in the clock trees; each gated group gets its
own small tree. The flow bench prints its two rows and, beside them, the routed cells, the well taps
among them, the cell and die area, and the routed controller's current from OpenSTA at tt with the
full-scale code held. OpenSTA gives a held input a level only when told, and it opens a clock gate
in proportion to the probability of its enable, which it cannot derive from the registers, so its
current is an upper bound.

The run ``NUM_CORES=1 /usr/bin/time -v signoff sim signoff/scitrim.toml flow --corner tt``, on this
machine while other runs loaded it, gave:

=============================================== ================ ==========================
Figure                                          Aim              Routed
=============================================== ================ ==========================
cells, well taps included                       at most 2,500    3,798 (969 taps)
cell area, die                                                   36,546 um2, 277 by 277 um
current at 1 MHz, code held, OpenSTA at tt      at most 10 uA    9.45 uA
worst slack, slow and fast, 5% derate           at least 0 ns    0.1008 ns (hold, fast)
routing and antenna violations                  0                0
CPU time of the bench                           at most 10 min   29.5 core-minutes
=============================================== ================ ==========================

The first controller, flattened adder tree and all, had 7,701 cells on 0.146 mm2, drew 28.2 uA and
cost about 43 core-minutes. For the supply row the convert bench synthesises the controller with
Yosys to 3,211 cells and takes 3.72 uA from OpenSTA without clock tree, under the same held inputs.
Of the 29.5 core-minutes above, 6.2 went to global routing, most of it pin access, and 20.0 to
detailed routing, which repeats the pin access and took five iterations (``doc/failures.rst``,
"Router cost of the smaller controller").
