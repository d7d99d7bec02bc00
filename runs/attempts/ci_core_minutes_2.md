# ci_core_minutes, attempt 2

Change: in the 1024-code sweep, codes that move neither a unary cell nor L bit 5 (992 of 1024) held
for 20 us instead of 200 us, since every other code moves at most 16 LSB of cells.

Figure: on the first 64 codes of tt sample 2 the sweep took 4,075 Newton iterations against 4,810,
15% fewer, with every code within 0.0013 nA. On all 1024 codes, codes that move L bit 3 near full
scale still moved by 31 to 38 pA over their last time step, so the bench's 30 pA settling check
stopped tt samples 4 and 5. Holds of 5 us moved by 69 pA within the first 64 codes. We went back to
200 us at every code; the time step that regrows by at most a factor of two after each ramp, about
19 time points a code, sets the cost whatever the hold.

Command: `ngspice -b` with `rusage all` on sample 2's sweep deck (`calibrated.sp`) from `signoff sim
signoff/scitrim.toml linearity --corner tt`, cut to its first codes and compared code by code with
the same deck at 200 us; then the whole bench with the shorter holds.
