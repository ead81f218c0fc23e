# CI run on two cores

CI runs `.ci/run`, which installs what the machine lacks, installs CACE
into `build/cace-venv` and calls `make test`. `make test` builds and signs
off the two kits as two make jobs that share the cores. Each job signs off
`signoff/bias_KIT.toml` first, with its six fault reruns, and then
`signoff/cases_KIT.toml`. After both jobs come the CACE pass on SKY130,
the matching check on every built cell and library case of both kits, the
SG13G2 latch-up reach, the SG13G2 kit's KLayout LVS, and last the own
tests. The budget is 60 minutes on a machine with two cores.

## Latest timed run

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
its rows (1170 s) and fault reruns (862 s) take most of it, so a change
that adds simulations to CI is weighed against that job first.
