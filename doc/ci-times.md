# CI step times

CI must end within 60 minutes on two cores. The times below come from one run of `taskset -c 0,1 bash .ci/run` with CI=true in a fresh clone of commit 773449b, with a copy of the shared folder beside it, on this workplace's machine, while no other job of this project ran. Cargo's registry cache under CARGO_HOME was already filled, so no crate was downloaded. The step times inside `make` and `make test` are those that cargo, the CI script and signoff printed in that run's log; the tables and the sizing were not timed apart in it.

| step | time, two cores |
|---|---|
| `make`: cargo build of pomgen, release | 66 s |
| `make`: device tables (26 ngspice runs) and the sizing, whose mismatch run now also saves each copy's divider tap, then the netlists, GDS and LEF of every cell | 204 s |
| `make`, whole | 270 s |
| `make test`: cargo build of the tests | 21 s |
| `make test`: cargo test, with the reader, limit and wrong-corner tests of the sizing and the new stand-in cases of the benches | about 10 s |
| `make test`: the guard check's 30 tests and the check on every drawn cell | about 3 s |
| `make test`: signoff's spec check, 5 benches on the schematic | 82 s |
| `make test`: signoff's faults check, two copies with `make views`, one with the dropout row and one with the guard check | 40 s |
| `make test`: signoff's drc, lvs, pex and lef of the nine drawn cells | 7 s, 8 s, 8 s and under 1 s |
| `make test`, whole | 156 s |
| whole CI | 7 min 6 s |

The longest single run of the sizing is the mismatch run, forty copies of the loop in one circuit swept from 0 V in 10 mV steps, so it is queued first.

Each bench settles the loop in a transient (README, Testbenches). One run of each bench at each corner, the decks that signoff wrote in the spec check of `make test` at 7f54c8a, run again one at a time with `ngspice -b` in signoff's `set ngbehavior=hsa` on one core, took:

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| regulation | 0.59 s | 0.69 s | 0.48 s | 0.53 s | 0.46 s | 0.53 s | 0.47 s |
| dropout | 0.39 s | 0.39 s | 0.38 s | 0.41 s | 0.37 s | 0.40 s | 0.35 s |
| loopgain, 2.2 uF, no load | 0.51 s | 0.57 s | 0.48 s | 0.57 s | 0.48 s | 0.65 s | 0.50 s |
| psrr | 0.59 s | 0.79 s | 0.58 s | 0.45 s | 0.36 s | 0.56 s | 0.39 s |
| loadstep | 0.61 s | 0.56 s | 0.60 s | 0.60 s | 0.59 s | 0.58 s | 0.54 s |

The ratio of an extracted run's time to its schematic run's is measured at the first whole layout.

The architecture's estimate for the first release is 50 minutes, most of it in transients on the extracted netlist and in the extractions of the fault copies, none of which run yet.
