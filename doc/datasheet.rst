Scitrim datasheet
=================

Scitrim is a 10-bit current-steering DAC that sinks the LED current of a wearable pulse oximeter,
0 to 40.92 uA in 40 nA steps, on SKY130 at 1.62 to 1.98 V and 0 to 70 C. Its current cells are
small, so their raw matching is far from 10 bits. At power-up, and when a tester raises ``test``,
the IP weighs each cell against the others with a 7-bit calibration DAC (C-DAC) of 10 nA units and a
current comparator, stores one word a cell, and from then on adds a correction current to every code.
A spare unary cell takes the place of one that a defect has put beyond the correction's reach. A
tester can read the words and the repair status back through a serial port.

Block diagram
-------------

.. code-block:: text

    iref -> bias --vbn,vcn--------------> array (16 unary, 6 binary, dummy, 7 C-DAC) --out--> LED driver
                 --vbq (quarter)-------->   |dump -> vdd      |busa   |busb
                 --vcp,vbc,pd----.          v                 v       v
                                  '------> sense: crossbar, cascoded PMOS mirror, equalise, bus park
                                                 |hz  |ref
                                                 v    v
                                            comparator (preamp + StrongARM) --cmp-->.
    clk rst_n code[9:0] test sclk --> controller (scitrim_controller) <------------'
                                        |-> 70 select lines, pd, swap, eq, cmp_clk
                                        '-> sdo, busy

The analog top (``spice/scitrim.sp``) holds the bias, the array with its C-DAC, the sense path and
the comparator. The controller (``rtl/scitrim_controller.sv``) runs the calibration, keeps the words
and drives one select line for each switch.

Pins
----

========== ========= ==============================================================
Pin        Direction Function
========== ========= ==============================================================
vdd, vss   supply    1.62 to 1.98 V
iref       in        1.00 uA reference current into the pin
out        out       DAC current sink, 0.6 to 1.2 V
clk        in        1 MHz controller clock
rst_n      in        active-low reset; its release starts the power-up calibration
code[9:0]  in        DAC code, straight binary
test       in        a rising edge starts a calibration; while high, ``sclk`` shifts the words out
sclk       in        tester shift clock
sdo        out       serial search words and repair status
busy       out       high while a calibration runs
========== ========= ==============================================================

Operating conditions
--------------------

========================= ============== =============================================
Parameter                 Range          Note
========================= ============== =============================================
Supply                    1.62 to 1.98 V
Temperature               0 to 70 C      the words serve 20 C from where they were taken
Reference current         1.00 uA        into ``iref``; full scale follows it
Output voltage            0.6 to 1.2 V   into the LED driver's PMOS diode mirror
Clock                     1 MHz
========================= ============== =============================================

Electrical characteristics
--------------------------

Every figure comes from the clean-clone CI run (``.ci/run``, which runs ``signoff run
signoff/scitrim.toml``) named in the README, at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and
capacitors high) and ff_hot (1.98 V, 70 C, low). Min and Max are the lowest and highest of the three
corners' figures and Typ is the tt figure, each the worst over the row's fixed-seed mismatch samples
(5 for linearity, 2 for the search, cells and repair benches; for the unary-to-binary ratio the most
negative). In every transistor bench the array is its
layout's extraction and the bias, sense path and comparator are schematics with junction areas. A
blank means the row is taken at fewer corners.

