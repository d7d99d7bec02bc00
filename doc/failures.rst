Design failures
===============

Each failure met while building the design, with its cause and fix.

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

Code sweep stalled on the parked buses
--------------------------------------

The 1024-code DC sweep spent most of its Newton iterations on nodes that barely move between codes.
A code change flips only digital nodes in the driven cells (select line, inverter, NOR, switch gates);
the switch drains move by 10 mV and ``out`` by a few mV. We toggled ``l0`` alone twenty times at
ss_cold, seed 1, and counted Newton iterations with ``rusage``, the first operating point included
(it alone takes 799 on the whole top):

=====================================================  ==========
deck, 21 points                                        iterations
=====================================================  ==========
whole analog top and LED stand-in                      11,850
same, ``out`` held by a source                         8,974
same, ``x1.busa`` and ``x1.busb`` held by sources      831
same, ``out`` and both buses held                      390
the ``l0`` cell alone, ideal bias, ``out`` held        317
=====================================================  ==========

With the buses held a toggle costs a few iterations, so they are where Newton stalls. A failing
point leaves the buses, ``ref``, ``hz``, the park node, ``out`` and the ``d`` and ``x`` nodes of
the switched cells still moving by tens of mV in its last iterates. The buses hang on the
powered-down sense path (park diode at 160 nA, crossbar) and come back only after hundreds of
iterations, or not within itl2, so a quarter of the codes fell back to gmin stepping. Holding each
code twice, so that each new code starts from the last solution without ngspice's linear
extrapolation, did not help.

The sweep is now a transient (``benches/spicedeck.py``, held steps). Each code is one step: the
changed select lines ramp over 200 ns through the same 2 kOhm, and the code is held for 200 us with
gear integration and trtol=100. The node capacitances keep every Newton iterate close, so a time
step takes two to four iterations. The hold is long because each large code change kicks ``vcn``
and ``vbn`` and the bias loop rings for about 10 us at ss_cold: a 2 us hold left errors up to 1.3
nA after the unary steps. The bench reads each code at the end of its hold, where ngspice lands on
the breakpoint, and fails if the current moved by more than 10 pA over the last time step. The
cell-current decks of ``benches/cells.py`` hold their steps the same way: the first of them at
ss_cold, sample 2, took 10,351 iterations with 12 gmin fallbacks as a DC sweep and 4,483 as held
steps (45 s against 23 s of analysis, run side by side), and its cell currents moved by at most
0.014 nA. No deck has a time limit in seconds any more; each ends at its stop time or at ngspice's
iteration limits.

Every code's current agrees with the DC sweep within 0.003 nA at ss_cold (both samples) and 0.014 nA
at tt, and the bench prints the same INL and DNL. The gain is smaller than we aimed for:

=========  ==========  ==========================  ========================
corner     sweep       iterations a code           ngspice analysis time, s
=========  ==========  ==========================  ========================
ss_cold    DC          235 (255 gmin fallbacks)    1084
ss_cold    held steps  74                          400
tt         DC          95 (54 gmin fallbacks)      534
tt         held steps  75                          452
=========  ==========  ==========================  ========================

Each figure comes from the sweep deck that ``signoff sim signoff/scitrim.toml linearity --corner
ss_cold --samples 2`` wrote for sample 1 (``calibrated.sp``), run again as ``ngspice -b`` with
``rusage all`` after the analysis; the tt decks use the same netlist, seed and correction words
with the tt header. CPU times vary by about 30% with the load of the machine, so the iteration
counts are the firmer figures. Each code takes about 19 time steps of two to four iterations: four
in the ramp, and the rest while the step grows from 10 ns back to 100 us, which ngspice allows only
by a factor of two a step.

Later trials on the first 50 to 128 codes of the tt deck of a CI run, each run beside its reference
with ``rusage all``, moved little. KLU took about a fifth less time for the same currents, and every
deck now uses it. Bypass saved a further quarter but let a held current move by up to 30 pA over a
step's last time step, so it stays off. A 2 us ramp took 21% more iterations and a 20 us ramp 62%
more; select lines driven by behavioural sources, with no breakpoint at the ramp, took 73% more.
Codes in Gray order flipped 170 select lines instead of 296 over 128 codes but saved only 7% of the
iterations, and reltol=3e-3 saved 6%. The time steps that regrow after each ramp set the cost.

Static sweep: cost of a linearity run
-------------------------------------

