# Full calibration on transistors

`make -j3 calibrate` runs the whole power-up calibration at tt, ss_cold and ff_hot, two mismatch
samples each (signoff takes two at least). Each run releases `rst_n` with the whole controller in
d_cosim (Verilator) and the whole analog top on the extracted array with the spare cell, and
simulates 0.9 ms, which holds the 860-cycle calibration: the wake-up, the 20 searches of L bits 2 to
5 and unary cells 1 to 16, and the sums. The bench (`benches/calibrate.py`) also measures the same
sample's DC cell currents, as the linearity bench does, and gives the model's words from them. It
prints each cell's transistor word against the model's word, the repair status three ways (the
controller's own as `busy` falls, the model's rule on the transistor words, and the model's rule on
the DC words), the model's calibrated INL and DNL with each set of words on the same cells, and the
run's CPU time. `CORNER.txt` holds signoff's summary and each sample's printed record.

| Corner, sample | Worst word error (codes) | Status, all three | INL, DNL with transistor words (LSB) | INL, DNL with model words (LSB) | CPU (s) |
|---|---|---|---|---|---|
| tt, 1 | 1 | none replaced, fail 0 | 0.292, 0.244 | 0.330, 0.244 | 2,080 |
| tt, 2 | 1 | none replaced, fail 0 | 0.253, 0.238 | 0.275, 0.280 | 2,029 |
| ss_cold, 1 | 1 | none replaced, fail 0 | 0.318, 0.171 | 0.269, 0.252 | 2,010 |
| ss_cold, 2 | 1 | none replaced, fail 0 | 0.402, 0.262 | 0.259, 0.283 | 1,938 |
| ff_hot, 1 | 1 | none replaced, fail 0 | 0.276, 0.269 | 0.294, 0.340 | 2,085 |
| ff_hot, 2 | 1 | none replaced, fail 0 | 0.271, 0.190 | 0.291, 0.297 | 1,966 |

Every word that a transistor calibration stored is within one code of the model's word, and no word
is off by more than one. In every sample the controller replaced no cell and kept the fail bit low,
as the model's rule gives on both sets of words. The INL and DNL here come from the model on the
sample's own cell currents, corrected by the words that the transistors found; they are not a
transistor sweep.

The six runs ran at once with `make -j3 calibrate` on 8 cores at commit 3b49017, beside a few
linearity runs of `signoff sim`, and all six ended. The records of the design before the spare cell,
19 searches in a 749-cycle calibration, took 40 to 67 minutes of CPU a run; these took 32 to 35.
