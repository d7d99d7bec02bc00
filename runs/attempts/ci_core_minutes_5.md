# ci_core_minutes, attempt 5

What changed: the 1024-code sweep (`benches/sweep.py`) visits the codes so that each step moves one
line of the code, the L bits in Gray order within each unary height and reversed at every other
height, and holds 50 us instead of 200 us at every step that moves neither a unary cell nor L bit 5.
About 15 of a code's 19 time points regrow the time step after its ramp, one doubling at a time, so
the hold sets only part of the cost.

Figure: on the sweep decks of tt sample 4 and ss_cold sample 1, rewritten by hand to the new order,
76,641 and 73,231 Newton iterations fell to 68,214 and 63,227 (11% and 14%), and time points from
19,453 to 17,471. Every code was within 6.1 pA of the 200 us sweep, and the largest move over a
step's last time point was 1.3 pA against the 30 pA settling test. Holds of 20 us moved by 57 pA.
Through the bench, tt samples 1 and 2 printed INL and DNL within 3e-5 LSB of the sweep as it was, and
ff_hot samples 1 and 2 passed the settling test.

Commands: `ngspice -b` with `rusage all` on `calibrated.sp` from `signoff sim signoff/scitrim.toml
linearity --corner tt` and `--corner ss_cold --samples 2`, against the same deck rewritten; then
`signoff sim signoff/scitrim.toml linearity --corner tt --samples 2` and `--corner ff_hot --samples
2` on the new bench (doc/failures.rst, "Sweep order and holds").

In CI: the clean-clone runs at ad7c643 and 1b51a31 printed 245 and 222 core-minutes, the sweeps
taking 91.3 and 84.8 of them (365 and 339 s a run), against 487 and 190 at 2455a59. Every other deck
fell by about half as well, so most of that fall is the machine's load, not this change
(doc/failures.rst, "CI cost with the spare cell"). The budget of 150 is still missed.