A linearity run took seven decks: ref, the LED curve, the cell currents, the mirror in each swap
state, the cell currents at the drift temperature, and the 1024-code sweep. Each deck spent about 30 s
of CPU reading and expanding the whole top before its first analysis: the ref deck with its analyses
cut out took 34 s of CPU on the loaded machine (``rusage all``: 3.8 s of loading and 77 s of wall time
in subcircuit and parameter expansion), while the six operating points of ref and the mirror and the
LED curve together took 4,760 Newton iterations, about 25 s. So the operating points now run in two
decks.

* ref and the mirror share ``reference``. Both want the sense path powered up; the bus that the mirror
  holds at ref is held through a resistor that alter switches between 1 Ohm and 1e15 Ohm. On tt sample
  2 both levels of ref came out as before to the six digits echoed, and the mirror's four currents
  within 1.2e-14 A.
* The LED curve, the cell currents and the cell currents at the drift temperature share ``cells``.
  The LED stand-in sits on a node of its own there, so its curve does not depend on what holds out and
  the buses; its voltages came out the same to the last digit written. ``option temp`` between the two
  transients keeps the mismatch draws: a unit device gave the same current to ten digits as a deck
  with ``.temp 47``. The bus block now comes last, so that the run at the drift temperature, which
  never used it, stops before it (58 held steps instead of 87). Every cell current agreed with the
  separate decks within 1e-5 nA.

We first put every measurement in one deck, out and the buses forced through such switched resistors
in the cell-current transient too. The operating points agreed, but that transient had spent more
than 4 minutes of CPU without finishing, against about 60 s with the sources on out and the buses,
so the transients keep their sources.

We also tried shorter holds for the codes that move neither a unary cell nor L bit 5 (992 of the
1024), since every other code moves at most 16 LSB of cells. On the first 64 codes of tt sample 2
they looked safe:

==========================================  ==========  ===========  ======================  ===========
holds                                       iterations  time points  largest last-step move  worst code
==========================================  ==========  ===========  ======================  ===========
200 us at every code (128 codes, per 64)    4,810       1,215        (reference)             (reference)
200 us at unary and L5 steps, else 20 us    4,075       968          3.4 pA                  0.0013 nA
same, abstol=1e-10                          4,051       967          3.5 pA                  0.0009 nA
200 us at unary and L5 steps, else 5 us      3,805       846          69 pA                   0.021 nA
==========================================  ==========  ===========  ======================  ===========

On all 1024 codes, though, holds of 20 us left a code that moves L bit 3 near full scale moving by
up to 38 pA over its last time step (tt samples 4 and 5, codes 936 to 1016), so the settling test
stopped two of the five runs; the others printed INL within 0.0004 LSB of the 200 us sweep. Holds of
5 us moved by 69 pA already in the first 64 codes, and a looser abstol left the iterations at about
four a time point. Every code still holds for 200 us. Each trial ran ``ngspice -b`` with ``rusage
all`` on sample 2's sweep deck from ``signoff sim signoff/scitrim.toml linearity --corner tt``, cut
to its first codes, and compared each code with the same deck at 200 us.

Each deck's CPU in seconds, the mean of the five samples, from ``signoff sim
signoff/scitrim.toml linearity --corner tt`` (and ``--corner ss_cold``) before and after, each run
beside others on 8 cores with load averages of 10 to 20:

====================================  =========  ========  ==============  =============
deck                                  tt before  tt after  ss_cold before  ss_cold after
====================================  =========  ========  ==============  =============
ref                                   39.6                 38.9
mirror, swap 0                        41.6                 39.1
mirror, swap 1                        43.8                 40.9
reference (ref and mirror)                       51.5                      46.3
LED curve                             38.3                 35.3
cell currents                         95.5                 84.3
cell currents, drift temperature      90.3                 88.7
cells (LED curve, both temperatures)             127.3                     127.3
operating points in all               349.1      178.8     327.2           173.6
sweep (the same deck)                 738.4      615.5     665.1           598.4
run                                   1087.6     794.4     992.4           772.0
====================================  =========  ========  ==============  =============

The operating points take half the CPU they took. The sweep's deck is unchanged, code for code the
same currents, so its 17% less at tt and 10% at ss_cold is the machine's load, which moves CPU times
by that much from run to run. Every figure that the bench printed, words included, came out the same
at both corners, apart from model_gap_lsb by at most 1.7e-7 LSB and drift_inl_lsb and model_inl_lsb
by 1e-6 LSB in one ss_cold sample. The sweep, still about 75 Newton iterations a
code, is now about three quarters of a run.

