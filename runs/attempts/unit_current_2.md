# unit_current, attempt 2

Change: the bias built of unit devices. iref into 25 units, a cascoded 25-unit copy into a PMOS diode
of 4 units of W=2 L=4, copied by 32 such units into a 200-unit vbn diode at 8 uA.

Figure: 39.69 to 41.33 nA over five samples at tt and three at ss_cold, up to 3.3% from 40 nA at tt
(sample 3), on the extracted array. The run was stopped before the bench printed its rows; each figure
is the unary cells' and L bits' current in the run's cell-current deck (cells_0.txt), over 1023
units, as benches/drift.py takes it. A 12-seed run of the PMOS mirror alone gave a ratio sigma of
1.56%, the largest term.

Command: `.ci/run` on a clean clone (stopped during the linearity bench).
