# unit_current, attempt 1

Change: unary cells built of 64 unit devices; the bias still on its short reference devices (vbn set
by one W=14.6 L=3 device from iref, vbq by one W=60 L=3 device).

Figure: unit current 38.86 to 39.00 nA at ss_cold (2.5 to 2.8% from 40 nA) and 40.77 to 40.89 nA at
ff_hot (up to 2.2%), 40.13 to 40.26 nA at tt; two mismatch samples a corner, schematic with estimated
wire loads.

Command: `signoff sim signoff/scitrim.toml linearity --corner tt --samples 2 -j 2` and the same with
`--corner ff_hot,ss_cold`.
