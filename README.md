# Scitrim

Scitrim is a 10-bit self-calibrating current-steering DAC for the LED current of a wearable pulse
oximeter, on SKY130 at 1.62 to 1.98 V and 0 to 70 C. It sinks 0 to 40.92 uA into `out` in 40 nA
steps. Its current cells are small, so their raw matching is far from 10 bits; at power-up, or when a
tester raises `test`, it weighs each cell against the others with a 7-bit calibration DAC (C-DAC) and a
current comparator, and from then on adds a correction current to every code. A spare unary cell
takes the place of one that a defect has put beyond the correction's reach.

Every analog block is in transistors, the current-cell array with its C-DAC is drawn in Magic and
simulated from its extraction in every bench, and the controller is SystemVerilog taken through the
kit's stock OpenROAD flow. The datasheet is `doc/datasheet.rst`.

```
 iref -> bias --vbn,vcn--------------> array (16 unary, 6 binary, dummy, 7 C-DAC) --out--> LED driver
              --vbq (quarter)-------->   |dump -> vdd      |busa   |busb
              --vcp,vbc,pd----.          v                 v       v
                               '------> sense: crossbar, cascoded PMOS mirror, equalise, bus park
                                              |hz  |ref
                                              v    v
                                         comparator (preamp + StrongARM) --cmp-->.
 clk rst_n code[9:0] test sclk --> controller (rtl/) <--------------------------'
                                     |-> 70 select lines, pd, swap, eq, cmp_clk
                                     '-> sdo, busy
```

## Results

Each figure is the worst over the row's samples at that corner, from the clean-clone CI run recorded
under "Running it" (`signoff run signoff/scitrim.toml`). In every transistor bench the array is its
layout's extraction, with each cell's parallel units merged, and the bias, sense path and comparator
are their schematics with junction areas; signoff's own tables call such a run "schematic", because
three of the four blocks are. The linearity rows take 5 fixed-seed mismatch samples at each corner,
the search, cells and repair rows 2. A blank cell is a corner the row does not cover. `doc/results.py`
writes the table from the run's values.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| inl | at most 0.75 LSB | 0.3836 | 0.3275 | 0.3545 | extracted array |
| dnl | at most 0.5 LSB | 0.2838 | 0.3098 | 0.357 | extracted array |
| inl_stretch (stretch) | at most 0.4 LSB | 0.3836 | 0.3275 | 0.3545 | extracted array |
| model_agreement | at most 0.15 LSB | 0.008947 |  |  | model against extracted array |
| search_words | at most 1 code | 1 | 1 | 1 | extracted array |
| compliance | at most 1 LSB |  | 0.06939 |  | extracted array |
| settling | at most 5 us | 0.825 | 0.9923 | 0.4955 | extracted array |
| supply | at most 120 uA | 62.76 |  |  | extracted array plus OpenSTA on the controller's own synthesis |
| function_tt | at most 0.75 LSB | 0.06974 |  |  | extracted array |
| function | at most 0.75 LSB | 0.06974 | 0.1073 | 0.06694 | extracted array |
| startup | at most 32 us | 22.2 | 23.6 | 21.91 | extracted array |
| rtl_bench | at most 0 count | 0 |  |  | RTL in Icarus |
| rtl_reset | at most 0 count | 0 |  |  | RTL in Icarus |
| flow_slack | at least 0 ns | 0.1183 |  |  | routed controller, OpenSTA |
| flow_violations | at most 0 count | 0 |  |  | routed controller |
| search_l2 | at most 1 code | 1 | 1 | 1 | extracted array |
| drift_inl | at most 0.75 LSB | 0.3671 | 0.3036 | 0.3586 | model on extracted-array currents |
| drift_dnl | at most 0.5 LSB | 0.2826 | 0.3071 | 0.3493 | model on extracted-array currents |
| unit_current | at most 2 % | 0.9795 | 1.031 | 0.965 | extracted array |
| model_yield | at least 99.9 % | 99.96 | 99.93 | 99.97 | model on the cells bench's figures |
| cdac_margin | at least 0 C-DAC unit | 49.19 | 48.34 | 50.05 | model on the cells bench's figures |
| comparator_noise | at most 0.5 nA | 0.2396 | 0.2419 | 0.2533 | estimate from .noise, schematic comparator |
| repair_inl | at most 0.75 LSB | 0.3819 | 0.3081 | 0.2992 | model on extracted-array currents with one defect |
| repair_dnl | at most 0.5 LSB | 0.3037 | 0.3084 | 0.3396 | model on extracted-array currents with one defect |
| repair_flag | at most 0 count | 0 | 0 | 0 | model's rule on extracted-array currents with one defect |

