# Run times

We timed each run below on this project's machine (8 cores, 24 GiB), on a fresh clone of main at commit 6101570 with ../shared beside it. For the 2-core figures we pinned the run to two cores with `taskset -c 0,1`, where `nproc` then reports 2. Times are wall seconds.

| Run | Cores | Seconds | Verdict |
|---|---|---|---|
| `bash .ci/run` with CI=true and an empty HOME, whole | 2 | 45 | exit 0, SIGNOFF OPEN |
| `bash .ci/run`, whole | 8 | 42 | exit 0, SIGNOFF OPEN |
| `signoff run signoff/cfc_loop.toml` after the build | 2 | 18 | SIGNOFF OPEN |
| `signoff run signoff/cfc_loop.toml` after the build | 8 | 17 | SIGNOFF OPEN |
| `make gds`, cfc_ota's layout from source | 2 | 5.7 | 136.5 um x 74.7 um |

- The CI figures include `apt-get update`, the venv install and the tests (174 passed).
- The sign-off run holds drc, lvs and pex of cfc_ota and the two planted faults. Its spec rows stay open because no bench exists yet, so the run simulates nothing. The benches will take most of the 60 minutes that CI is allowed on 2 cores.
- The layout generator reports 5.4 s of its own in that run. The rest is Python start-up and the PCell library load.
