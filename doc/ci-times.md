# CI step times

CI must end within 60 minutes on two cores. The times below come from one run of `taskset -c 0,1 bash .ci/run` with CI=true in a fresh clone of commit 5a51750, with a copy of the shared folder beside it, on this workplace's machine. Cargo's registry cache under CARGO_HOME was already filled, so no crate was downloaded.

| step | time, two cores |
|---|---|
| `make`: cargo build of pomgen, release | 46 s |
| `make`: netlists, GDS and LEF of vreg_pair and vreg_mirror | under 1 s |
| `make`: device tables, 29 ngspice runs on two workers | about 78 s |
| `make test`: cargo build of the tests | 5 s |
| `make test`: cargo test | under 1 s |
| `make test`: signoff run (drc 3 s, lvs 1 s, pex 1 s, lef, lock, rebuilt and spec under 1 s each) | about 3 s |
| whole run | 134 s |

The device tables were also built alone with `make tables` in the working tree: 88 s under `taskset -c 0,1` and 27 s on all eight cores of this machine, and both builds wrote the same report byte for byte. The mismatch run, 2,400 instances in one operating point, is the longest single run at about 20 s, so it is queued first. The architecture's estimate for the tables is 5 minutes on two cores.

The spec rows do not simulate yet, because no testbench and no whole regulator exist. The architecture's estimate for the first release is 50 minutes, most of it in transients on the extracted netlist and in the extractions of the fault copies.