The supply figure is the ngspice current at full scale plus the controller's power from OpenSTA on
the convert bench's own synthesis of the controller, without clock tree, at tt and 1 MHz with the
full-scale code held. At tt it is 58.7 uA from ngspice (41.8 uA of it the output) plus 4.0 uA for the
synthesised controller, 62.8 uA in all; the spare cell on the dump adds 2.55 uA to the analog part.
The flow bench gives the routed controller 10.6 uA at the same activity, which would make 69.4 uA. The raw INL of the same samples, from the
model on each run's cell currents, was up to 0.69 LSB, and the raw DNL up to 0.80 LSB. The drift rows take the words
at the corner's temperature and the cells 20 C toward the middle of the range (47 C at tt, 20 C at
ss_cold, 50 C at ff_hot). The unit current is scaled to the 1 uA that its row names from the current
that the bench's source drives into `iref` (1.010 to 1.015 uA). The stretch goal of 0.4 LSB is met
in all 15 samples with the noiseless words that the model gives the linearity bench (0.384 LSB at
worst, at tt). With the words of the full calibration on transistors it was missed at ss_cold:
0.402 LSB in sample 2, from the model on that sample's cell currents (`runs/calibrate/`). It gates
nothing. No healthy sample of the linearity or cells benches replaced a cell or raised the fail bit.

The cells bench measures, in one deck a sample, 64 unary cells, 128 unit cells and 128 C-DAC units
cut to their source, cascode and out switch, and 16 comparators, each instance with its own
mismatch draw. The model then calibrates 10,000 fixed-seed samples drawn with that corner's spreads,
comparator offset and noise estimate, and gives model_yield, the 99.9th percentiles of INL and DNL,
and the C-DAC range that the corrections need at 4 sigma. That noise is the preamp's and the
equalise switch's alone; it leaves out the larger current noise of the cells, the mirror and the
sinks, which `hz` integrates with the signal. The model's samples include the spare with
its own mismatch draw, and a sample that raises the fail bit counts as lost. The yield is at least
99.93% at every corner, the 99.9th percentiles are at most 0.62 LSB of INL and 0.49 LSB of DNL, and at
least 48.3 C-DAC units are left on either side at 4 sigma. The DNL percentile sits close to its 0.5 LSB limit, so the yield has
little margin. The comparator's offset sigma came out at 7.9 to 10.5 mV over 16 instances, twice the
review's figure from a single sample; the swapped searches cancel it to first order, and the model
draws each sample's offset from it.

The repair rows come from the repair bench, which writes two copies of the extracted array for each
run: in one a unit source of u4 is shorted drain to source, in the other the cascode of u11 is
opened. The model searches each copy's transistor cell currents and applies the repair rule. In every
sample both searches of the defective cell ended at the C-DAC's limit, the copy's status named that
cell with the fail bit low, and no healthy cell was taken out. The rows give the calibrated INL and
DNL of the repaired DAC from the model on each copy's output-side currents, the worse of the two
copies. `runs/repair/README.md` says why these two cells and why one reference deck serves both
copies.

The controller rows come from the RTL in Icarus and from the kit's stock OpenROAD flow at its slow
and fast corners with a 5% derate. It has 0.118 ns of hold slack at the fast corner and 296 ns of
setup slack at the slow one, with no routing or antenna violation. Its self-checking bench made no
failure in 211,163 checks, among them the repair's known-answer cases, the correction on the first
cycle after `busy` falls after a reset and after a `test` edge, and a reset and a `test` edge during
the sums; its reset test found no unknown output. The routed controller against the aims of the
plan, from the same run's flow bench:

| Figure | Aim | Routed, with the spare cell | Before the spare cell | Before the sums unit |
|---|---|---|---|---|
| cells, well taps included | at most 2,500 | 4,448 (1,403 taps) | 3,798 (969 taps) | 7,701 |
| cell area, die | | 39,568 um2, 330 by 330 um (0.109 mm2) | 36,546 um2, 0.077 mm2 | 63,620 um2, 0.146 mm2 |
| current at 1 MHz, code held, OpenSTA at tt | at most 10 uA | 10.6 uA | 9.45 uA | 28.2 uA |
| flow CPU | at most 10 core-minutes | 22.2 core-minutes | 33.1 core-minutes | about 43 |

