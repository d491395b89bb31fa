# CI time

Written by scripts/ci_summary.sh at the end of `make test` (as build/ci-time.md) from the run's
build/times.log (scripts/stamp.sh: each stage's start and end). The copy committed as
reports/ci-time.md is that of a clean-clone run of `.ci/run` (empty HOME, ../shared beside it),
copied whole. Wall time: first stage start to last stage end. Specification §9.2: 60 minutes on 2 cores.

| commit | date (UTC) | cores | command | wall | specification §9.2 |
|---|---|---|---|---|---|
| 1dd4d1a | 2026-12-18 | 2 | make -j2 test | 44 min 6 s | within |

| stage | wall s | summed s | runs |
|---|---|---|---|
| block-sim | 1681.2 | 329.6 | 30 |
| place-route | 832.5 | 1363.1 | 26 |
| pin-access | 519.0 | 88.6 | 36 |
| lvs | 518.7 | 127.9 | 36 |
| drc | 515.5 | 493.4 | 36 |
| post-layout | 446.6 | 446.6 | 1 |
| gates | 399.6 | 399.6 | 1 |
| gen-place-route | 330.9 | 622.8 | 16 |
| straps | 203.4 | 203.4 | 1 |
| assemble | 197.0 | 81.0 | 36 |
| lvs-only | 186.3 | 186.3 | 1 |
| extract | 181.4 | 4.8 | 16 |
| block-kpex | 173.1 | 206.7 | 2 |
| block-test | 134.2 | 134.2 | 1 |
| drc-abut | 125.5 | 125.5 | 1 |
| unit | 118.2 | 118.2 | 1 |
| spice-schem | 102.3 | 102.3 | 1 |
| block-drc | 77.1 | 37.2 | 2 |
| block-lvs | 59.1 | 8.0 | 2 |
| damage | 39.8 | 39.8 | 1 |
| kpex-setup | 37.6 | 37.6 | 1 |
| block-pex | 17.4 | 3.6 | 2 |
| block-sim-test | 15.0 | 15.0 | 1 |
| block-route | 11.7 | 11.7 | 2 |
| gen | 8.6 | 8.6 | 1 |
| xor | 5.9 | 5.9 | 1 |
| block-gds | 3.8 | 6.1 | 2 |
| compose | 2.5 | 0.2 | 3 |
| block-floorplan | 0.8 | 0.6 | 2 |
| block-cdl | 0.5 | 0.3 | 2 |
| lef-test | 0.4 | 0.4 | 1 |
| block-place | 0.4 | 0.4 | 2 |
| block-power | 0.3 | 0.3 | 2 |
| twins | 0.2 | 0.2 | 1 |
| readme | 0.1 | 0.1 | 1 |
