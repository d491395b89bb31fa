# CI time

Written by scripts/ci_summary.sh at the end of `make test` (as build/ci-time.md) from the run's
build/times.log (scripts/stamp.sh: each stage's start and end). The copy committed as
reports/ci-time.md is that of a clean-clone run of `.ci/run` (empty HOME, ../shared beside it),
copied whole. Wall time: first stage start to last stage end. Specification §9.2: 60 minutes on 2 cores.

| commit | date (UTC) | cores | command | wall | specification §9.2 |
|---|---|---|---|---|---|
| 3549c13 | 2026-12-18 | 2 | make -j2 test | 35 min 50 s | within |

| stage | wall s | summed s | runs |
|---|---|---|---|
| block-sim | 1327.1 | 249.6 | 30 |
| place-route | 742.6 | 1204.9 | 26 |
| lvs | 520.5 | 128.3 | 36 |
| pin-access | 519.5 | 89.0 | 36 |
| drc | 517.2 | 501.6 | 36 |
| gen-place-route | 289.1 | 494.4 | 16 |
| post-layout | 242.9 | 242.9 | 1 |
| assemble | 212.3 | 75.7 | 36 |
| straps | 205.0 | 205.0 | 1 |
| extract | 197.4 | 4.6 | 16 |
| lvs-only | 144.6 | 144.6 | 1 |
| block-kpex | 142.2 | 182.6 | 2 |
| gates | 120.1 | 120.1 | 1 |
| drc-abut | 118.4 | 118.4 | 1 |
| unit | 110.2 | 110.2 | 1 |
| block-test | 106.9 | 106.9 | 1 |
| spice-schem | 60.5 | 60.5 | 1 |
| block-drc | 42.8 | 42.7 | 2 |
| damage | 42.4 | 42.4 | 1 |
| kpex-setup | 34.9 | 34.9 | 1 |
| block-sim-test | 13.5 | 13.5 | 1 |
| block-route | 12.0 | 12.0 | 2 |
| block-lvs | 6.8 | 6.8 | 2 |
| block-gds | 6.6 | 6.6 | 2 |
| xor | 6.5 | 6.5 | 1 |
| gen | 6.0 | 6.0 | 1 |
| block-pex | 4.9 | 3.1 | 2 |
| compose | 2.3 | 0.2 | 3 |
| block-power | 0.5 | 0.5 | 2 |
| block-place | 0.5 | 0.5 | 2 |
| block-floorplan | 0.5 | 0.3 | 2 |
| lef-test | 0.4 | 0.4 | 1 |
| block-cdl | 0.4 | 0.3 | 2 |
| twins | 0.2 | 0.2 | 1 |
| readme | 0.1 | 0.1 | 1 |