The current is an upper bound, because OpenSTA opens the clock gates for part of the cycles. The
repair's limit flags, status and serving-cell sums added about 210 logic cells. The flow now runs
at 30% utilisation instead of 40%, because at 40% the router held one short for nine iterations and
took 75 core-minutes (`doc/failures.rst`, "Router cost with the spare cell"); the larger die holds
1,403 well taps against 1,050 at 40%, and the routed current rose by 0.5 uA. All three aims are
missed.

![Calibrated INL and DNL at the three corners](doc/inl.png)

![Zero to full-scale step at tt](doc/step_tt.png)

The step shows a spike of a few nanoseconds at the code change, the charge of the switches' gates,
before the output settles. The plots are drawn by `doc/plots.py` from the CI run's folders, and
`doc/datasheet.rst` has the rest.

The corners that cross process, supply, temperature and passives, run outside CI, are in
`doc/corners.rst`: the bias starts within 23.2 us and full scale stays within 0.4% at all ten, and one
search word at a crossing without mismatch misses by one code at a zero-balance knife edge of 3.8
pA, which four recorded attempts show to be below what the transient resolves: the word follows
Newton's tolerance there. The idle cells' bus switches take 8 to 19 pA more from `busa` than from
`busb` at the locked corners and 14 pA at the crossing, mostly ngspice's gmin, and the model's mirror
offsets already hold it. The full power-up calibration on transistors,
`make -j3 calibrate`, is recorded in `runs/calibrate/`: with the spare cell, in all six samples,
two at each corner, all 20 words were within one code of the model's words from the same run's DC
currents, and the controller replaced no cell and kept the fail bit low, as the model did.

The repair on transistors, run outside CI, is in `runs/repair/`. `make -j3 repair` runs the search
engine in d_cosim on the repair bench's short copy (u4 with a unit source shorted), with the wake-up
and then the searches of u4 and of the spare: in all six samples, two at each corner, both searches
of u4 ended at the C-DAC's limit, the engine raised its flag, and the spare's word was within one
code of the model's. `make repair_calibrate` runs the whole calibration of the same copy with the
controller in d_cosim; at all three corners, in both samples, all 20 words were within one code of
the model's and the controller took out u4 with the fail bit low, as the model did.

## How it works

In normal operation code bits 9 to 6 set how many unary cells (64 LSB each) steer to `out`, and bits
5 to 0 set the binary L-DAC. The C-DAC steers its correction word to `out` and the rest to the dump,
which is `vdd`. The correction word is 64 plus the stored words of the active cells, rounded once to a
C-DAC unit (10 nA), so the output carries a constant 16 LSB that the endpoint fit removes.

A calibration weighs L bits 2 to 5 against the bits below them plus a one-LSB dummy, then each unary
cell against the whole L-DAC plus the dummy. The two sums meet at a cascoded PMOS mirror. A crossbar
chooses which sum feeds the mirror's diode (`ref`) and which one the high-impedance node `hz`; the
comparator reads the sign of the difference after `hz` has integrated it for 0.5 us. Each cell is
searched twice with the crossbar swapped, and the sum of the two results cancels the mirror's gain
error, the comparator's offset and the equalise switch's charge to first order. Each search returns the
centre of its final bracket, so the word is not biased toward zero. The word arithmetic is described in
the model, `model/scitrim_model.py`, and matches the RTL bit for bit.

The controller runs a calibration after the release of `rst_n` and after each rising edge of `test`:
L bits 2 to 5, then unary cells 1 to 16, then the sums, 860 cycles in all (860 us at 1 MHz). Every
calibration starts with a 64-cycle wake-up with the first cells parked on the buses and the equalise
closed, and while `pd` is high the buses are held at a replica of `ref`. After the last search a
sums unit applies the repair rule and makes, one addition a cycle, the stored words of L bits 2 to
5 and the prefix sums P_h of the centred words of the first h serving unary cells (77 cycles). A code's correction is then 64 plus P_h plus the
words of its set L bits 2 to 5, and it reaches the array one clock after a code change. `busy` is high
until the last sum is written, so the first code after a calibration gets its full correction, and
a code change waits until then. The registers that only a calibration writes are clocked through the
kit's clock gate, so in normal operation only the code and correction registers see the clock.
While `test` is high the tester reads the 20 words and the repair status out of `sdo` with `sclk`,
L bits first, 186 bits in all.

