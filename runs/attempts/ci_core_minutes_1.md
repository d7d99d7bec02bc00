# ci_core_minutes, attempt 1

Change: the linearity bench's operating points run in two decks instead of six (doc/failures.rst,
"Static sweep: cost of a linearity run"). ref and the mirror transfer share one deck; the LED curve,
the cell currents and the cell currents at the drift temperature share the other. Each deck spent
about 34 s of CPU expanding the whole top before its first analysis. The sweep is unchanged.

Figure, mean CPU of a run over 5 samples, on a machine loaded by other runs:

| corner | operating points before | after | whole run before | after |
|---|---|---|---|---|
| tt | 349.1 s | 178.8 s | 1087.6 s | 794.4 s |
| ss_cold | 327.2 s | 173.6 s | 992.4 s | 772.0 s |

Every word, INL, DNL, drift, unit and C-DAC step figure of the ten samples came out the same;
model_gap_lsb moved by at most 1.7e-7 LSB. The sweep, about 75 Newton iterations a code, stays three
quarters of a run.

Command: `signoff sim signoff/scitrim.toml linearity --corner tt` and `--corner ss_cold`, before and
after, reading each run's `cost of deck` lines.
