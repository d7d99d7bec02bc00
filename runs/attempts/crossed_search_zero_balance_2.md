# crossed_search_zero_balance, attempt 2

Change: the benches' numerics. The cell currents now come from one held transient for both output
voltages, the reference voltages from one deck, and every transistor deck solves with KLU. None of
this changes a circuit, but it changes how each DC current is reached, and a model decision on a
4 pA difference could follow it.

Figure: unchanged, 2 codes. Transistors d1 = +0.5, d2 = +0.5, w = +1; model d1 = -0.5, d2 = -0.5,
w = -1. Mirror gains 0.99997 and 0.99998, offsets +0.022 and -0.005 nA, as in attempt 1.

Command: `signoff sim runs/corners/crossed.toml search --corner ss_low_supply_hot --out build/crossed_search_ss_low_supply_hot_2`
