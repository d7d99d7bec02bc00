# unit_current, attempt 4

Change: the PMOS mirror made of W=2 L=8 units at half the density, 16 in the diode, 128 for vbn, 16
for vbq and 36 for vcn (ratio sigma 0.64% in a 12-seed run of the mirror alone); vbp sits above its
level of attempt 2 at ss_cold, and the bias starts within 23.5 us at the three corners.

Figure: FIGURES

Command: `.ci/run` on a clean clone.
