# unit_current, attempt 5

Change: no circuit change. The benches drive iref from a 1 uA source with 100 MOhm from vdd in
parallel, so the pin takes 1.0104, 1.0126 and 1.0148 uA at ss_cold, tt and ff_hot (operating point
of the cell-current deck without mismatch). The unit current follows iref/25, so it ran about 1.3%
above 40 nA on the bench's source alone, which was the offset that attempt 4 could not explain. The
cell-current deck now writes the pin current, and the row scales the unit current to 1 uA with it
(benches/drift.py, unit_at_reference).

Figure: at ff_hot, mismatch samples 1 to 4, the unit current is 40.28, 40.43, 40.97 and 40.91 nA
on the bench's source and 39.69, 39.84, 40.37 and 40.31 nA at 1 uA, 0.76, 0.41, 0.92 and 0.77% from
40 nA. Samples 3 and 4 were the worst of attempt 4 (2.42% and 2.27%). On the extracted array.

Command: `signoff sim signoff/scitrim.toml linearity --corner ff_hot --samples 4 -j 2`.