============================================= ======= ======= ====== ======== ==== =============================================
Parameter                                     Min     Typ     Max    Limit    Unit Source
============================================= ======= ======= ====== ======== ==== =============================================
LSB                                           40.2    40.2    40.4            nA   convert, code 1023 against code 0
Full-scale output current                     41.7    41.8    42              uA   convert, code 1023, C-DAC correction included
Calibrated INL                                0.328   0.384   0.384  0.75     LSB  linearity, transistor sweep
Calibrated DNL                                0.284   0.284   0.357  0.5      LSB  linearity, transistor sweep
Raw INL (model)                               0.652   0.677   0.695           LSB  model on linearity's cell currents
Calibrated INL 20 C from calibration          0.304   0.367   0.367  0.75     LSB  model on linearity's cell currents
Calibrated DNL 20 C from calibration          0.283   0.283   0.349  0.5      LSB  model on linearity's cell currents
Unit current from 40 nA at 1 uA               0.965   0.98    1.03   2        %    linearity
Model against transistors, INL                0.0032  0.00895 0.0105 0.15     LSB  linearity
Search word error                             1       1       1      1        code search, transistors against the model
Search word error, L bit 2                    1       1       1      1        code search, transistors against the model
Full-scale shift, 0.6 to 1.2 V                0.0694          0.0694 1        LSB  compliance
Settling, zero to full scale                  0.496   0.825   0.992  5        us   convert, to 0.5 LSB, stand-in diode from vdd
Code error of visited codes                   0.0669  0.0697  0.107  0.75     LSB  convert, whole circuit with the RTL
Supply plus output current                    62.8    62.8    62.8   120      uA   convert plus its own synthesis, full scale
Controller current                            10.6    10.6    10.6            uA   OpenSTA on the routed controller, 1 MHz
Bias start-up                                 21.9    22.2    23.6   32       us   startup, to 0.5%
Model yield                                   99.93   99.96   99.97  99.9 min %    model, 10,000 samples a run
Model INL, 99.9th percentile                  0.598   0.617   0.619           LSB  model, 10,000 samples a run
Model DNL, 99.9th percentile                  0.471   0.474   0.487           LSB  model, 10,000 samples a run
C-DAC margin at 4 sigma                       48.3    49.2    50.1   0 min    unit model on the cells bench's spreads
Comparator noise, preamp and equalise switch  0.24    0.24    0.253  0.5      nA   estimate from .noise, cells bench
Comparator offset sigma                       9.8     10.1    10.5            mV   cells bench, 16 comparators, schematic
Unit device sigma                             1.45    1.61    1.72            %    cells bench, schematic cells
Unary cell sigma                              0.205   0.228   0.244           %    cells bench, schematic cells
Unary to binary ratio                         -0.956  -0.94   -0.915          %    cells bench, schematic cells
Calibration time                                      860                     us   RTL, 860 cycles at 1 MHz
Controller setup slack, slow corner                           296    0 min    ns   routed controller, OpenSTA, 5% derate
Controller hold slack, fast corner                            0.118  0 min    ns   routed controller, OpenSTA, 5% derate
Repaired DAC, calibrated INL                  0.299   0.382   0.382  0.75     LSB  repair, model on a defective copy's currents
Repaired DAC, calibrated DNL                  0.304   0.304   0.34   0.5      LSB  repair, model on a defective copy's currents
Repair misses, a count                        0       0       0      0             repair, defects not taken out plus cells taken wrongly
============================================= ======= ======= ====== ======== ==== =============================================

The calibration time and the serial timing come from the RTL (``doc/controller.rst``). The
comparator's noise is an estimate: ngspice has no periodic noise analysis, so the cells bench takes
the preamp's input noise from ``.noise`` at its operating point, adds the equalise switch's kT/C, and
turns it into a current through the ``hz`` capacitance and the 0.5 us integration. This estimate, and
with it the words, yield and percentiles of the model's samples, leaves out the current noise of the
cells, the sense mirror and the standing sinks, which ``hz`` integrates with the signal and which is
larger than the comparator's own.

The settling figures hold with ``out`` where the convert bench's stand-in diode, run from ``vdd``,
puts it; with ``out`` low in its range at a high supply the step settles several times more slowly.

Calibration
-----------

A calibration runs after the release of ``rst_n`` and after every rising edge of ``test``. It
weighs L bits 2 to 5, each against the bits below it plus a one-LSB dummy, and then unary cells 1
to 16, each against the whole L-DAC plus the dummy. The two sides meet at a cascoded PMOS mirror,
and the comparator reads the sign of their difference after ``hz`` has integrated it for 0.5 us.
Each cell is searched twice with the mirror's sides swapped, eight comparisons a search, and the sum
of the two results is the cell's word. After the last search a sums unit applies the repair rule
below and forms, one addition a cycle, one stored correction a cell, with their common part taken
out as a gain change, and the prefix sums P_h of the stored words of the first h serving unary
cells. In normal operation the C-DAC adds 64 units plus P_h of the code's height plus the stored
words of its set L bits 2 to 5, rounded to a unit, so the output carries a constant 16 LSB that the
endpoint fit removes. ``busy`` stays high until the last sum is written.

============================================ ================ =====================================
Step                                         Clock cycles     Note
============================================ ================ =====================================
reset synchroniser after ``rst_n`` rises     2
wake-up, first cells parked, equalise closed 64               ``pd`` low, buses at their working level
one comparison                               2                equalise, then integrate and latch
one cell                                     about 36         two searches of 8 comparisons
sums, after the last search                  77               repair status, stored words, prefix sums
whole calibration (``busy`` high)            860              860 us at 1 MHz
============================================ ================ =====================================

The first comparison comes 69.3 us after the release of ``rst_n`` or the rise of ``test``, which
leaves the bias 37 us beyond the 32 us in which it settles. While ``busy`` is high the DAC output is
not valid, because the cells are steered to the sense buses, and a change of ``code`` is taken when
``busy`` falls. A rising ``test`` during a calibration starts it again from the wake-up, and a reset
clears the words and the status and starts a new calibration after its release.
``doc/controller.rst`` gives the controller's registers and every case.