Calibration takes out mismatch, not a defect: a shorted unit source or an open cascode leaves a unary
cell far beyond the 16 LSB that the C-DAC reaches either side of mid-code. Every calibration
therefore also searches a spare, u16, drawn like the other unary cells. A unary cell fails when
either of its searches ends at the C-DAC's limit or its correction before centring lies outside
+-40 C-DAC units (10 LSB, where mismatch needs about 2.5). The lowest failed cell goes to the dump
for good, code height h turns on the first h of the remaining cells in the order 1 to 16, and the
mean is taken over the 15 serving cells and the L-DAC; with no failed cell u16 stays on the dump. Two
failed cells, or an L-bit search at the limit, raise a fail bit. The frame ends with the replaced
cell's index and that bit. An open out switch or a dead driver leaves the bus current as it was, so
the search cannot see it, and the datasheet says so.

Every current source is the one unit device, an nfet_01v8 of W=2 L=12 at 40 nA. A unary cell is 64
units, an L bit 2^k units, and a C-DAC bit 2^k units at a quarter of the density on `vbq`. The kit's
model bins give other widths and lengths another current and another temperature slope, so only
devices of one size hold the unary-to-binary ratio that the words assume when the temperature moves
after calibration. The bias is built the same way. `iref` flows into 25 units, a cascoded copy of them
feeds a PMOS mirror of unit-built devices, and that mirror feeds a 200-unit diode at 8 uA for `vbn`
and a 100-unit diode at 1 uA for `vbq`, so the unit current follows iref/25 at every corner within
the mismatch of the reference and the mirror (the unit_current row below). The large `vbn`
diode charges the gates of about 1,250 units at start-up eight times faster than `iref` could. While
`vcn` is still low the reference branch carries nothing, its node rises and a small device pulls the
PMOS mirror on; once the branch takes `iref` the device is off.

## Layout

![Drawn array](doc/layout.png)

`layout/scitrim_array.tcl` draws `scitrim_array` with Magic's device generators and painted wires,
and `make layout` writes it to `build/layout`. The array is 310 by 533 um (0.165 mm2), of which the
source array with its ring of dummy units is 286 by 317 um. Unary cells fill the outer columns. The L
bits, the dummy and the C-DAC bits sit in the four middle columns in pairs placed point-symmetric about
the centre, and cascodes, switches and local drivers are in bands above and below. `doc/layout.md`
describes the floorplan and gives the extracted wiring capacitance of each line.

Magic's extraction has one line for each of the 2,354 drawn devices. `make extracted` merges the units
of each cell, which are exactly in parallel, into one line with `mult=N m=N` and drops the shorted
dummies, which leaves 707 devices and all of the extracted capacitance. signoff matches that netlist
against the schematic, and `signoff/scitrim.toml` simulates it in every bench. The kit scales a device's
mismatch by 1/sqrt(mult), so a merged cell draws the same spread as its units one by one.
`signoff/scitrim_array.toml` signs off DRC, LVS, the extraction and the compliance row on Magic's own
netlist.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 1.00 uA reference current into the pin |
| out | out | DAC current sink, compliance 0.6 to 1.2 V |
| clk | in | 1 MHz controller clock |
| rst_n | in | active-low reset; its release starts the power-up calibration |
| code[9:0] | in | DAC code, straight binary |
| test | in | a rising edge starts a calibration; while high, `sclk` shifts the words out of `sdo` |
| sclk | in | tester shift clock, at most clk/6 |
| sdo, busy | out | serial search words and repair status; high while a calibration runs |

The analog top, `spice/scitrim.sp`, takes the controller's 70 select lines and `pd`, `swap`, `eq` and
`cmp_clk`, and returns `cmp`. Its leaf blocks are `spice/scitrim_bias.sp`, `spice/scitrim_array.sp`,
`spice/scitrim_sense.sp` and `spice/scitrim_cmp.sp`. `doc/controller.rst` describes the controller,
its registers, the serial timing and what happens on a code change, a `test` edge or a reset during a
calibration.