Sweep order and holds
---------------------

A code of the sweep costs about 19 time points, and 15 of them regrow the time step after the ramp,
one doubling at a time from about 11 ns to the 200 us hold. The sweep therefore visits the codes so
that each step moves one line of the code: within each unary height the L bits run in Gray order,
reversed at every other height, so a new height turns on one unary cell with the L bits at 32. A step
that moves a unary cell or L bit 5 still holds for 200 us; the others, which move 16 LSB at most,
hold for 50 us. We ran each sweep deck of ``signoff sim signoff/scitrim.toml linearity`` again by
hand with ``rusage all``, rewritten to the new order, and compared every code with the deck as it
was:

=================================  ==========  ===========  =========================  ===========
deck                               iterations  time points  largest last-step move     worst code
=================================  ==========  ===========  =========================  ===========
tt sample 4, 200 us every code     76,641      19,453       0.04 pA                    (reference)
same, new order, 50 us             68,214      17,471       0.65 pA                    4.6 pA
same, new order, 20 us             64,353      15,492       57 pA                      128 pA
ss_cold sample 1, 200 us           73,231      19,453       (not read)                 (reference)
same, new order, 50 us             63,227      17,471       1.3 pA                     6.1 pA
=================================  ==========  ===========  =========================  ===========

Holds of 20 us fail the settling test at the codes that move L bit 3 near full scale, as before. A
plain Gray order over all ten bits moves up to eight unary cells at once when the top bits change,
and with 50 us holds that step still moved by 50 pA. The new order takes 11% to 14% fewer iterations
a sweep.

The ramp sets the rest. On the first 128 codes of tt sample 1 (the same hand-run decks, with holds of
200 us unless named), a slower ramp takes fewer time points but more Newton iterations each, because
the drivers then switch inside longer steps, and a ramp shorter than ngspice's smallest breakpoint
gap restarts each step from a far smaller time step:

==============================  ==========  ===========
deck, 128 codes                 iterations  time points
==============================  ==========  ===========
ramp of 200 ns, as the bench    9,806       2,429
ramp of 50 ns                   9,916       2,683
ramp of 4 ns                    10,441      3,127
ramp of 1 ns                    12,030      3,513
ramp of 2 us                    12,416      2,018
ramp of 20 us                   17,695      1,825
Gray order over all ten bits    9,218       2,429
holds of 10 us                  8,518       1,794
==============================  ==========  ===========

Sweep as DC points with the buses held
--------------------------------------

Holding the parked buses had cut a toggle of ``l0`` to a few Newton iterations in the first DC trials
(see "Code sweep stalled on the parked buses"), so we tried the whole sweep as DC points once more.
A first operating point at code 0 found where the parked sense path leaves the buses, two sources
took that voltage through 1 Ohm, and ``dc`` stepped an index node through the visiting order, each
select line a behavioural source of the index. We ran it by hand on the sweep decks of the
clean-clone CI run at 1b51a31 (``runs/attempts/ci_core_minutes_6.md``).

At tt sample 1 the held sources carried under 1 fA at every code, and the DC sweep took 33,680
iterations and 60 s of CPU against 68,426 and 117 s for the bench's transient. Newton's default
reltol left two codes 74 pA off; at reltol 1e-4 every code of the transient was within 4.4 pA of the
DC points, for the same iterations. At ss_cold sample 1, though, 30 of the first 64 codes ran past
itl2 and fell back to gmin stepping, and still did with itl2 = 1000, gmin = 1e-10 or rshunt = 1e12,
so no floating node is to blame. Taking the comparator or the sense path out of a copy of the
netlist, or holding the bias lines as well, still left about half of the first 63 steps restarting
from a fresh operating point. With bypass, ff_hot sample 4 and ss_cold sample 1 each landed on a
false solution at some codes. The sweep stays a transient.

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

Unit current off by more than 2% with the old bias
--------------------------------------------------

With the unary cells already built of 64 units but the bias still on its short devices (W=14.6 L=3
for vbn), the linearity bench gave a unit current of 38.86 to 39.00 nA at ss_cold (2.5 to 2.8% low)
and 40.77 to 40.89 nA at ff_hot (up to 2.2% high), and 40.13 nA at 27 C against 39.47 nA at 47 C at
tt (``signoff sim signoff/scitrim.toml linearity --samples 2``, two samples a corner). The reference
device sat in another model bin and at another length than the cells, so it tracked them only to a
gain that moved with process and temperature. The bias is now built of the unit device, 25 units for
iref and 200 and 100 for the vbn and vbq diodes, all at the cells' cascode density, and the full-scale
current of the compliance bench stays between 41.05 and 41.22 uA over the crossed corners.

