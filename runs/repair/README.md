# Repair on transistors

The repair bench (`benches/repair.py`, rows repair_inl, repair_dnl and repair_flag in
`signoff/scitrim.toml`) writes two copies of the extracted netlist into its run folder, each with one
manufacturing defect, and lets the model search every cell of each copy on that copy's transistor
cell currents. This folder holds what the bench's design rests on and the transistor searches that
`make repair` records outside CI.

## The defects

| Copy | Cell | Edit to the extracted array | What the cell then carries |
|---|---|---|---|
| short | u4 | 10 Ohm from `xu4_x` to `vss`: a unit source shorted drain to source | the cascode's current with its source at ground, about 38 uA at tt |
| open | u11 | the cascode's drain lifted from `xu11_d` onto `xu11_d_open` | a few pA of leakage |

Both cells sit away from the cells whose searches set the reference deck's levels (u15 and L bit 2)
and from the mirror's loads (l2, l5, u15, c5, c6), which the reference deck keeps on the dump, and
away from u1 and u16, the ends of the thermometer. The repair of u4 moves 12 serving cells up a
place and that of u11 five, so each copy's repaired DAC has serving cells on both sides of the
replaced one.

## Figures

From `signoff sim signoff/scitrim.toml repair --corner tt --samples 2 -j 2` and `signoff sim
signoff/scitrim.toml repair --corner ss_cold,ff_hot --samples 2 -j 2`, with u16 in the array. INL and
DNL are the worse of the two copies, from the model on each copy's output-side currents, repaired by
its own status:

| Corner, sample | short copy: replaced, fail | open copy: replaced, fail | repair_inl (LSB) | repair_dnl (LSB) | repair_flag | CPU (s) |
|---|---|---|---|---|---|---|
| tt, 1 | 4, 0 | 11, 0 | 0.317 | 0.269 | 0 | 202 |
| tt, 2 | 4, 0 | 11, 0 | 0.382 | 0.304 | 0 | 206 |
| ss_cold, 1 | 4, 0 | 11, 0 | 0.308 | 0.252 | 0 | 184 |
| ss_cold, 2 | 4, 0 | 11, 0 | 0.283 | 0.308 | 0 | 186 |
| ff_hot, 1 | 4, 0 | 11, 0 | 0.282 | 0.340 | 0 | 212 |
| ff_hot, 2 | 4, 0 | 11, 0 | 0.299 | 0.316 | 0 | 217 |

Every defective cell's two searches end at the C-DAC's limit (word -255 for the short, +255 for the
open), no healthy cell fails the rule, and the fail bit stays low.

## Why one reference deck and a short second deck

