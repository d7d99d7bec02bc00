Controller
==========

The controller (``scitrim_controller``) is one clock domain on the 1 MHz ``clk``. A sequencer
runs the search engine over the 20 cells, L bits 2 to 5 and then unary cells 1 to 16, and the
store keeps each swap-summed search word with a flag that one of its searches ended at the C-DAC's
limit. After the last search a sums unit makes, one addition a cycle, the repair status, the
stored words of L bits 2 to 5 and the prefix sums of the centred words of the 15 serving unary
cells. In normal operation the select lines follow ``code`` over the serving cells, and the
correction word is 64 plus the prefix sum of the code's serving cells and the words of its set L
bits 2 to 5, rounded once. The reset is released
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
scitrim_store      search words and limit flags, their multiplexer, serial port
scitrim_sums       repair status, L-bit words and prefix sums, one addition a cycle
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
u_o, u_a, l_o, l_a, l_b, dm_b, c_o, c_a, c_b        out       the 70 select lines, u_o and u_a 16 each
sdo                                                 out       serial search words and repair status
busy                                                out       high while a calibration runs
=================================================== ========= =================================================

Registers
---------

================== ========= ===== ==============================================================
Register           Bits      Reset Content
================== ========= ===== ==============================================================
search words       20 x 10   0     swap-summed word w of each cell in word order, two's complement,
                                   one count is half a C-DAC unit, and its limit flag; gated, one
                                   gate a word
repair status      5 + 1     0     replaced cell (0 for none, 1 to 16) and fail; gated, cleared as
                                   the sums start
L-bit words        4 x 16    0     stored word of L bits 2 to 5 in eighths of a C-DAC unit; gated
prefix sums        15 x 16   0     P_h, the sum of the stored words of the first h serving cells, in
                                   eighths; gated, one gate a sum
sums unit          19 + 16   0     accumulator and a second operand (L, then L - m); gated
                   + 9             step, running, done; gated
correction         7         0     C-DAC word of the present code
line registers     16 + 6    0     unary thermometer over the serving cells and L bits of the code
sequencer          3 + 5 + 1       state, cell under search (20 in the sums), busy; gated
search engine      58              state, trials, results; gated while no calibration runs
serial port        5 + 4 + 1       word and bit of the next shift, sdo; gated while at rest
synchronisers      9               reset, test and sclk, with the last level of test and sclk
================== ========= ===== ==============================================================

The stored words and the status are those of ``model/scitrim_model.py``, and the correction word
is the model's for every code. For any set of 9-bit search words the running sum S of the 15
serving cells' corrections needs 19
bits, each prefix sum lies within +-16,885 eighths and each L-bit word within +-1,470, so 16 bits
hold every stored quantity. The correction path adds in 19 bits, enough for any contents of the
registers.

Sums
----

The sums unit has one 19-bit adder, ``a + (b XOR invert) + carry``, and writes its result to the
register that the step names. Search word i enters as 4 w_i, its half in eighths. Serving cell j
(from 0) is unary cell j + 1, or j + 2 from the replaced cell up; with no cell replaced u16 is the
one left out.

========== ======================================= ============================================
Steps      Operation                               Result
========== ======================================= ============================================
0 to 7     c_k = s + half_k, then s = 2 s + half_k L-bit corrections c_2 to c_5; s ends at L;
                                                   an L bit at the limit sets fail
8          keep L                                  L in the second operand
9 to 24    u_n = half_n + L, checked, n = 1 to 16  replaced and fail
25         acc = 16 L - L                          15 L
26 to 40   acc = acc + half of serving cell j      S, the sum of u_n over the serving cells
41 to 44   word_k = c_k - round(S 2^k / 1024)      stored words of L bits 2 to 5
45         L - round(S / 16)                       L - m
46 to 75   acc = acc + half_j, then + (L - m)      P_1 to P_15, each written as it is made
========== ======================================= ============================================

A rounding to the nearest, halves up, of S / 2^j is the arithmetic shift plus bit j - 1 of S, so each
subtraction with its rounding is one step, with the inverted shift and the carry from that bit. The
unit reads the search words and their limit flags through the store's multiplexer, which serves the
serial port otherwise. Its 76 steps start in the cycle after the last search word is written, and
``busy`` falls one cycle after the last prefix sum is written, so the correction register already
holds the full correction of the code present when ``busy`` falls. During the sums ``pd`` is high
and every cell and C-DAC bit is on the dump.

Repair
------

A unary cell fails when either of its searches ended at the C-DAC's limit (code 127, the engine's
``at_limit``), or when its correction before centring, u_n = 4 w_n + (c_2 + ... + c_5) in eighths,
lies outside +-320 eighths (40 C-DAC units, 10 LSB). Steps 9 to 24 check cells 1 to 16 in order:
the first failed cell becomes the replaced cell, and any further failed cell raises fail. An L-bit
search at the limit raises fail too. A dead L bit 0 or 1, or a dead dummy, moves every unary
correction by about 16 LSB, so every unary cell fails and fail rises.

