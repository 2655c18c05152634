# CI time

CI must end within 60 minutes. The figures below come from `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit f4fda2f, on this eight-core machine, and from the single runs named in the table.

| step | wall time |
|---|---|
| packages | 3 s |
| unit tests, with the venv made from PyPI | 260 s |
| sign-off, whole | 33 s |
| the whole of `.ci/run` | 296 s |

| run | CPU time, one thread |
|---|---|
| line capacitance bench on the extracted 16 by 16 core, one corner (`signoff sim signoff/tcam.toml line_caps --corner tt`) | 29 s |

The sign-off runs its four line-capacitance runs side by side, and DRC, LVS and extraction of all four cells took 16, 8 and 8 s of wall time. The unit tests run one test at a time, and most of their 260 s goes in the periphery benches at tt. The 684 tests took 232 s inside pytest, and the venv took the rest. The timings of single benches were not taken again on this commit. The charge bench's quick run took 17 s and the clock bench's 11 s when they were last changed, with other simulations sharing the machine. A test runs at most three ngspice runs side by side, so CI fits 60 minutes on two cores with room to spare.

`make periphery`, outside CI, ran its 353 runs in 27 minutes of wall time on three workers (79 CPU minutes) at commit f4fda2f. The three 40-sample mismatch benches (comparator offset, detector offset and detector trip) take most of it. `make comparators`, also outside CI, ran its 504 runs in 64 minutes on three workers.

Not measured yet: the search, mc and writeread benches, which do not exist. The 160 runs of the mc bench will dominate CI (the architecture plan, section "CI time"), and this note gains their measured CPU seconds and the cores that they need when they are built (`project:array`, `tcam:spec:search_errors_mc*`).
