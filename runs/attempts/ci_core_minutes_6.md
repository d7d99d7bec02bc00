# ci_core_minutes, attempt 6

What changed: the 1024-code sweep as a DC sweep again, but with both buses held by sources at the
voltage where the parked sense path leaves them. A first operating point at code 0 finds that
voltage, the sources take it through 1 Ohm, and `dc` then steps an index node through the visiting
order, each select line a behavioural source of that index. Not kept.

Figure, on the sweep decks of the clean-clone CI run at 1b51a31, each run by hand beside the same
deck as the bench wrote it:

| deck | transient, as the bench | DC, buses held |
|---|---|---|
| tt sample 1, Newton iterations | 68,426 | 33,680 (reltol 1e-3), 33,494 (1e-4) |
| tt sample 1, CPU | 117 s | 60 s (1e-3), 56 s (1e-4), 38 s (1e-4 with bypass) |
| tt sample 1, worst code against DC at 1e-4 | 4.4 pA | 74 pA at 1e-3, 3.3 pA with bypass |
| ff_hot sample 4 | not run by hand | 96,450 iterations and 153 s at 1e-3; a false solution at 1e-4 with bypass |
| ss_cold sample 1 | 63,498 iterations, 127 s | 423,075 iterations, 348 s, 330 points falling back to gmin stepping and a false solution (1e-4, bypass) |

The held sources carried under 1 fA at every code of tt, so holding the buses changes nothing there.
At ss_cold, though, 30 of the first 64 points exceeded itl2 and fell back to gmin stepping. They
still did with itl2 = 1000, gmin = 1e-10, and rshunt = 1e12 or 1e11, so no floating node is to
blame; with out held by a source as well, 9 of 64 still did. Stepping each of the first 63 steps as
its own two-point `dc` from a fresh operating point, 29 of them ran past itl2 and restarted from a
new operating point (about 790 more iterations each). With the comparator or the sense path cut out
of a copy of the netlist, 27 and 29 still did, and with vbn, vcn, vbq, vcp and vbc held as well, 22
took over 1,100 iterations; abstol of 1e-11 or 1e-10 and vntol of 1e-5 changed no count. A bench whose DC points fall back to
gmin stepping at one corner, and may land on a false solution, cannot stand in for the transient.

Commands: `ngspice -b` with `rusage all` on each `calibrated.sp` rewritten as above, and
`/usr/bin/time` around it; the worst code from `sweep.swept_points` on the bench's own file.