================ ===== ====================================================================
Status           Bits  Meaning
================ ===== ====================================================================
replaced         5     the cell taken out for good, 1 to 16; 0 when no cell failed
fail             1     two or more unary cells failed, or an L-bit search ended at the limit
================ ===== ====================================================================

The replaced cell, or u16 when none is replaced, stays on the dump in normal operation, and code
height h turns on the first h of the 15 serving cells in the order 1 to 16. The mean m, the L
shares and the prefix sums run over the serving cells. With fail the lowest failed cell is still
taken out, so the part does what it can, and the tester reads the fail bit from the frame. In a
calibration u16 is searched on ``busa`` like the other cells, whatever the last status was.

Calibration
-----------

A calibration takes 860 cycles (860 us at 1 MHz): 783 for the searches and 77 for the sums. The
first cell gets the 64-cycle wake-up with its cells parked on the buses, ``pd`` low and the equalise
closed, and the first comparison comes 69.3 us after the release of ``rst_n`` or after the rising
edge of ``test`` (both 200 ns after a clock edge in the bench). ``pd`` stays low between the
searches and rises as the last search ends. The sums then run, and ``busy`` falls one cycle after
the last prefix sum is written.

Serial port
-----------

While ``test`` is high and no calibration runs, each rising edge of ``sclk`` moves ``sdo`` to the
next bit of the frame, 186 bits in all, after which the port starts again at the first bit. With
``test`` low or ``busy`` high the port waits at the first bit and ``sdo`` is low.

=========== ====== ============================================================================
Frame bits  Count  Content
=========== ====== ============================================================================
0 to 179    180    search words 0 to 19 (L bits 2 to 5, then unary cells 1 to 16), each 9 bits
                   of two's complement, MSB first
180 to 184  5      replaced cell, MSB first
185         1      fail
=========== ====== ============================================================================

A tester keeps these times:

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
1.1 ms.

Events during a calibration
---------------------------

=================== ================================================= ==========================================================
Event               While idle                                        During a calibration
=================== ================================================= ==========================================================
code changes        lines follow on the next clock edge               ignored, in a search or in the sums; the lines take the code
                                                                      present when ``busy`` falls, with its full correction
``test`` rises      a calibration starts with the wake-up             the search or the sums stop and the calibration starts again
                                                                      from the first cell with the wake-up; ``busy`` stays high
``rst_n`` low       words, status, correction and lines cleared,      the same, in a search or in the sums; the calibration is lost
                    ``pd`` high
``rst_n`` released  a calibration starts with the wake-up             a calibration starts with the wake-up
``sclk`` rises      shifts while ``test`` is high                     ignored; the port stays at the first bit
=================== ================================================= ==========================================================

A level of ``test`` held high through a reset counts as a rising edge after the release, so the
calibration that the release starts begins again a few cycles later.

Verification
------------

``benches/rtl.py`` runs two Icarus benches, and signoff reads its ``failures`` and
``unknown_outputs``. The self-checking bench (``tests/rtl/controller_bench.sv``) answers ``cmp``
from the cell currents of fifteen fixed-seed model samples, summed from the lines that the
controller drives, with the mirror's gain and the comparator's offset. It checks every search word
and both halves, the repair status, the L-bit words and prefix sums against the model's stored
words, the correction word and lines of all 1024 codes, the serial output with one pass round
again, ``busy``, the timing of the wake-up, and each case of the table above, a rising ``test`` and
a reset in the sums among them. Ten of the samples carry defects, each on a mismatch sample with a
unary sigma of 0.2%, and each is calibrated after a rising ``test``, read out and swept:

=========================================== ==================
Defect                                      Status
=========================================== ==================
u1, u8 or u16 dead (64 LSB low)             that cell replaced
u15 shorted (200 LSB high)                  15 replaced
u9 9 LSB high or low                        none
u11 11 LSB high or low                      11 replaced
u4 and u10 dead                             4 replaced, fail
L bit 0 dead (1 LSB low)                    1 replaced, fail
=========================================== ==================