Unit current spread through the bias's PMOS mirror
--------------------------------------------------

The first unit-built bias copied the reference into the vbn diode through a PMOS mirror of 4 and 32
units of W=2 L=4. In the first clean-clone CI run its linearity samples gave a unit current of 39.69 to
41.33 nA over five samples at tt and three at ss_cold, up to 3.3% from 40 nA, from the cell-current
decks of the run (the run was stopped before it printed its rows). The small PMOS diode set the spread:
a 12-seed run of that mirror alone gave a ratio sigma of 1.56%. With W=2 L=16 units the sigma fell to
0.46%, but at ss_cold the bias then settled with vcn at 0.53 V instead of 0.84 V and the start-up
took 50 us, because the lower vbp starved the reference copy's cascode. The mirror is now 16 and 128
units of W=2 L=8 at half the density (0.64% sigma in the same 12-seed run), which keeps vbp above its
old level at ss_cold and starts within 23.5 us at the three corners. In the clean-clone CI run that
followed, the unit current still missed 2% in four of fifteen samples (2.42% at worst, at ff_hot), so
the row stayed in ``signoff/pending`` with its attempts under ``runs/attempts/``.

Those samples also sat about 1.3% above the nominal unit current of the compliance bench, which we
could not explain at first. The cause was the bench, not the bias. Every command bench drives
``iref`` from a 1 uA source with 100 MOhm from ``vdd`` in parallel, so the pin takes 1.0104 to
1.0148 uA over the corners, while the compliance deck's 100 MOhm goes to ground and takes about 0.5%
away. The cell-current deck now writes the pin current, and the unit_current row scales the unit
current to the 1 uA that it names. The worst samples of that run then come to 0.92% at ff_hot
(``signoff sim signoff/scitrim.toml linearity --corner ff_hot --samples 4 -j 2``), and the row left
the pending list.

Spread deck stalled on subcircuit expansion
-------------------------------------------

The first deck of the cells bench held 100 unary cells, 200 unit cells and 200 C-DAC units of the
array's schematic, each with its switch drivers, about 12,000 kit devices. It ran for more than five
minutes without reaching its operating point, and a timed copy showed why: ngspice's subcircuit and
parameter expansion grows with the square of the kit devices in a deck (7 s for 20 unary cells,
18 s for 10 cells of each kind, 64 s for 20 of each), while the operating point itself took about
1 s. The deck now holds 64 unary cells, 128 unit cells and 128 C-DAC units cut to the source, cascode
and out switch of the schematic, about 1,000 devices, and runs in about 35 s. The comparator deck
holds 16 instances for the same reason.

Word arithmetic too large for one flattened synthesis
-----------------------------------------------------

With the whole controller in place, the word arithmetic fed the correction path directly, so the
chained L-bit sums, the unary mean and the adder that sums up to 21 stored words for each code formed
one combinational block. Flattened, Yosys's ABC ran for more than ten minutes on it without
finishing, both in the synthesis that the supply row's power needs and in the flow. The stored words
are now registered after the word arithmetic (304 flip-flops more, and ``busy`` stays high two cycles
longer so that the registers hold the new words before the lines return to ``code``), and the flow
synthesises each module on its own (``SYNTH_HIERARCHICAL``). Synthesis then takes under a minute.

Gated registers kept no reset in Verilator
------------------------------------------

