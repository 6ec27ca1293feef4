# CI

`.ci/run` installs make and git from Debian, checks that signoff, KLayout, Magic, netgen and ngspice are on the PATH, and calls `make test`. That target installs the package with pytest, builds every GDS and netlist, runs the unit tests and the netlist comparison of every cell, and runs `signoff run signoff/uwb_emitter.toml` whole. CI then prints `signoff/pending` and its own run time. It fails when any of these steps fails. A sign-off that ends OPEN passes, because every open item stands in the pending list.

CI must end within 60 minutes on two cores (DR-6). The run below was made on a fresh clone with an empty HOME and the run pinned to two cores with `taskset -c 0,1`.

| Date | Cells | Cores | Wall time |
|---|---|---|---|
| 2026-12-23 | 10 cells (six inverters, four lone MOS devices), no spec bench | 2 | 25 s |

The whole emitter will add the pulse, tuning, mismatch, test-path and spectrum benches, which the plan estimates at about 40 minutes on two cores. Each issue that adds a bench renews this table.
