Controller
==========

The controller (``scitrim_controller``) is one clock domain on the 1 MHz ``clk``. A sequencer
runs the search engine over the 19 cells, L bits 2 to 5 and then unary cells 1 to 15, and the
store keeps each swap-summed search word. The stored words are made from the search words by the
word arithmetic and registered, and in normal operation the select lines follow ``code`` with the
correction word from them. The reset is released through a two-flop synchroniser, and ``test``
and ``sclk`` come in through two-flop synchronisers with an edge detect, so the tester's clock
never clocks a flop.

================== =============================================================
Module             Job
================== =============================================================
scitrim_controller top, synchronisers and edge detects
scitrim_sequencer  order of the searches, restart, busy
scitrim_search     one cell's wake-up and both swapped searches
scitrim_store      search words, registered stored words, serial port
scitrim_words      word arithmetic from search words to stored words
scitrim_lines      correction word and select lines
scitrim_sync       two-flop synchroniser
================== =============================================================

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
                                   one count is half a C-DAC unit
stored words       19 x 16   0     correction of each cell in eighths of a C-DAC unit
correction         7         0     C-DAC word of the present code
line registers     15 + 6    0     unary thermometer and L bits of the present code
sequencer          3 + 5 + 1       state, cell under search, busy
serial port        5 + 4 + 1       word and bit of the next shift, sdo
synchronisers      9               reset, test and sclk, with the last level of test and sclk
================== ========= ===== ==============================================================

Calibration
-----------

A calibration takes 749 cycles (749 us at 1 MHz). The first cell gets the 64-cycle wake-up with
its cells parked on the buses, ``pd`` low and the equalise closed, and the first comparison comes
69.3 us after the release of ``rst_n`` or after the rising edge of ``test`` (both 200 ns after a
clock edge in the bench). ``pd`` stays low between the searches and rises as the last search
ends. ``busy`` falls two cycles after the last word is written, so the stored words and then the
correction register hold the new words when the lines go back to ``code``.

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
code changes        lines follow on the next clock edge               ignored; the lines take the code present when ``busy`` falls
``test`` rises      a calibration starts with the wake-up             the search stops and the calibration starts again from the
                                                                      first cell with the wake-up; ``busy`` stays high
``rst_n`` low       words, correction and lines cleared, ``pd`` high  the same; the calibration is lost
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
halves, every stored word, the correction word and lines of all 1024 codes, the serial output
with one pass round again, ``busy``, the timing of the wake-up, and each case of the table above.
Its vectors come from the model (``python3 tests/test_controller.py`` writes them). The reset test
(``tests/rtl/controller_reset_bench.sv``) holds every input unknown in reset and counts unknown
output bits at 149 points, among them resets in the wake-up, in a search and while the port
shifts; ``tests/test_controller.py`` runs it on the Yosys netlist too.

In the run ``signoff sim signoff/scitrim.toml rtl --corner tt``, RTL in Icarus, the bench made
41,712 checks with 0 failures and the reset test found 0 unknown outputs. Yosys maps the
controller to 5,289 cells of the kit's high-density library, 506 of them flip-flops, in
48,950 um2 (synthesis alone, before placement).