A defective cell on the dump sends its current from `vdd`, an ideal source, to `vss`, and draws no
DC current from `vbn` or `vcn`, so it should move no other cell's current. We checked it on tt
sample 1 (`signoff sim signoff/scitrim.toml repair --corner tt --samples 2 -j 2` before the merge of
u16, then `ngspice -b` on that run's reference and cells decks with the open copy's netlist in place
of the short copy's):

| Figure | short copy | open copy |
|---|---|---|
| ref while u15 is searched | 0.765927 V | 0.765927 V |
| ref while L bit 2 is searched | 0.85759 V | 0.85759 V |
| mirror into hz, swap 0, two loads | 1.6964279026e-07, 3.2564296971e-06 A | 1.6964279004e-07, 3.2564296971e-06 A |
| mirror into hz, swap 1, two loads | 1.6962207572e-07, 2.2944174393e-06 A | 1.6962207572e-07, 2.2944174394e-06 A |
| largest difference of any other cell's current, out at both voltages and bus | | 5.3e-14 A |
| u4 on the bus | 38.01 uA | 2.571 uA |
| u11 on the bus | 2.560 uA | 2.3 pA |

So the bench runs the reference deck once, the full cell-current deck on the short copy, and on the
open copy a deck of u4, u11 and u1 alone. The open copy takes u4 and u11 from its own deck and every
other cell from the short copy's; u1, measured by both, must agree within a held point's settling
(30 pA) or the bench stops.

## Cost

Each deck's CPU as the bench prints it (`cost of deck NAME`), from `signoff sim signoff/scitrim.toml
repair --corner tt --samples 2 -j 2` with u16 in the array, the two samples side by side beside the
other helpers' runs:

| Deck | sample 1, s | sample 2, s |
|---|---|---|
| reference, shared | 52.6 | 62.8 |
| cells, short copy, every cell | 101.4 | 96.7 |
| cells, open copy, u4, u11 and u1 | 47.6 | 46.5 |
| run | 201.7 | 206.2 |

At ss_cold and ff_hot the runs took 184 to 217 s. A run costs 3.1 to 3.6 core-minutes, over the 3 we
aimed for, and the six runs of the rows about 20. Most of the open copy's deck is the
parse and expansion of the whole top, which every deck pays. Measuring every cell of the open copy
as well would take a second full deck, about 100 s more by the short copy's figure.

## Transistor searches (make repair)

`make repair` runs `runs/repair/repair.toml`, which adds the command `python3 benches/repair.py
search` to the sign-off configuration, at tt, ss_cold and ff_hot with two mismatch samples each. Each
run writes the short copy as the repair bench does, measures its DC cell currents for the model's
words, and then releases `rst_n` with the search engine and the correction path in d_cosim
(`repair_bench.sv`, Verilator): the 64-cycle wake-up, then both swapped searches of u4, the shorted
cell, and straight after them those of u16, the spare, on transistors. u16 follows a bus current of
about 38 uA, 15 times a unary cell's, so its search also shows that the sense path recovers from it.
The bench prints each word on transistors and from the model, the engine's own at-limit flag, and
the status that the model's rule gives with the transistor words of u4 and u16 among the model's
words of the other cells. `CORNER.txt` holds signoff's summary and each sample's record.

| Corner, sample | u4 on transistors, d1 d2 w | u4 at limit | u16 on transistors | u16 model | Status | CPU (s) |
|---|---|---|---|---|---|---|
| tt, 1 | -127.5 -127.5 -255 | 1 | +15.5 -11.5 +4 | +3 | replaced 4, fail 0 | 506 |
| tt, 2 | -127.5 -127.5 -255 | 1 | -0.5 +3.5 +3 | +4 | replaced 4, fail 0 | 529 |
| ss_cold, 1 | -127.5 -127.5 -255 | 1 | +16.5 -12.5 +4 | +3 | replaced 4, fail 0 | 547 |
| ss_cold, 2 | -127.5 -127.5 -255 | 1 | -0.5 +3.5 +3 | +3 | replaced 4, fail 0 | 538 |
| ff_hot, 1 | -127.5 -127.5 -255 | 1 | +13.5 -9.5 +4 | +3 | replaced 4, fail 0 | 612 |
| ff_hot, 2 | -127.5 -127.5 -255 | 1 | +0.5 +3.5 +4 | +4 | replaced 4, fail 0 | 592 |

Both searches of the shorted cell end at the C-DAC's limit on transistors in every run, the engine
raises its flag, and the model agrees. The spare's word is within one code of the model's in all six,
and no engine flag differs from the rule on its own halves. Of a run's CPU the search transient takes
350 to 415 s, the reference and cell-current decks the rest. The three corners ran one after another,
the two samples of each side by side, in 36 minutes (`time make repair`: 62 minutes of user CPU).
No run failed.

## Whole calibration of the short copy (make repair_calibrate)

`make repair_calibrate` runs `python3 benches/repair.py calibrate` through `runs/repair/repair.toml`:
the short copy as above, then the power-up calibration of `benches/calibrate.py` on it, with the
whole controller, sequencer, sums unit and all, in d_cosim. The wrapper prints each word as the
engine finishes it and the controller's own status as `busy` falls. The bench compares the words with
the model's from the same copy's DC currents, and the controller's status with the model's rule on
the transistor words and on the DC words. It ran at tt with seeds 1 and 2 side by side
(`calibrate_tt.txt`), beside the clean-clone CI run at 2455a59, at commit e145a39:

| Sample | u4 on transistors | u16 on transistors, model | worst word error | controller, transistor-word and model status | INL, DNL with the transistor words (LSB) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, 1 | -255 | +3, +3 | 1 code | replaced 4, fail 0 (all three) | 0.313, 0.200 | 3911 |
| tt, 2 | -255 | +3, +4 | 1 code | replaced 4, fail 0 (all three) | 0.263, 0.234 | 3811 |
| ss_cold, 1 | -255 | +3, +3 | 1 code | replaced 4, fail 0 (all three) | 0.382, 0.311 | 1690 |
| ss_cold, 2 | -255 | +3, +3 | 1 code | replaced 4, fail 0 (all three) | 0.404, 0.262 | 1714 |
| ff_hot, 1 | -255 | +4, +3 | 1 code | replaced 4, fail 0 (all three) | 0.254, 0.263 | 1795 |
| ff_hot, 2 | -255 | +4, +4 | 1 code | replaced 4, fail 0 (all three) | 0.258, 0.310 | 1798 |

The ss_cold and ff_hot rows come from `make -j2 repair_calibrate REPAIR_CALIBRATE_CORNERS="ss_cold
ff_hot"` at commit ee11c53, the four runs side by side with nothing else on the machine
(`calibrate_ss_cold.txt`, `calibrate_ff_hot.txt`). In all six samples every word of the 20 was within
one code of the model's, and the controller took u4 out as the model did. The INL and DNL are the
model's on the copy's output-side currents with the transistor words and the controller's status. The
tt runs shared the machine with a CI run and took about 64 minutes of CPU; the other four took 28 to
30, so the target still runs at tt alone by default.
