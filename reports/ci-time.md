# CI time

Written by scripts/ci_summary.sh at the end of `make test` (as build/ci-time.md) from the run's
build/times.log (scripts/stamp.sh: each stage's start and end). The copy committed as
reports/ci-time.md is that of a clean-clone run of `.ci/run` (empty HOME, ../shared beside it),
copied whole. Wall time: first stage start to last stage end. Specification §9.2: 60 minutes on 2 cores.

| commit | date (UTC) | cores | command | wall | specification §9.2 |
|---|---|---|---|---|---|
| 6de148c | 2026-12-18 | 2 | make -j2 test | 40 min 59 s | within |

| stage | wall s | summed s | runs |
|---|---|---|---|
| block-sim | 1617.4 | 283.9 | 30 |
| place-route | 737.9 | 1200.5 | 26 |
| lvs | 667.2 | 161.6 | 36 |
| pin-access | 665.8 | 109.5 | 36 |
| drc | 663.7 | 635.0 | 36 |
| gen-place-route | 348.5 | 613.2 | 16 |
| straps | 268.8 | 268.8 | 1 |
| post-layout | 267.4 | 267.4 | 1 |
| assemble | 264.0 | 92.5 | 36 |
| extract | 241.9 | 5.3 | 16 |
| lvs-only | 183.6 | 183.6 | 1 |
| block-kpex | 178.8 | 220.5 | 2 |
| drc-abut | 145.7 | 145.7 | 1 |
| gates | 128.5 | 128.5 | 1 |
| block-test | 124.6 | 124.6 | 1 |
| unit | 110.1 | 110.1 | 1 |
| spice-schem | 64.5 | 64.5 | 1 |
| damage | 58.7 | 58.7 | 1 |
| block-drc | 50.9 | 50.9 | 2 |
| kpex-setup | 45.2 | 45.2 | 1 |
| block-sim-test | 15.1 | 15.1 | 1 |
| block-route | 14.6 | 14.5 | 2 |
| block-pex | 10.9 | 3.1 | 2 |
| xor | 9.3 | 9.3 | 1 |
| block-gds | 8.4 | 8.4 | 2 |
| block-lvs | 8.0 | 8.0 | 2 |
| gen | 7.3 | 7.3 | 1 |
| compose | 3.0 | 0.2 | 3 |
| block-power | 0.7 | 0.6 | 2 |
| block-place | 0.6 | 0.6 | 2 |
| block-floorplan | 0.5 | 0.3 | 2 |
| block-cdl | 0.5 | 0.3 | 2 |
| lef-test | 0.4 | 0.4 | 1 |
| twins | 0.1 | 0.1 | 1 |
| readme | 0.1 | 0.1 | 1 |
