# unit_current, attempt 3

Change: the PMOS mirror of attempt 2 made of W=2 L=16 units, 8 in the diode and 64 for vbn, for a
ratio sigma of 0.46% (12-seed run of the mirror alone).

Figure: start-up at ss_cold failed, 50.1 us against 32 us. vcn settled at 0.53 V instead of 0.84 V,
because vbp fell low enough to starve the cascode of the reference copy, and vbn settled 57 mV low. The
unit current was not measured on the whole bench.

Command: `signoff sim signoff/scitrim.toml startup --corner ss_cold`.
