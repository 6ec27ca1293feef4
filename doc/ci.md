# CI

`.ci/run` installs make, git and patch from Debian, checks that signoff, KLayout, Magic, netgen, ngspice and the kit are there, and calls `make test`. That target makes the checkout's own environment in `build/venv`, prints where `viefold` is imported from, builds every GDS and netlist, runs the unit tests, the netlist comparison of every cell and the guard-ring check of every GDS, and runs `signoff run signoff/uwb_emitter.toml` whole, faults included. CI then prints the figures that the sign-off measured (its `spec/values.csv`), `signoff/pending` and its own run time. It fails when any of these steps fails or the figures are missing. A sign-off that ends OPEN passes, because every open item stands in the pending list.

CI must end within 60 minutes on two cores (DR-6). The run below was made on a fresh clone with an empty HOME and the run pinned to two cores with `taskset -c 0,1`.

| Date | Cells | Cores | Wall time |
|---|---|---|---|
| 2026-12-23 | 10 cells (six inverters, four lone MOS devices), no spec bench | 2 | 25 s |
| 2026-12-23 | the same cells, the vm bench at seven corners for the vm3 row, two faults | 2 | 55 s |
| 2026-12-23 | 20 cells (the passives and switch pairs added, LEF for every cell) | 2 | 61 s |
| 2026-12-23 | 28 cells (diode arrays, guard rings and the routed chain3, rows2 and wide_net added), three faults, commit 4381c5c | 2 | 43 s |
| 2026-12-23 | 29 cells (supply_clamp added, with wire resistance), the clamp bench at seven corners, commit e7edbaa | 2 | 2 min 52 s |
| 2026-12-23 | 30 cells (vcro added), the prf_mc bench with 40 mismatch samples, commit 4a47ae0 | 2 | 7 min 1 s |
| 2026-12-23 | 30 cells, the prf_mc bench and the tuning bench at seven corners with inverter 2 widened, commit 69d5d93 | 2 | 28 min 19 s |
| 2026-12-23 | 30 cells (vcro with its VCTRL decap), the tuning and prf_mc benches at a 20 ps cap, the stop bench at three corners, the clamp's step and ramp runs, commit 8e8f193 | 2 | 18 min 39 s |
| 2026-12-23 | the same benches, with the strict readers, the build's size ceilings (1017 unit tests) and the ring count over every GDS, commit 4ee7063 | 2 | 17 min 19 s |

## Step and solver

The tuning and mismatch benches now run at a 20 ps cap instead of 5 ps, which the vcro note compares at all seven corners. On two cores the tuning bench took 10 min 5 s at 20 ps against 28 min 17 s at 5 ps for the same seven corners (`signoff sim signoff/uwb_emitter.toml tuning -j 2`, with `--at tmax=5p` for the second, run side by side on 2026-12-23). The stop bench adds 6 min 1 s on two cores for its three corners.

ngspice 45 here has KLU (`.options klu`). It was timed against the default solver on one core each, with every figure the same to the printed digits:

| Bench and corner | Default (s) | KLU (s) | KLU / default |
|---|---|---|---|
| tuning, tt (extracted vcro) | 116.8 | 118.5 | 1.01 |
| clamp before its step and ramp runs, slow_hot (supply_clamp with wire resistance) | 43.0 | 30.8 | 0.72 |
| clamp with its step and ramp runs, fast_hot | 40.9 | 39.3 | 0.96 |
| clamp with its step and ramp runs, slow_hot | 59.0 | 110.8 | 1.88 |

The times include extraction. KLU gave no steady gain, and on the clamp bench as it stands it was slower at slow_hot, so no bench uses it. It should be timed again on the whole emitter, which has far more extracted devices.

The tuning bench added about 21 minutes to the run before this change. In the run of 8e8f193 the sign-off's spec group took 1,060 s of the 18 min 39 s. The whole emitter will add the pulse, test-path and spectrum benches, which leaves them about 31 minutes on two cores inside the 50 that we plan for. Each issue that adds a bench renews this table.
