# unit_current, attempt 4

Change: the PMOS mirror made of W=2 L=8 units at half the density, 16 in the diode, 128 for vbn, 16
for vbq and 36 for vcn (ratio sigma 0.64% in a 12-seed run of the mirror alone); vbp sits above its
level of attempt 2 at ss_cold, and the bias starts within 23.5 us at the three corners.

Figure: 39.97 to 40.97 nA over the fifteen linearity samples, on the extracted array. The row misses
in four: samples 3 and 4 at tt (2.20% and 2.03%) and at ff_hot (2.42% and 2.27%); ss_cold reaches
1.94%. The same samples run high at every corner, which points at the bias, whose draws each
sample keeps from corner to corner. Their mean, 40.47 nA, lies 1.2% high, while
the same netlist without mismatch gives about 39.6 nA at tt (compliance bench). Centring the mean by the
vbn diode's size would bring these samples inside 2%, but we have not found why the mismatch runs sit
2% above the nominal one, and did not trim against it.

Command: `.ci/run` on a clean clone; the figures are the bench's `unit_na` and `unit_error_pct`.
