# CI step times

CI must end within 60 minutes on two cores. The times below come from one run of `taskset -c 0,1 bash .ci/run` with CI=true in a fresh clone of commit 4266119, with a copy of the shared folder beside it, on this workplace's machine. Cargo's registry cache under CARGO_HOME was already filled, so no crate was downloaded. The tables and the sizing were then timed alone in a second fresh clone, with `taskset -c 2,3 make tables` and `taskset -c 2,3 make sizing`, while the CI run above was still using cores 0 and 1.

| step | time, two cores |
|---|---|
| `make`: cargo build of pomgen, release | 70 s |
| `make`: device tables, 29 ngspice runs | 94 s, timed alone |
| `make`: sizing, 21 capacitance and bias-point runs, 15 operating-point and start-up runs, 14 loop-gain runs and the 2 runs of the second method | 57 s, timed alone |
| `make`: netlists, GDS and LEF of every cell | under 1 s |
| `make`, whole | 242 s |
| `make test`: cargo build of the tests | 16 s |
| `make test`: cargo test, the sizing's and the benches' tests included | about 10 s |
| `make test`: signoff's spec check, 5 benches on the schematic: 28 loop-gain, 7 each of regulation, dropout, PSRR and load step, and 80 mismatch runs of regulation | 283 s |
| `make test`: signoff's faults check, one copy with `make views` and the dropout row | 31 s |
| `make test`: the rest of signoff run (drc, lvs, pex, lef, lock, rebuilt) | about 6 s |
| `make test`, whole | 339 s |
| whole CI | 9 min 41 s |

The longest single run of the sizing is the mismatch run, forty copies of the loop in one circuit swept from 0 V in 10 mV steps, so it is queued first. signoff starts ngspice with `set ngbehavior=hsa`, in which each point of a DC sweep of this loop needs gmin stepping, so the DC benches step VIN by 50 mV (README, Testbenches).

The architecture's estimate for the first release is 50 minutes, most of it in transients on the extracted netlist and in the extractions of the fault copies, none of which run yet.