## Files

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks and the analog top |
| `layout/` | the array's Magic script, the merge of its parallel units, the picture script |
| `rtl/` | the controller: top (`scitrim_controller`), sequencer, search engine, word store with the serial port, sums unit, correction path and select lines, clock gate, synchroniser; `clock_gate_model.sv` is the gate's simulation model, which the flow leaves out |
| `model/` | the Python model: swapped search with comparator offset and noise, words, correction, INL and DNL by endpoint fit, and the yield over many samples |
| `benches/` | the sign-off benches (decks and commands), their measurements, and the bench wrappers for d_cosim |
| `flow/` | the controller's configuration and constraints for the kit's stock OpenROAD flow |
| `tests/` | tests of the model, the RTL against the model, and the benches' measurements; the planted faults |
| `signoff/` | the sign-off configurations, the locked rows and the pending list |
| `runs/` | the crossed corners, the full calibration and the repair on transistors, run outside CI, and the attempts at rows once missed |
| `doc/` | the datasheet, the controller, the design review, the crossed corners, the layout and the design failures |

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, Icarus Verilog, Verilator, Yosys, OpenSTA, Magic, Netgen and KLayout and the SKY130 kit under
`$PDK_ROOT`. Only a run
of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs every bench at the typical corner side by side on the machine's cores, and prints the results table and the time it took |
| `make test` | runs CI: the layout and its extraction, then the tests and `signoff run` on `signoff/scitrim.toml` and `signoff/scitrim_array.toml` side by side, then prints their logs and the pending list |
| `make check` | the tests alone |
| `make layout` | draws the array into `build/layout` |
| `make extracted` | extracts the array and merges its parallel units |
| `make picture` | redraws `doc/layout.png` |
| `make plots` | redraws the datasheet's curves from the last `make test` or `make signoff` run |
| `make -j3 calibrate` | the full power-up calibration on transistors at the three corners, outside CI (`runs/calibrate/`) |
| `make -j3 repair` | the transistor searches of the shorted cell and of the spare on the repair bench's short copy at the three corners, outside CI (`runs/repair/`) |
| `make repair_calibrate` | the whole power-up calibration of the short copy, controller and all, at tt (set REPAIR_CALIBRATE_CORNERS for more), outside CI (`runs/repair/`) |

The controller runs inside ngspice through d_cosim, built by Verilator. We use Verilator rather than
Icarus because ngspice's Icarus bridge stalled on our benches (see `doc/failures.rst`).

The last CI run, `.ci/run` on a clean clone with an empty HOME on an 8-core machine, beside
`../shared` so that signoff compared the lock, ran at commit 5bd1865; the commits after it change
only documents. It ended with SIGNOFF PASS for both `signoff/scitrim.toml` (24 of 24 rows, 4 of 4
planted faults, the lock) and `signoff/scitrim_array.toml`, and 443 tests passed. It printed
`CI time: 1126 s wall, 6063 s CPU (user plus system), 101 core-minutes`. The runs at 6ac47bf and
c964d25, with the same circuits, benches and model, printed 1208 s and 108 core-minutes and 1166 s
and 105, and the one at 1b51a31 with the flow on one thread 2963 s and 222. Every figure of the
results table came out the same, to the digits shown, in all four.

The last three runs are within the budget of 150 core-minutes, which a 2-core machine needs to finish
within a landing's 120 minutes, and took about 20 minutes of wall time on 8 cores. The benches did
the same work as at 1b51a31, apart from the flow's threads: at c964d25 and 6ac47bf each sweep deck
took 136 and 138 s of CPU against 339 s then, and every other transistor deck 40% to 50% of its CPU
then, so most of the fall is the machine. CPU time on this kind of machine follows the host, and a
run as slow as the one at 1b51a31 would again take about 220 core-minutes for the same work. `python3 doc/cost.py build`
tabulates a run's CPU from its own logs, and `doc/failures.rst` ("CI cost" and "CI cost with the
spare cell") has the tables. In the run at c964d25 the fifteen 1024-code sweeps that the linearity
rows ask for took 34 core-minutes and their operating points 12, the six search transients 11, the
controller's flow 15, the cells bench and its planted fault 11, and the repair bench 4. Each code of
the sweep costs about 17 time points, most of them the time step regrowing after the ramp; a DC
sweep with the buses held took half the Newton iterations at tt but fell back to gmin stepping at
ss_cold. Six recorded attempts (`runs/attempts/`, ci_core_minutes) cut what they could without
easing a check, and `signoff/pending` keeps `ci_core_minutes` with these runs' figures.

Until c964d25 the controller's flow set the wall time. signoff sets `OMP_NUM_THREADS=1` for its
benches, which the flow's `nproc` followed, so the flow routed on one thread, started after the
linearity and search runs and ended CI alone. It now takes four threads on any machine, which gives
the same routed DEF byte for byte (`doc/controller.rst`, "Flow"); in the run at c964d25 it began
528 s into the main sign-off and ended at 913 s, and the planted faults then took 204 s.

`make` ran on a clean clone of 1b51a31 with an empty HOME in 30 minutes on 8 cores, 29 of them for
the benches, which it runs side by side, and 100 minutes of CPU; every row it printed at tt was met.
The controller's flow set its time in that run, on one thread; it now takes four.
