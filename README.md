# Scitrim

Scitrim is a 10-bit self-calibrating current-steering DAC for the LED current of a wearable pulse
oximeter, on SKY130 at 1.62 to 1.98 V and 0 to 70 C. It sinks 0 to 40.92 uA into `out` in 40 nA
steps. Its current cells are small, so their raw matching is far from 10 bits; at power-up, or when a
tester raises `test`, it weighs each cell against the others with a 7-bit calibration DAC (C-DAC) and a
current comparator, and from then on adds a correction current to every code.

This is the first cut of the whole circuit: every analog block is in transistors, and the search
engine and correction path are in SystemVerilog. The sequencer over all cells, test mode, the serial
port and the layout come later (see `signoff/pending`).

```
 iref -> bias --vbn,vcn--------------> array (15 unary, 6 binary, dummy, 7 C-DAC) --out--> LED driver
              --vbq (quarter)-------->   |dump -> vdd      |busa   |busb
              --vcp,vbc,pd----.          v                 v       v
                               '------> sense: crossbar, cascoded PMOS mirror, equalise, bus park
                                              |hz  |ref
                                              v    v
                                         comparator (preamp + StrongARM) --cmp-->.
 clk rst_n code[9:0] --> controller (rtl/) <------------------------------------'
                           '-> one line per switch, swap, eq, cmp_clk, pd
```

## Results

RESULTS_TABLE

Every figure above comes from a schematic simulation with junction areas and estimated wire loads;
nothing is extracted yet, because the array is not drawn. Rows not met and parts not built are listed
in `signoff/pending`, which CI prints.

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

Every search starts with a 64-cycle wake-up with the cells parked on the buses and the equalise
closed. While `pd` is high the buses are held at a replica of `ref`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 1.00 uA reference current into the pin |
| out | out | DAC current sink, compliance 0.6 to 1.2 V |
| pd | in | powers the sense path and comparator down while high |
| swap, eq, cmp_clk | in | crossbar, equalise switch, comparator clock |
| cmp | out | comparator decision, high when `hz` is above `ref` |
| u*_o, u*_a, l*_o, l*_a, l*_b, dm_b, c*_o, c*_a, c*_b | in | select lines of each cell, from the controller |

The analog top is `spice/scitrim.sp`. Its leaf blocks are `spice/scitrim_bias.sp`,
`spice/scitrim_array.sp`, `spice/scitrim_sense.sp` and `spice/scitrim_cmp.sp`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks and the analog top |
| `rtl/` | search engine (`scitrim_search`), word arithmetic (`scitrim_words`), correction path and select lines (`scitrim_lines`) |
| `model/` | the Python model: swapped search, words, correction, INL and DNL by endpoint fit |
| `benches/` | the sign-off benches (decks and commands), their measurements, and the bench wrappers for d_cosim |
| `tests/` | tests of the model, the RTL against the model, and the benches' measurements |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `doc/` | the design review and the design failures met so far |

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, Icarus Verilog, Verilator, Yosys and OpenSTA and the SKY130 kit under `$PDK_ROOT`. Only a run
of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs every bench at the typical corner and prints the results table |
| `make test` | runs CI: the tests, then `signoff run` on `signoff/scitrim.toml`, then prints the pending list |
| `make check` | the tests alone |

The controller runs inside ngspice through d_cosim, built by Verilator. We use Verilator rather than
Icarus because ngspice's Icarus bridge stalled on our benches (see `doc/failures.rst`).

CI_TIME
