# CI run on two cores

CI runs `.ci/run`, which installs what the machine lacks, installs CACE
into `build/cace-venv` and calls `make test`. `make test` builds and signs
off the two kits as two make jobs that share the cores. Each job signs off
`signoff/bias_KIT.toml` first, with its six fault reruns, and then
`signoff/cases_KIT.toml`. After both jobs come the CACE pass on SKY130,
the matching check on every built cell and library case of both kits, the
SG13G2 latch-up reach and wide-metal spaces, the SG13G2 kit's KLayout LVS,
and last the own tests. The budget is 60 minutes on a machine with two
cores.

## Latest timed run

The run was `taskset -c 0,1 .ci/run` on a clean clone of commit 395a833,
with an empty HOME and `CI=true`, on two cores of an 8-core machine whose
other cores ran one short picture build meanwhile. Each line of its output
was stamped with the seconds since the start. It passed.

| Part | Time |
|---|---|
| `.ci/run` in all | 3180 s (53.0 minutes) |
| `make test` | 3150 s |
| the SG13G2 job, both configurations | ended 1592 s after the start |
| the SKY130 job, both configurations | ended 2690 s after the start |
| CACE pass, matching check, latch-up reach, wide-metal check and KLayout LVS | 44 s |
| own tests, 653 passed | 446 s |

| Configuration | Ending | drc, lvs, pex | spec | faults |
|---|---|---|---|---|
| `signoff/bias_sky130.toml` | `SIGNOFF PASS` | 32, 14, 32 s | 1266 s | 1036 s, six entries |
| `signoff/bias_sg13g2.toml` | `SIGNOFF PASS` | 26, 4, 24 s | 709 s | 593 s, six entries |
| `signoff/cases_sky130.toml` | `SIGNOFF OPEN`, the listed `rail_narrow` miss only | 16, 8, 12 s | 46 s | 99 s, one entry |
| `signoff/cases_sg13g2.toml` | `SIGNOFF PASS` | 45, 7, 10 s | 87 s | none listed |

Every fault entry of both bias configurations was caught. Each copy of the
CACE pass agreed with the sign-off run within 0.5 %, its one xschem run
opened no TCP port, and the CI log holds no listening line. The matching
check was clean on all thirteen cells of each kit. The latch-up reach and
the wide-metal check were clean on all fifteen SG13G2 cells, blocks and
cases, and the kit's KLayout LVS matched all four SG13G2 cells. Every row
of both bias configurations gave the figure of the README's results
tables, which come from the run of 5e353f0, to the digits given there.

The run left 7 minutes of the budget, 543 s less than the run of 5e353f0.
The wide-metal check took under a second of it and its test suite 6 s. The
rest lies in parts that the same commands ran in both: the SKY130 rows
took 1266 s against 1170 s, its fault reruns 1036 s against 862 s, and the
own tests other than the wide-metal suite 440 s against 280 s. A change
that adds simulations to CI is weighed against the SKY130 job first.

## Timed run of 5e353f0

The run was `taskset -c 0,1 .ci/run` on a clean clone of commit 5e353f0,
with an empty HOME and `CI=true`, on two cores of an 8-core machine that
ran nothing else of weight meanwhile. Each line of its output was stamped
with the seconds since the start. It passed.

| Part | Time |
|---|---|
| `.ci/run` in all | 2637 s (43.9 minutes) |
| `make test` | 2614 s |
| the SG13G2 job, both configurations | ended 1509 s after the start |
| the SKY130 job, both configurations | ended 2328 s after the start |
| CACE pass, matching check, latch-up reach and KLayout LVS | 29 s |
| own tests, 628 passed | 280 s |

The two jobs shared the two cores until the SG13G2 job ended, so each
time below is that of a job running beside the other. The times are the
`seconds` of each check in `build/signoff/NAME/report.json`.

| Configuration | Ending | drc, lvs, pex | spec | faults |
|---|---|---|---|---|
| `signoff/bias_sky130.toml` | `SIGNOFF PASS` | 20, 18, 28 s | 1170 s | 862 s, six entries |
| `signoff/bias_sg13g2.toml` | `SIGNOFF PASS` | 32, 4, 18 s | 688 s | 559 s, six entries |
| `signoff/cases_sky130.toml` | `SIGNOFF OPEN`, the listed `rail_narrow` miss only | 9, 5, 7 s | 29 s | 60 s, one entry |
| `signoff/cases_sg13g2.toml` | `SIGNOFF PASS` | 38, 7, 9 s | 70 s | none listed |

Every fault entry of both bias configurations was caught by the item that
it names. In the CACE pass each copy agreed with the sign-off run within
0.5 %, and its one xschem run opened no TCP port. The CI log holds no
listening line. The matching check was clean on all thirteen cells of each
kit, and the kit's KLayout LVS matched all four SG13G2 cells.

The run left 16 minutes of the budget. The SKY130 job is the long one, and
its rows (1170 s) and fault reruns (862 s) take most of it.
