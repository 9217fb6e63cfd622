# CI step times

CI must end within 60 minutes on two cores. The times below come from one run of `taskset -c 0,1 bash .ci/run` with CI=true in a fresh clone of commit b19d80b, with a copy of the shared folder beside it, on this workplace's machine. Cargo's registry cache under CARGO_HOME was already filled, so no crate was downloaded. The tables and the sizing were then timed alone in the same clone, with `taskset -c 0,1 make tables` and `taskset -c 0,1 make sizing` after their build folders were removed.

| step | time, two cores |
|---|---|
| `make`: cargo build of pomgen, release | 65 s |
| `make`: device tables, 29 ngspice runs | 82 s, timed alone |
| `make`: sizing, 21 capacitance and bias-point runs, 15 operating-point and start-up runs, 14 loop-gain runs | 41 s, timed alone |
| `make`: netlists, GDS and LEF of every cell | under 1 s |
| `make`, whole | 188 s |
| `make test`: cargo build of the tests | 16 s |
| `make test`: cargo test, the sizing's tests included | about 5 s |
| `make test`: signoff run (drc, lvs, pex, lef, lock, rebuilt and spec) | about 6 s |
| `make test`, whole | 27 s |

The longest single run of the sizing is the mismatch run, forty copies of the loop in one circuit swept from 0 V in 10 mV steps, at about 35 s when its deck was run alone on one core, so it is queued first. The architecture's estimate for the tables is 5 minutes and for the sizing with its re-simulation 3 minutes on two cores.

The spec rows do not simulate yet, because no testbench exists. The architecture's estimate for the first release is 50 minutes, most of it in transients on the extracted netlist and in the extractions of the fault copies.
