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
the search and cells rows 2. A blank cell is a corner the row does not cover. `doc/results.py`
writes the table from the run's values.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| inl | at most 0.75 LSB | 0.3827 | 0.4233 | 0.3926 | extracted array |
| dnl | at most 0.5 LSB | 0.3865 | 0.3467 | 0.3705 | extracted array |
| inl_stretch (stretch) | at most 0.4 LSB | 0.3827 | 0.4233 | 0.3926 | extracted array |
| model_agreement | at most 0.15 LSB | 0.009189 |  |  | model against extracted array |
| search_words | at most 1 code | 1 | 1 | 1 | extracted array |
| compliance | at most 1 LSB |  | 0.06938 |  | extracted array |
| settling | at most 5 us | 0.825 | 0.993 | 0.4975 | extracted array |
| supply | at most 120 uA | 59.89 |  |  | extracted array plus OpenSTA on the controller's own synthesis |
| function_tt | at most 0.75 LSB | 0.05449 |  |  | extracted array |
| function | at most 0.75 LSB | 0.05449 | 0.1068 | 0.06694 | extracted array |
| startup | at most 32 us | 22.15 | 23.48 | 21.83 | extracted array |
| rtl_bench | at most 0 count | 0 |  |  | RTL in Icarus |
| rtl_reset | at most 0 count | 0 |  |  | RTL in Icarus |
| flow_slack | at least 0 ns | 0.1008 |  |  | routed controller, OpenSTA |
| flow_violations | at most 0 count | 0 |  |  | routed controller |
| search_l2 | at most 1 code | 1 | 0 | 1 | extracted array |
| drift_inl | at most 0.75 LSB | 0.3922 | 0.4257 | 0.3958 | model on extracted-array currents |
| drift_dnl | at most 0.5 LSB | 0.379 | 0.3449 | 0.3774 | model on extracted-array currents |
| unit_current | at most 2 % | 0.9312 | 1.097 | 0.9193 | extracted array |
| model_yield | at least 99.9 % | 99.97 | 99.93 | 99.97 | model on the cells bench's figures |
| cdac_margin | at least 0 C-DAC unit | 48.67 | 47.8 | 49.57 | model on the cells bench's figures |
| comparator_noise | at most 0.5 nA | 0.243 | 0.2441 | 0.2548 | estimate from .noise, schematic comparator |

The supply figure is the ngspice current at full scale plus the controller's power from OpenSTA on
the convert bench's own synthesis of the controller, without clock tree, at tt and 1 MHz with the
full-scale code held. At tt it is 56.2 uA from ngspice (41.8 uA of it the output) plus 3.7 uA for the
synthesised controller, 59.9 uA in all. The flow bench gives the routed controller 9.45 uA at the
same activity, which would make 65.6 uA. The raw INL of the same samples, from the
model on each run's cell currents, was up to 0.72 LSB at each corner. The drift rows take the words
at the corner's temperature and the cells 20 C toward the middle of the range (47 C at tt, 20 C at
ss_cold, 50 C at ff_hot). The unit current is scaled to the 1 uA that its row names from the current
that the bench's source drives into `iref` (1.010 to 1.015 uA). The stretch goal of 0.4 LSB is
missed in 1 of 15 samples (0.423 LSB at ss_cold); it gates nothing.

The cells bench measures, in one deck a sample, 64 unary cells, 128 unit cells and 128 C-DAC units
cut to their source, cascode and out switch, and 16 comparators, each instance with its own
mismatch draw. The model then calibrates 10,000 fixed-seed samples drawn with that corner's spreads,
comparator offset and noise estimate, and gives model_yield, the 99.9th percentiles of INL and DNL,
and the C-DAC range that the corrections need at 4 sigma. The yield is at least 99.93% at every corner, the
99.9th percentiles are at most 0.62 LSB of INL and 0.48 LSB of DNL, and at least 47.8 C-DAC units are
left on either side at 4 sigma. The DNL percentile sits close to its 0.5 LSB limit, so the yield has
little margin. The comparator's offset sigma came out at 9.8 to 10.5 mV over 16 instances, twice the
review's figure from a single sample; the swapped searches cancel it to first order, and the model
draws each sample's offset from it.

