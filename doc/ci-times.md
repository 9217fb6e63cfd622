# CI step times

CI must end within 60 minutes on two cores. The times below come from one run of `taskset -c 0,1 bash .ci/run` with CI=true in a fresh clone of commit c3a3b43, with a copy of the shared folder beside it, on this workplace's machine. Cargo's registry cache under CARGO_HOME was already filled, so no crate was downloaded. During the first five minutes of `make`, single ngspice runs timed the benches on a third core (the table below). The step times inside `make` and `make test` are those that cargo, the CI script and signoff printed in that run's log and report.json; the tables and the sizing were not timed apart in it.

| step | time, two cores |
|---|---|
| `make`: cargo build of pomgen, release | 80 s |
| `make`: device tables (26 ngspice runs) and the sizing, then the netlists, GDS and LEF of every cell | 277 s |
| `make`, whole | 357 s |
| `make test`: cargo build of the tests | 24 s |
| `make test`: cargo test, with the stand-in cases of the benches and linearise.sh (2 s) and the three copies of the input pair in signoff's mode (14 s) | about 30 s |
| `make test`: the guard check's 30 tests and the check on every drawn cell | about 3 s |
| `make test`: signoff's spec check, 5 benches on the schematic | 86 s |
| `make test`: signoff's faults check, two copies with `make views`, one with the dropout row and one with the guard check | 57 s |
| `make test`: signoff's drc, lvs, pex and lef of the nine drawn cells | 8 s, 10 s, 10 s and under 1 s |
| `make test`, whole | 196 s |
| whole CI, the sum of the two steps | 9 min 13 s |

The longest single run of the sizing is the mismatch run, forty copies of the loop in one circuit swept from 0 V in 10 mV steps, so it is queued first.

Each bench settles the loop in a transient (README, Testbenches). The loop-gain and supply-rejection benches then write the circuit's listing and a nodeset of every node and load it again for their ac runs, and the load step runs on in its settling transient with its time step held to 2 us. One run of each bench at each corner, the decks that signoff wrote in `signoff run signoff/vreg.toml --only spec` at 6bfa965 and, for the three changed benches, at 46a4a50, run again one at a time with `ngspice -b` in signoff's `set ngbehavior=hsa` on one core of an otherwise idle machine, took:

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| regulation | 1.39 s | 1.45 s | 0.93 s | 1.07 s | 0.84 s | 1.00 s | 0.80 s |
| dropout | 0.72 s | 0.81 s | 0.85 s | 0.82 s | 0.55 s | 0.70 s | 0.57 s |
| loopgain, 2.2 uF, no load | 1.25 s | 1.10 s | 0.76 s | 0.85 s | 0.81 s | 0.90 s | 0.86 s |
| loopgain at 46a4a50 | 5.83 s | 0.97 s | 0.85 s | 0.88 s | 0.77 s | 0.90 s | 1.09 s |
| psrr | 0.75 s | 0.80 s | 0.67 s | 0.69 s | 0.61 s | 0.77 s | 0.67 s |
| psrr at 46a4a50 | 3.72 s | 1.12 s | 1.67 s | 0.76 s | 0.62 s | 0.90 s | 0.61 s |
| loadstep | 2.17 s | 2.14 s | 2.15 s | 2.14 s | 2.27 s | 2.15 s | 2.32 s |
| loadstep at 46a4a50 | 2.76 s | 1.09 s | 1.08 s | 1.06 s | 1.07 s | 1.27 s | 1.13 s |

At tt each operating point of the old loop-gain and supply-rejection runs, from the bench's own nodeset, ran through Newton's 5000 iterations and turned to dynamic gmin stepping, as their logs say. In the spec check of 6bfa965 no operating point of the 28 loop-gain and 7 supply-rejection runs turned to gmin stepping. The load step costs about 1 s more a run for its 2 us steps, 7 s over its seven runs.

The ratio of an extracted run's time to its schematic run's is measured at the first whole layout.

The architecture's estimate for the first release is 50 minutes, most of it in transients on the extracted netlist and in the extractions of the fault copies, none of which run yet.
