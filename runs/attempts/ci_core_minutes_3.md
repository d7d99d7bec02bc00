# ci_core_minutes, attempt 3

Change: the search bench's transient (doc/failures.rst, "Search bench too slow for CI"). The clock
and reset reach only the RTL, so they come from a d_source table with the same edge times instead of
an analog source with 2 ns edges; the time step may grow to 1 us; the run stops one cycle after the
last word, at 178.5 us. We also tried reltol 3e-3.

Figure, CPU of the search deck: at tt sample 1, 689 s before and 504 s after, the same words; at
ss_cold, 381 and 396 s before against 389 and 423 s after, the same words, so nothing was saved
there. At reltol 3e-3 the tt samples took 344 and 331 s against 656 and 624 s, but one comparison of
u15 at ss_cold sample 1 changed (d1 = -1.5 instead of -2.5), so the bench keeps ngspice's default of
1e-3. About 55 time points at each of the 215 clock edges of the searches remain.

Command: `signoff sim signoff/scitrim.toml search --corner tt` before and with reltol 3e-3; the
other figures from that run's `search.sp` run as `ngspice -b` with `.options acct`, with the run's
start-up file.