The controller rows come from the RTL in Icarus and from the kit's stock OpenROAD flow at its slow
and fast corners with a 5% derate. It has 0.101 ns of hold slack at the fast corner and 296 ns of
setup slack at the slow one, with no routing or antenna violation. Its self-checking bench made no
failure in 67,515 checks, among them the correction on the first cycle after `busy` falls after a
reset and after a `test` edge, and its reset test found no unknown output. The routed controller
against the aims of the plan, from the same run's flow bench:

| Figure | Aim | Routed | Before the sums unit |
|---|---|---|---|
| cells, well taps included | at most 2,500 | 3,798 (969 taps) | 7,701 |
| cell area, die | | 36,546 um2, 277 by 277 um (0.077 mm2) | 63,620 um2, 0.146 mm2 |
| current at 1 MHz, code held, OpenSTA at tt | at most 10 uA | 9.45 uA | 28.2 uA |
| flow CPU | at most 10 core-minutes | 33.1 core-minutes | about 43 |

The current is an upper bound, because OpenSTA opens the clock gates for part of the cycles. The
cell count misses its aim by about 1,300 cells: logic is about 2,600 cells after synthesis, and clock
tree synthesis adds buffers to each of the 44 gated clock nets. The flow misses its aim by three
times, most of it in detailed routing on one thread (`doc/controller.rst`).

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
`make -j3 calibrate`, is recorded in `runs/calibrate/`: in all six samples, two at each corner,
every word was within one code of the model's word from the same run's DC currents.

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
| `runs/` | the crossed corners and the full calibration on transistors, run outside CI, and the attempts at rows once missed |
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

The controller runs inside ngspice through d_cosim, built by Verilator. We use Verilator rather than
Icarus because ngspice's Icarus bridge stalled on our benches (see `doc/failures.rst`).

The last CI run, `.ci/run` on a clean clone with an empty HOME on an 8-core machine, ran at the
commit before the README took its figures. It ended with SIGNOFF PASS for both `signoff/scitrim.toml`
(21 of 21 rows, 3 of 3 planted faults) and `signoff/scitrim_array.toml`, and 338 tests passed. It
printed `CI time: 5024 s wall, 23080 s CPU (user plus system), 385 core-minutes`. Its last 30 minutes
ran beside a low-priority `make` on the same machine. The landing before printed 3285 s and 347
core-minutes.

CI is 235 core-minutes over its budget of 150, which a 2-core machine needs to finish within a
landing's 120 minutes; on 8 cores it fits. `python3 doc/cost.py build` tabulates a run's CPU from
its own logs, and `doc/failures.rst` ("CI cost") has this run's table with the costs before the cut.
The fifteen 1024-code sweeps that the linearity rows ask for take 153 core-minutes, more than the
whole budget: each code is a held transient step of about 19 time points, and on this machine a
sweep's CPU rises from about 390 s alone to about 610 s with seven others beside it. The six search
transients take 50 core-minutes, the controller's flow 33 on the one thread that signoff gives each
bench, and the cells bench and its planted fault 45. Three recorded attempts (`runs/attempts/`,
ci_core_minutes) cut what they could without easing a check: the linearity bench's operating points
now run in two decks instead of six (half their CPU), the search bench drives its clock digitally and
stops one cycle after its last word, and the smaller controller shortened the flow. Holds of 20 us
instead of 200 us failed the sweep's settling check. The budget needs the sweep's cost a code cut
about three times. The budget stands open in `signoff/pending` as `ci_core_minutes`.

`make` ran on a clean clone with an empty HOME in 39 minutes on 8 cores, 37 of them for the benches,
which it runs side by side and which printed every row met at tt. It ran at low priority beside the
last 30 minutes of the CI run above. The controller's flow sets its time: signoff gives each bench
one thread, and the flow takes about 35 minutes on it. The last time before, `make` took 44 minutes
with the benches one after another.
