# crossed_search_zero_balance, attempt 3

Change: the DC currents that the model searches were solved again with tolerances a thousand times
tighter (reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V), to see whether the model's decision on L bit 2
rests on the solver.

Figure: L bit 2's reference still exceeds the bit by 3.79 pA (3.79 pA at the default tolerances), so
the model's word stays -1 and the error 2 codes. The model's side is settled. The transistor search
reads the opposite sign in both swap states, so at this crossing some transient effect outweighs
the DC balance, perhaps leakage or charge on the buses that differs between the swap states; we did
not isolate it.
A 3.8 pA balance is a ten-thousandth of an LSB and under a thousandth of the half C-DAC unit that
a search resolves. No change to the circuit can set the sign of such a difference on purpose; any
mismatch puts the balance nA away from zero. There the locked search rows came within 1 code in
every sample of the last CI run, and so did the two crossings searched with mismatch samples on the
previous bias. The row stays listed, unmet, with its best figure of 2 codes.

Command: the run's cell-current deck from attempt 2
(`build/crossed_search_ss_low_supply_hot_2/spec/search/ss_low_supply_hot/cells.sp`) with its options
line changed to `.options method=gear trtol=100 klu reltol=1e-6 abstol=1e-15 vntol=1e-9`, run as
`ngspice -b cells.sp` with the run's start-up file, and read by `benches/cells.py`'s parsing.
