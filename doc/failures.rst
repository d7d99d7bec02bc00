Design failures
===============

Each failure met while building the first cut, with its cause and fix.

ngspice's Icarus bridge stalls
------------------------------

The convert bench's first transient, with the correction path in d_cosim under Icarus, made no
progress at all. A two-register test module showed the cause: the bridge stalls once two output
variables of the Verilog module change in the same time step. We now build the bench wrappers with
Verilator through vlnggen. The Verilator shim in turn builds its bit masks from a 32-bit integer, so
output bits above 30 came out wrong; each wrapper now has three 24-bit outputs, and the bench checks
their order in the generated header.

Mismatch draws depend on the deck
---------------------------------

The first measurement decks held the bias and the array alone, or the bias and the sense path
alone. ngspice draws each device's mismatch in the order of the deck, so those devices did not carry
the draws of the whole top that the sweep and the transient simulate, and the model's words belonged
to other cells. Every deck now holds the whole analog top first and the LED stand-in second, and
forces inner nets by their flattened names (``x1.busa``).

Cell currents read with the wrong sign
--------------------------------------

The first words were near -111 units for every unary cell, because the current of a voltage source
holding a sinking node reads negative and the bench took it as positive. The bench now negates it,
and the search bench's words agree with the model's.

Static sweep cost
-----------------

The first 1024-code sweep did not finish in 25 minutes. A DC point that flips a cell's drivers can take
a few hundred Newton iterations; past the default limit of 100, ngspice fell back to gmin stepping,
which cost several times more. A limit of 1000 helped the code sweep but made the cell-current sweep
far slower, since each gmin step could then spend the whole limit on a point that would not converge.
At 300 both sweeps take about 80 iterations a code and give the same currents. KLU and a Gray-code order of the codes gained less than 15%. We
sweep the calibrated DAC once per run and take the raw INL from the model on the same cells.

Sense path lost a small comparison after a large one
----------------------------------------------------

After an integration that drove ``hz`` to ``vdd``, the charge shared when the equalise switch closed
pushed ``ref`` up, and at 160 nA the bus cells could not pull it back within the 1 us of equalise. The
next comparison of 2.5 nA then saw an error of about 11 nA. A fixed sink of 12 unit cells (0.48 uA) now
stands on ``ref`` and another on ``hz`` while the sense path is on. Their mismatch appears as an
offset, which the two swapped searches cancel.

Some mismatch samples would not converge
----------------------------------------

Even with the iteration limit raised, the cell-current sweep of some mismatch samples took minutes, at
about 850 Newton iterations a point. The cause was ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``), which signoff's start-up file sets: under it the kit's mismatch draws come out
differently, and some draws made every point hard. The same deck without it took 28 seconds, and with
mismatch switched off the two modes agree to 1e-7. The command benches now run every one of their
decks with signoff's start-up file less that one line, so each deck of a run carries the same draws.
The plain decks (startup, compliance) still run under hsa.

The extracted array simulated four times slower
-----------------------------------------------

Magic writes one netlist line for each drawn device. For the unit-built array that is 2,243 devices,
213 of them shorted dummies, against 686 devices once parallel units are merged, and the start-up
transient at ss_cold took 4.5 minutes on it against 1.5 minutes on the merged netlist (30 us of the
same transient: 75 s against 20 s on the schematic). The capacitors add only about 15%. Units of one
cell share their gate, source and drain, so they are exactly in parallel. ``make extracted`` therefore
runs ``signoff extract`` and ``layout/merge_units.py``, which writes each group of parallel devices as
one line with ``mult=N m=N`` and drops the shorted dummies, and ``signoff/scitrim.toml`` simulates that
netlist through its ``extracted`` key. signoff matches it against the schematic and its capacitance
against Magic's before any bench runs. The kit scales a device's mismatch by 1/sqrt(mult), so a merged
cell draws the same spread as its units drawn one by one. The analog configuration,
``signoff/scitrim_array.toml``, still simulates Magic's own netlist.