With the clock gates in place, the controller bench passed in Icarus but failed from the first cycle
when built with Verilator (``verilator --binary --timing``): ``pd`` was low while idle and the
power-up calibration never started. Verilator starts every variable at zero and sees no falling edge
on a reset that is low from time zero, so the reset branch of a register runs only on a clock edge,
and the gates of the sequencer and the engine were closed in reset. Those registers reset to ones
(``pd``, ``eq``, the sequencer's first state), so zero was wrong. The gates of the sequencer, the
engine and the serial port now open while the synchronised reset is low, which costs nothing in
normal operation; the data registers reset to zero and need no such path. The same build then made
67,515 checks with no failure.

The flow's area script made more cells
---------------------------------------

For the smaller controller we first set ``ABC_AREA = 1``, expecting fewer cells at 1 MHz. The stock
synthesis then gave 3,106 cells against 2,600 with the default script (``make synth`` on the same
RTL), because its area script maps to many two-input gates and buffers. The default stays.

Router cost of the smaller controller
-------------------------------------

The smaller controller did not make the flow proportionally cheaper. With 3,079 placed instances
(600 of them well taps) at 65% utilisation and a placement density of 0.75, one flow run on one
thread (``NUM_CORES=1 /usr/bin/time -v signoff sim signoff/scitrim.toml flow --corner tt``) spent
2.5 CPU-minutes up to clock tree synthesis, 7.9 in the pin access before global routing, 8.1 in the
pin access that detailed routing repeats, and then 9.5 and 8.1 CPU-minutes in the first two detailed
routing iterations, which left 2,589 and then 1,380 violations, most of them met1 shorts. We stopped
it there. A run at 40% and 0.6 on two threads had left 1,854 violations after its first iteration;
the same on one thread routed clean in six iterations, 36.0 core-minutes for the whole flow. At 40%
and 0.5 the bench's run routed clean in five iterations, 29.5 core-minutes in all, which is the
configuration now, still three times the aim of 10.
On this machine, loaded by other runs, the pin access of the same design took between 4.2 and 7.9
CPU-minutes, and mapping to a short list of 40 cells (68 distinct placement patterns instead of 182)
made it no faster (5.8 CPU-minutes), so that list was dropped.

Router cost with the spare cell
-------------------------------

With the spare cell and the repair the controller has 4,085 routed cells (1,050 of them well taps)
against 3,798, and the flow (``NUM_CORES=2 signoff sim signoff/scitrim.toml flow --corner tt``, at
40% and 0.5 as before) took 75.1 core-minutes by the sum of its step logs, against 29.5 on one
thread before. Global routing took 8.2 of them and detailed routing 63.7 (33.5 minutes on two
threads). Detailed routing was down to 5 violations after its fifth iteration, but one or two, in
the end one met1 short, then held through nine more iterations before they cleared; the antenna repair
then added two diodes, and the route after them took four more iterations. The row is met (no
violation, 0.1027 ns of hold slack at the fast corner), but the flow now misses its aim of 10
core-minutes by more than seven times, and the routed controller draws 10.06 uA against the aim of
10 uA.

We then ran three trials side by side, each ``NUM_CORES=2 signoff sim signoff/scitrim.toml flow
--corner tt`` on a copy with one change to ``flow/config.mk``:

============================================ ============= ========= ============ ==========================
Change                                       CPU (time -v) Cells     Current      Detailed routing
============================================ ============= ========= ============ ==========================
``OR_SEED = 2``                              78.0 min      4,085     10.06 uA     the same layout as seed 1;
                                                                                  one violation held for
                                                                                  seven iterations
30% utilisation, placement density 0.4       52.1 min      4,448     10.60 uA     1,555 violations after the
                                                                                  first pass, cleared in
                                                                                  about ten iterations
``MIN_ROUTING_LAYER = met2``                 stopped       \         \            6,014 violations in the
                                                                                  first pass
============================================ ============= ========= ============ ==========================

The flow now runs at 30% and 0.4, which saves about 25 core-minutes of CI and as many minutes of its
wall time, since signoff runs the flow on one thread. It costs 363 more cells, nearly all well taps
on the larger die, and 0.5 uA more of routed current (an upper bound from OpenSTA), so the controller
still misses its aims of 2,500 cells, 10 uA and 10 core-minutes. Pin access alone takes about 7
CPU-minutes, and the antenna repair's two diodes make the router run it a second time.

Search bench too slow for CI
----------------------------

The search bench's transient, 200 us of the whole analog top with the wake-up and six searches in
d_cosim, cost 624 and 656 s of CPU for the two tt samples of ``signoff sim signoff/scitrim.toml search
--corner tt`` on a loaded machine, and each run paid about 250 s more for its operating-point decks.
Its 16,100 time points went to two things. The analog clock's 2 ns edges each forced about a dozen
short steps, and the 100 ns step limit added ten more a microsecond, even through the 64 idle cycles
of the wake-up. Each of the 215 clock edges of the searches cost about 55 steps more, while the select
lines, the drivers and the latch switch. The clock's steps were waste: the clock and the reset reach
only the RTL, through ``adc_bridge``. They now come from a ``d_source`` table with the same edge times
as the bridge gave them (``cosim.clock_table``), the step may grow to 1 us, and the run stops one cycle
after the last word instead of at 200 us. The wake-up then costs about ten steps in 10 us.

The searches' own steps barely moved with the usual settings. We ran each trial on the deck of tt
sample 1, as ``ngspice -b`` with the run's start-up file and ``.options acct``, two at a time beside
the other helpers' runs, and the short ones to 80 us, which holds the wake-up and the first five
comparisons. Steps counts every step tried, the rejected ones too:

=========================================  ======  ==========  ==========
trial                                      steps   iterations  CPU, s
=========================================  ======  ==========  ==========
bench as it was, 200 us, five nodes saved  19,812  66,484      689
digital clock, step limit left to ngspice  17,888  61,910      647
digital clock, step up to 1 us, 179.5 us   15,262  57,297      558
same, trtol 30, or itl4 30 or 100          15,262  57,297      536 to 585
same, 178.5 us                             15,261  57,294      504
same, reltol 3e-3                          10,329  43,635      394
same, reltol 1e-2                          6,181   27,156      260
to 80 us, digital clock, step up to 1 us   2,164   7,895       103
to 80 us, select line edges of 0.2 ns      1,984   7,076       98
to 80 us, abstol 1e-11 and vntol 1e-5      2,144   7,750       93
to 80 us, reltol 3e-3                      1,455   5,927       81
to 80 us, reltol 1e-2                      931     3,957       65
=========================================  ======  ==========  ==========

Neither trtol (30 and 100) nor itl4 changed a single step, so the steps are set by the bridges'
breakpoints, by d_cosim cutting back each step that passed a clock edge, and by Newton's tolerance,
reltol. Left to itself, ngspice limits the step to the 50 ns of tstep. Every full trial at tt gave the
words of the bench as it was. For reltol we also compared the comparator's input, ``hz`` less ``ref``
1 ns before each of the 48 latch clocks, against the run at the default: at 3e-3 it moved by 4 uV in
the median and at most 0.5 mV on an input of 11 mV; at 1e-2 every input moved by about 0.1 mV, and the
smallest, 0.03 mV at the last comparison of L bit 2, changed sign. Sharper select lines would change
the stimulus, so they stay at 2 ns.

Through signoff at reltol 3e-3, ``signoff sim signoff/scitrim.toml search --corner tt`` printed
these costs of the search deck, before and after, the two samples running side by side with the other
helpers' runs on the machine:

======  =========  ==================
sample  before, s  after, reltol 3e-3
======  =========  ==================
1       655.8      344.3
2       623.7      331.4
======  =========  ==================

Both tt samples gave the same words as before: u15 d1 = -1.5, d2 = +5.5, w = +4, l5 -1.5, +2.5, +1
and l2 -0.5, +1.5, +1 in sample 1, and u15 -10.5, +12.5, +2, l5 -7.5, +7.5, 0 and l2 -3.5, +3.5, 0 in
sample 2. At ss_cold (``--corner ss_cold``, 276 and 290 s) sample 2 gave the words of the old deck,
run by hand on the same operating points, but in sample 1 the first search of u15 came out d1 = -1.5
where the old deck gave -2.5 (w = +4 against +3; the model says +4). The same deck at the default
reltol gave -2.5 again, so the bench keeps ngspice's reltol and takes only the digital clock, the
1 us step limit and the earlier stop. At the default that deck gave the old words in tt sample 1 and
in both ss_cold samples (tt sample 2 ran only at 3e-3 and 1e-2). It saved a quarter of the CPU at tt
(504 against 689 s in the trials above) but nothing at ss_cold (389 and 423 s against 381 and 396 s
for the old deck on the same operating points, each pair run by hand a few minutes apart). What is left is about 55 steps at each of the 215
clock edges of the searches, where the select lines, their drivers and the latch switch, so the
search deck stays two to three times over the 3 core-minutes we aimed for.

Flow stopped under the project's make -j
----------------------------------------

``make`` runs the typical-corner benches side by side with ``make -j``. The jobserver flags in
``MAKEFLAGS`` then reached the flow's own make through signoff and the flow bench, so the flow ran its
stages side by side and stopped on a floorplan file that no stage had written yet. The flow bench now
starts the flow's make without the outer make's flags (``flow.flow_environment``).

Flow ran on one thread in CI
----------------------------

``flow/config.mk`` gave the flow ``nproc`` threads, but signoff sets ``OMP_NUM_THREADS=1`` for every
bench and ``nproc`` follows that variable, so under signoff the router ran on one thread. signoff
starts the flow after the fifteen linearity and six search runs, and in the clean-clone CI run at
1b51a31 it began 1,164 s into the main sign-off and took 1,401 s, ending about 18 minutes after every
other run; the planted faults, which wait for it, took the last 337 s. Pin access alone ran three
times (before global routing, before detailed routing and after the antenna diodes) at about 3
minutes each. The flow now takes four threads on any machine. Its routed DEF came out byte for byte
the same on one, two and four threads (``doc/controller.rst``, "Flow").

CI cost
-------

CI used 347 core-minutes at the last landing and has a budget of 150. We tabulate each run's CPU
from its own logs with ``python3 doc/cost.py build``: every command bench prints ``cost of deck
NAME: N s CPU`` for each ngspice deck, the flow's logs give each step's CPU, and ``make test``
writes the CPU of each of its three parts. The clean-clone run below (``.ci/run`` at the commit
before the README took its figures, 8 cores) printed ``CI time: 5024 s wall, 23080 s CPU (user plus
system), 385 core-minutes``. Its last 30 minutes, the flow's detailed routing and the planted faults,
ran beside a low-priority ``make`` on the same machine.

======================================  ============
part                                    core-minutes
======================================  ============
tests (pytest)                          1.0         
signoff run signoff/scitrim_array.toml  9.2         
signoff run signoff/scitrim.toml        373.1       
all parts                               383.3       
======================================  ============

===========================  ============
bench, decks and flow steps  core-minutes
===========================  ============
linearity                    197.0       
search                       64.6        
flow steps                   33.1        
cells                        24.4        
cells (faults)               20.5        
convert                      13.2        
rest of the main sign-off    20.2        
===========================  ============

==============  ==========  ====  ============  =======
bench           deck        runs  core-minutes  s a run
==============  ==========  ====  ============  =======
linearity       calibrated  15    153.45        614    
search          search      6     50.04         500    
linearity       cells       15    30.22         121    
cells           offset      6     15.38         154    
linearity       reference   15    13.32         53     
cells (faults)  offset      6     12.89         129    
search          cells       6     8.70          87     
convert         convert     3     6.27          125    
search          reference   6     5.88          59     
cells           spread      6     4.53          45     
cells           working     6     4.41          44     
convert         cells       3     4.17          83     
cells (faults)  spread      6     3.79          38     
cells (faults)  working     6     3.68          37     
convert         reference   3     2.73          55     
cells (faults)  noise       6     0.12          1      
cells           noise       6     0.12          1      
==============  ==========  ====  ============  =======

The rest of the main sign-off is the startup and compliance decks (plain decks, which print no cost
line), the d_cosim builds, the controller's synthesis in the convert bench, the model's yield runs and
signoff's own extraction and LVS of the array. The layout and its extraction before the tests took
about 2 core-minutes.

Before the cut. A clean-clone run of the code as it was, started at the same session, was lost after
65 minutes, when the shell that started it restarted; it had run on a machine loaded with twice as
many processes as cores. Its finished decks, with the helpers' runs of the same benches on the
loaded machine, give these costs a run, in seconds of CPU:

=============================  =====================================  ==========================================
part                           before                                 after (the run above)
=============================  =====================================  ==========================================
linearity, operating points    351 (ref, LED, cells, mirror twice,    174 (reference, cells)
                               cells at the drift temperature)
linearity, sweep               641 (two runs)                         614 (mean of 15)
search, operating points       about 260 (same five decks)            146
search, transient              624 and 656 (tt)                       500 (mean of 6)
flow                           43 core-minutes (last landing)         33.1 core-minutes, one thread
tests                          1.7 core-minutes                       1.0 core-minutes
array's sign-off               11.8 core-minutes                      9.2 core-minutes
=============================  =====================================  ==========================================

CPU time on this machine moves with its load: the sweep's deck, unchanged, took 391 s alone and 614
s with eight runs beside it, so the total of a run of the old code today would have been well above
the 347 of the last landing. Every figure that the benches print is the same as before except the
controller's (``doc/controller.rst``) and the search bench's cost.

Where the rest goes. The fifteen sweeps alone take 153 core-minutes, more than the budget. Each code
is one held transient step of about 19 time points of 3 to 4 Newton iterations: ngspice cuts the
step to a tenth at each breakpoint and lets it grow by at most a factor of two, and 70% of each
iteration goes to evaluating devices that do not move. Shorter holds, longer ramps, behavioural line
sources, Gray order, looser tolerances and bypass each failed the settling check or saved under 15%
(``runs/attempts/ci_core_minutes_1.md`` to ``_3.md``). The six search transients take 50
core-minutes, about 55 time points at each of the 215 clock edges of the searches. A budget of 150
needs the sweep's cost per code cut by about three times, or fewer codes swept on transistors, which
the locked rows do not allow.

CI cost with the spare cell
---------------------------

The clean-clone run with the spare cell and the repair bench (``.ci/run`` at 2455a59, 8 cores)
printed ``CI time: 6517 s wall, 29201 s CPU (user plus system), 487 core-minutes``, against 385
before. For its first 45 minutes two runs of ``make repair_calibrate`` shared the machine.
``python3 doc/cost.py build`` on that run:

===========================  ============  ===============
bench, decks and flow steps  core-minutes  run before
===========================  ============  ===============
linearity                    247.4         197.0
search                       77.3          64.6
flow steps                   39.2          33.1
cells                        28.2          24.4
repair (new)                 19.8
cells (faults)               19.1          20.5
convert                      16.1          13.2
rest of the main sign-off    21.5          20.2
===========================  ============  ===============

The sweep's deck took 761 s a run against 614, and every other transistor deck a fifth to a third
more. The array has one more unary cell, its drivers and 64 more units of junction and wiring, and
two runs beyond CI's own shared the machine for the first 45 minutes, so the two causes cannot be
told apart from this run. The flow runs at 30% utilisation (see "Router cost with the spare cell");
at 40% the trials took about 25 core-minutes more.

The next clean-clone run, at ad7c643 with the sweep's new order and holds (see "Sweep order and
holds"), had the machine to itself and printed ``CI time: 3444 s wall, 14696 s CPU (user plus
system), 245 core-minutes``:

