# CI time

CI must end within 60 minutes. The figures below come from `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 7501989, on this eight-core machine, and from the single runs named in the table.

| step | wall time |
|---|---|
| packages | 4 s |
| unit tests, with the venv made from PyPI | 58 s |
| sign-off, whole | 46 s |
| the whole of `.ci/run` | 108 s (254 s of user CPU) |

| run | CPU time, one thread |
|---|---|
| line capacitance bench on the extracted 16 by 16 core, one corner (`signoff sim signoff/tcam.toml line_caps --corner tt`) | 29 s |

The sign-off runs its four line-capacitance runs side by side, and DRC, LVS and extraction of all four cells took 16, 8 and 8 s of wall time. The whole of CI today needs about 4.5 CPU minutes, so it fits 60 minutes on two cores with room to spare.

Not measured yet: the search, mc and writeread benches, which do not exist. The 160 runs of the mc bench will dominate CI (the architecture plan, section "CI time"), and this note gains their measured CPU seconds and the cores that they need when they are built (`project:array`, `tcam:spec:search_errors_mc*`).
