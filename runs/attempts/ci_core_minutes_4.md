# ci_core_minutes, attempt 4

What changed: with the spare cell the controller's flow took 75.1 core-minutes at 40% utilisation
and a placement density of 0.5, because the detailed router held one short for nine iterations. We
tried three changes to `flow/config.mk`, each on a copy, side by side:

    NUM_CORES=2 /usr/bin/time -v signoff sim signoff/scitrim.toml flow --corner tt

| Change | CPU | Result |
|---|---|---|
| `OR_SEED = 2` | 78.0 core-minutes | the same layout as seed 1 |
| 30% utilisation, density 0.4 | 52.1 core-minutes | both flow rows met; kept |
| `MIN_ROUTING_LAYER = met2` | stopped | 6,014 violations in the first pass |

Figure: in the clean-clone CI run at 2455a59 the flow's steps took 39.2 core-minutes on one thread,
and CI printed 487 core-minutes against 150. The spare cell's repair bench added 20, and the
linearity sweeps rose to 190 core-minutes (`python3 doc/cost.py build` on that run).
