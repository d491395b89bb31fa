# CI time

Written by scripts/ci_summary.sh at the end of `make test` (as build/ci-time.md) from the run's
build/times.log (scripts/stamp.sh: each stage's start and end). The copy committed as
reports/ci-time.md is that of a clean-clone run of `.ci/run` (empty HOME, ../shared beside it),
copied whole. Wall time: first stage start to last stage end. Specification §9.2: 60 minutes on 2 cores.

| commit | date (UTC) | cores | command | wall | specification §9.2 |
|---|---|---|---|---|---|
| a5f2ea7 | 2026-12-18 | 2 | make -j2 test | 87 min 11 s | over |

| stage | wall s | summed s | runs |
|---|---|---|---|
| block-sim | 3170.3 | 741.4 | 30 |
| place-route | 1838.7 | 3001.6 | 26 |
| lvs | 909.3 | 224.0 | 36 |
| drc | 906.6 | 880.6 | 36 |
| pin-access | 906.0 | 146.5 | 36 |
| gates | 832.9 | 832.9 | 1 |
| gen-place-route | 705.0 | 1258.2 | 16 |
| post-layout | 645.8 | 645.8 | 1 |
| block-kpex | 402.8 | 489.1 | 2 |
| straps | 375.7 | 375.7 | 1 |
| assemble | 374.3 | 129.9 | 36 |
| extract | 331.6 | 9.3 | 16 |
| lvs-only | 322.6 | 322.6 | 1 |
| unit | 277.4 | 277.4 | 1 |
| block-test | 231.0 | 231.0 | 1 |
| spice-schem | 208.8 | 208.8 | 1 |
| drc-abut | 186.3 | 186.3 | 1 |
| damage | 80.2 | 80.2 | 1 |
| kpex-setup | 68.8 | 68.8 | 1 |
| block-drc | 65.5 | 65.4 | 2 |
| block-sim-test | 36.9 | 36.9 | 1 |
| block-route | 26.0 | 26.0 | 2 |
| block-lvs | 16.5 | 16.4 | 2 |
| xor | 9.5 | 9.5 | 1 |
| block-pex | 7.5 | 7.2 | 2 |
| block-gds | 7.3 | 7.3 | 2 |
| gen | 6.4 | 6.4 | 1 |
| compose | 4.6 | 0.3 | 3 |
| block-power | 0.7 | 0.6 | 2 |
| block-place | 0.7 | 0.7 | 2 |
| block-floorplan | 0.7 | 0.5 | 2 |
| block-cdl | 0.6 | 0.4 | 2 |
| lef-test | 0.5 | 0.5 | 1 |
| readme | 0.4 | 0.4 | 1 |
| twins | 0.3 | 0.3 | 1 |