Repair
------

Calibration takes out mismatch, not a defect. A shorted unit source leaves its cell's source node at
ground, so the cascode alone sets a current many LSB too high, and an open cascode leaves the cell
near zero. The C-DAC covers about 16 LSB either side of mid-code, so such a cell cannot be
corrected. Scitrim therefore has a sixteenth unary cell, u16, drawn like the others, and every
calibration searches it.

A unary cell fails when either of its two searches ends at the C-DAC's limit (code 127), or when
its correction before centring lies outside +-40 C-DAC units (10 LSB). Mismatch and the systematic
unary-to-binary ratio need about 10 units at 4 sigma, so the rule is far from a healthy cell. The
lowest-numbered failed cell is steered to the dump for good, and code height h turns on the first h
of the other 15 cells in the order 1 to 16. With no failed cell u16 stays on the dump, and its word
is still read out. The mean that becomes the gain change is taken over the 15 serving cells and the
L-DAC. Two or more failed cells, or an L-bit search at the limit, raise the fail bit: the part is
then to be rejected, although the lowest failed cell is still taken out.

====================== ===== ======================================================================
Status                 Bits  Meaning
====================== ===== ======================================================================
replaced cell          5     the unary cell taken out, 1 to 16; 0 when no cell failed
fail                   1     two or more unary cells failed, or an L-bit search ended at the limit
====================== ===== ======================================================================

The repair sees what the search sees: a defect in a cell's source, cascode or bus path. An open
out switch or a dead driver leaves the cell's bus current as it was, so the search does not find it
and the repair cannot replace the cell; such a part shows a missing code step at test. A defect in
L bit 0 or 1 or in the dummy moves every unary cell's correction by about 16 LSB, so every unary
cell fails and the fail bit reports it.

Test mode
---------

While ``test`` is high and no calibration runs, each rising edge of ``sclk`` moves ``sdo`` to the
next bit of a frame of 186 bits: the 20 search words, L bit 2 first, then L bits 3 to 5 and unary
cells 1 to 16, and then the repair status. Each word is 9 bits of two's complement, MSB first, and
one count is half a C-DAC unit (5 nA). After the 186th bit the port starts again at the first bit.
``sclk`` is sampled by ``clk`` through a synchroniser, so the tester's clock must be slow against
``clk``.

=========== ====== ===========================================================================
Frame bits  Count  Content
=========== ====== ===========================================================================
0 to 179    180    search words of L bits 2 to 5 and unary cells 1 to 16, 9 bits each, MSB first
180 to 184  5      replaced cell, MSB first, 0 for none
185         1      fail
=========== ====== ===========================================================================

======================================= ============ ===========================================
Parameter                               Clock cycles Note
======================================= ============ ===========================================
``sclk`` high time, minimum             3
``sclk`` low time, minimum              3            fastest ``sclk`` 166 kHz at 1 MHz ``clk``
``test`` low before a rise, minimum     3
first bit valid after ``busy`` falls    1
next bit valid after a rising ``sclk``  4            held until the next rising ``sclk``
======================================= ============ ===========================================

A tester raises ``test``, waits for ``busy`` to fall (860 us), and reads ``sdo`` just before each
rising edge of ``sclk``. A whole read at the fastest ``sclk`` takes about 1.1 ms. With ``test`` low
or ``busy`` high, ``sdo`` is low.

Curves
------

Each plot is drawn by ``doc/plots.py`` from the folders of the clean-clone CI run named under
Electrical characteristics.

.. figure:: inl.png

   Calibrated INL and DNL of mismatch sample 1 at each corner, transistor sweep of all 1024 codes on
   the extracted array with the model's words from the same run's cell currents.

.. figure:: step_tt.png

   Zero to full-scale step at tt into the stand-in for the LED driver's PMOS diode mirror, extracted
   array, with the controller's correction path in d_cosim. The spike of a few nanoseconds at the code
   change is the charge of the switches' gates.

.. figure:: compliance.png

   Full-scale current against the output voltage at ss_cold (1.62 V, 0 C), extracted array.

.. figure:: yield.png

   Calibrated INL and DNL of the model over 10,000 fixed-seed samples at each corner, on the cell
   spread, comparator offset, noise estimate and hz capacitance of the cells bench's sample 1. The
   noise is the preamp's and the equalise switch's alone, without the current noise that hz
   integrates from the cells, the mirror and the sinks. The dashed lines are the limits of the
   specification.

.. figure:: layout.png

   The drawn array, 310 by 533 um: unary cells in the outer columns, L bits, dummy and C-DAC
   common-centroid in the middle columns, cascodes, switches and drivers above and below, and a ring
   of dummy units.