===========================  ============  ===============
bench, decks and flow steps  core-minutes  run at 2455a59
===========================  ============  ===============
linearity                    123.3         247.4
search                       36.7          77.3
flow steps                   24.1          39.2
cells                        11.7          28.2
cells (faults)               11.6          19.1
convert                      7.7           16.1
repair                       7.7           19.8
rest of the main sign-off    13.1          21.5
===========================  ============  ===============

Every deck took about half its CPU at 2455a59, the decks we did not touch too: the search's
transient 280 s a run against 500 and the comparator offsets 68 s against 154. The sweep's new order
saves 11% to 14% of its Newton iterations, so most of the fall is the machine. CPU time on this kind
of machine follows its load: the same 128-code sweep deck took 31.7 and 48.6 s of analysis, run twice
one after the other on an idle machine. We therefore judge a change to a deck by its Newton
iterations and time points, and CI's core-minutes by more than one run.

The last clean-clone run, at 1b51a31 with the same benches, printed ``CI time: 2963 s wall, 13315 s
CPU (user plus system), 222 core-minutes``: linearity 111.2 (the sweeps 84.8, 339 s a run), search
31.7, flow steps 22.2, cells 12.8, repair 11.1, cells (faults) 9.1, convert 6.5 and the rest of the
main sign-off 10.0, with 5.5 for the array's sign-off and 0.9 for the tests. The sweeps alone take
more than half the budget.

The clean-clone run at c964d25, whose only change to the benches was the flow's four threads (see
"Flow ran on one thread in CI"), printed ``CI time: 1166 s wall, 6299 s CPU (user plus system), 105
core-minutes``. ``python3 doc/cost.py build`` on that run, against the run at 1b51a31:

===========================  ============  ===============
bench, decks and flow steps  core-minutes  run at 1b51a31
===========================  ============  ===============
linearity                    46.2          111.2
flow steps                   15.1          22.2
search                       14.4          31.7
cells                        5.5           12.8
cells (faults)               5.3           9.1
repair                       4.1           11.1
convert                      3.0           6.5
rest of the main sign-off    6.0           10.0
===========================  ============  ===============

Each sweep deck took 136 s of CPU against 339 s, the search transient 110 s against 235 s and the
cells deck of the linearity runs 34 s against 75 s, for the same figures. The machine, not the
benches, made the difference, so the budget holds on a host as fast as this run's and not on one as
slow as the run at 1b51a31. The array's sign-off took 3.9 core-minutes and the tests 0.7.

A second clean-clone run of the same code, at 6ac47bf, printed ``CI time: 1208 s wall, 6461 s CPU
(user plus system), 108 core-minutes``, with each sweep deck at 138 s of CPU.
