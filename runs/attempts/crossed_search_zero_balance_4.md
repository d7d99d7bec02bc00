# crossed_search_zero_balance, attempt 4

Change: the search bench, made cheaper for CI (doc/failures.rst, "Search bench too slow for CI"). The
clock and reset now come from a d_source table with the same edge times, the step may grow to 1 us,
and the run stops at 178.5 us, one cycle after the last word. This run also solved at reltol 3e-3,
which the bench later dropped again for ngspice's 1e-3. The circuit is unchanged. Beside it we sized the leakage that the idle
cells' off bus switches take from the buses (doc/corners.rst, "Leakage of the idle bus switches"):
at this crossing 23.2 pA from busa and 9.3 pA from busb, most of it ngspice's gmin of 1 pS a switch.

Figure, at reltol 3e-3: L bit 2's word error is 1 code, within the row's limit. The transistors gave d1 = +0.5,
d2 = -0.5, w = 0, the model on the same run's DC currents d1 = -0.5, d2 = -0.5, w = -1, as in the
attempts before. u15 and l5 matched the model exactly (u15 +1.5, +1.5, +3; l5 +0.5, -0.5, 0). Mirror gains 0.99997 and 0.99998, offsets +0.022 and -0.005 nA, as in attempt 2.

Two more runs of the same deck, by hand, the first still at reltol 3e-3:

- With the bus terminals of the 22 idle switches of the unary cells and the L bits (18 on busa, 4 on
  busb) moved to nodes held at their bus's voltage, an ideal open as seen from the bus, L bit 2 again gave d1 = +0.5,
  d2 = -0.5, w = 0. The leakage does not decide this word. (That deck moves the bus switches of u15
  and l5 too, so their words mean nothing.)
- At reltol 1e-3, ngspice's default, that is on the present bench, L bit 2 gave
  d1 = +0.5, d2 = +0.5, w = +1 again, 2 codes, and l5 +0.5, +0.5, +1, 1 code, as in attempt 1.
  At this balance of 3.8 pA the sign that the transistor search reads follows Newton's tolerance,
  so the 1 code at 3e-3 is no firmer than the 2 codes of the present bench: the balance lies below
  what the transient resolves.

Command: `signoff sim runs/corners/crossed.toml search --corner ss_low_supply_hot --out build/crossed_search_ss_low_supply_hot_4`;
the two hand runs took that run's `search.sp`, the first with the array's netlist edited by
`split_switches` of `runs/corners/bus_leakage.py` (the C-DAC's switches left on the buses) and two
held sources added, the second with `reltol=0.003` taken out of its options line, each as
`ngspice -b search.sp` with the run's start-up file.
