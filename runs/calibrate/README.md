# Full calibration on transistors

`make -j3 calibrate` runs the whole power-up calibration at tt, ss_cold and ff_hot, two mismatch
samples each (signoff takes two at least). Each run releases `rst_n` with the whole controller in
d_cosim (Verilator) and the whole analog top on the extracted array, and simulates 0.8 ms, which
holds the 749-cycle calibration. The bench (`benches/calibrate.py`) also measures the same sample's
DC cell currents, as the linearity bench does, and gives the model's words from them. It prints each
cell's transistor word against the model's word, the model's calibrated INL and DNL with each set
of words on the same cells, and the run's CPU time. `CORNER.txt` holds signoff's summary and each
sample's printed record.

| Corner, sample | Worst word error (codes) | INL, DNL with transistor words (LSB) | INL, DNL with model words (LSB) | CPU (s) |
|---|---|---|---|---|
| tt, 1 | 1 | 0.237, 0.289 | 0.318, 0.386 | 4,048 |
| tt, 2 | 1 | 0.360, 0.300 | 0.291, 0.320 | 4,040 |
| ss_cold, 1 | 1 | 0.310, 0.418 | 0.284, 0.347 | 2,352 |
| ss_cold, 2 | 1 | 0.359, 0.305 | 0.334, 0.298 | 2,454 |
| ff_hot, 1 | 1 | 0.246, 0.305 | 0.392, 0.371 | 2,478 |
| ff_hot, 2 | 1 | 0.245, 0.314 | 0.347, 0.330 | 2,565 |

Every word that a transistor calibration stored is within one code of the model's word, and no word
is off by more than one. The INL and DNL here come from the model on the sample's own cell
currents, corrected by the words that the transistors found; they are not a transistor sweep.

The tt rows come from the first `make -j3 calibrate`, and each of its runs took about 65 minutes of
CPU, of which about 8 went to the cell currents. Two runs of it failed: we ran the six at once beside
a clean-clone CI run, each ngspice kept every node of the 0.8 ms transient and grew to about 3 GB,
and the kernel's out-of-memory killer stopped ss_cold sample 2 and ff_hot sample 1 (exit -9). The
bench now keeps only `cmp`. The ss_cold and ff_hot rows come from running both corners again with
`make -j2 calibrate_ss_cold calibrate_ff_hot`, after every deck took KLU and the cell currents one
deck, with only a few short trials beside them: about 40 minutes of CPU a run. ss_cold sample 1 and
ff_hot sample 2 gave the same words as in the first run, and the same INL and DNL to the third
decimal.