While ``busy`` is high it changes the code every cycle, to codes of height 15 during the sums, and
checks the correction of the code taken in the cycle after ``busy`` falls, after a reset and after
a ``test`` edge. Its vectors come from the model (``python3 tests/test_controller.py`` writes them).
The reset test (``tests/rtl/controller_reset_bench.sv``) holds every input unknown in reset and
counts unknown output bits at 173 points, among them resets in the wake-up, in a search, in the sums
and while the port shifts; ``tests/test_controller.py`` runs it on the Yosys netlist too, with the
gate's model. The module bench (``tests/rtl/scitrim_bench.sv``, ``tests/test_rtl.py``) runs the
sums unit on 169 sets of search words with their limit flags, all at -256 and all at 255 among them,
the 40-unit rule at both edges, limits in an L bit, in one and in two unary cells, and eight whole
calibrations of the engine, four of them with a defect; it runs the correction path on word sets
whose prefix sums reach the ends of 16 bits, each with no cell, u1, u16 and one other cell replaced.

======================================================== ===============================
Run                                                      Result
======================================================== ===============================
``signoff sim signoff/scitrim.toml rtl --corner tt``     211,163 checks, 0 failures
the same, reset test                                     173 samples, 0 unknown outputs
module bench, ``python3 -m pytest tests/test_rtl.py``    204,279 checks, 0 failures
controller bench built by Verilator 5.046 (``--binary``) 211,163 checks, 0 failures
======================================================== ===============================

Flow
----

``flow/config.mk`` takes the RTL without the gate's model through the kit's stock OpenROAD flow on
four threads (``NUM_CORES`` sets another count), at 30% utilisation with a placement density of
0.4, without port buffers, and without dummy loads in the clock trees; each gated group gets its
own small tree. The flow bench prints its two rows and, beside them, the routed cells, the well taps
among them, the cell and die area, and the routed controller's current from OpenSTA at tt with the
full-scale code held. OpenSTA gives a held input a level only when told, and it opens a clock gate
in proportion to the probability of its enable, which it cannot derive from the registers, so its
current is an upper bound.

The thread count does not change the layout. The flow used to take ``nproc`` threads, but signoff
sets ``OMP_NUM_THREADS=1`` for its benches and ``nproc`` follows it, so in CI the flow ran on one
thread and, starting after the linearity and search runs, finished alone about 18 minutes after the
rest. With ``NUM_CORES`` set to 2 and to 4, ``signoff sim signoff/scitrim.toml flow --corner tt``
wrote a final DEF and netlist byte for byte the same as the one-thread flow of the clean-clone CI
run at 1b51a31, and printed the same figures. It took 558 and 391 s of wall time and about 16.5
CPU-minutes each, side by side on an otherwise idle machine of 8 cores; global routing took 80 and 48 s and detailed routing
395 and 263 s of it.

The controller before the spare cell was routed by ``NUM_CORES=1 /usr/bin/time -v signoff sim
signoff/scitrim.toml flow --corner tt``, and the controller with the spare cell and the repair by
``NUM_CORES=2 signoff sim signoff/scitrim.toml flow --corner tt``, each on this machine while other
runs loaded it. The CPU time with the repair is the sum of the flow's own step logs. The last column is the flow
bench of the clean-clone CI run at c964d25, at 30% utilisation and a placement density of 0.4, on
four threads. Its CPU time was 15.1 core-minutes there and 15.9 in the run named in the README, and
39.2, 24.1 and 22.2 in the three runs before them on one thread (the first of them shared the
machine), all with the same layout:

=============================================== ================ =========================== =========================== ===========================
Figure                                          Aim              Before the spare            With the spare, 40%, 0.5    With the spare, 30%, 0.4
=============================================== ================ =========================== =========================== ===========================
cells, well taps included                       at most 2,500    3,798 (969 taps)            4,085 (1,050 taps)          4,448 (1,403 taps)
cell area, die                                                   36,546 um2, 277 by 277 um   39,004 um2, 286 by 286 um   39,568 um2, 330 by 330 um
current at 1 MHz, code held, OpenSTA at tt      at most 10 uA    9.45 uA                     10.06 uA                    10.60 uA
worst slack, slow and fast, 5% derate           at least 0 ns    0.1008 ns (hold, fast)      0.1027 ns (hold, fast)      0.1183 ns (hold, fast)
routing and antenna violations                  0                0                           0                           0
CPU time of the bench                           at most 10 min   29.5 core-minutes           75.1 core-minutes           15.1 core-minutes
=============================================== ================ =========================== =========================== ===========================

The first controller, flattened adder tree and all, had 7,701 cells on 0.146 mm2, drew 28.2 uA and
cost about 43 core-minutes. For the supply row the convert bench synthesises the controller with
Yosys to 3,572 cells (3,211 before the spare) and takes 4.01 uA (3.72 before) from OpenSTA without
clock tree, under the same held inputs. Of the 29.5 core-minutes before the spare, 6.2 went to
global routing, most of it pin access, and 20.0 to detailed routing, which repeats the pin access
and took five iterations (``doc/failures.rst``, "Router cost of the smaller controller"). With the
spare, global routing took 8.2 core-minutes and detailed routing 63.7 (``doc/failures.rst``,
"Router cost with the spare cell").
