# Run times

We timed each run below on this project's machine (8 cores, 24 GiB), on a fresh clone of main with ../shared beside it. For the 2-core figures we pinned the run to two cores with `taskset -c 0,1`, where `nproc` then reports 2. Times are wall seconds.

## Whole runs

| Run | Commit | Cores | Seconds | Verdict |
|---|---|---|---|---|
| `bash .ci/run` with CI=true and an empty HOME, whole, after two commits of notes | dc6bd07 | 2 | 2572 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole, with the stall and EN-rising deck tests | 72833c8 | 2 | 2849 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole, with fvc | ac689d5 | 2 | 2748 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole, with trim_dac | b6b2a97 | 2 | 1509 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole, with fvc_phases and its cells | 72f4fa9 | 2 | 478 | exit 0, SIGNOFF OPEN |
| the same, before them | fb20b64 | 2 | 178 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole | 883462d | 2 | 389 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole | 7141e13 | 2 | 323 | exit 0, SIGNOFF OPEN |
| the same, before the capacitor cells | 4f38160 | 2 | 288 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole | 39be88f | 2 | 275 | exit 0, SIGNOFF OPEN |
| `signoff run signoff/cfc_loop.toml` after the build | 39be88f | 2 | 234 | SIGNOFF OPEN |
| `signoff run signoff/cfc_loop.toml` after the build | 39be88f | 8 | 90 | SIGNOFF OPEN |
| `bash .ci/run`, whole, before the OTA benches | 6101570 | 2 | 45 | exit 0, SIGNOFF OPEN |
| `make gds`, cfc_ota's layout from source | 6101570 | 2 | 5.7 | 136.5 um x 74.7 um |
| `make gds`, cfc_ota's layout from source, within the CI run | 883462d | 2 | 14.7 | 116.5 um x 83.6 um |
| `signoff run signoff/cfc_loop.toml` after the build, with fvc_phases | 4d6c900 | 8 | 137 | SIGNOFF OPEN |
| `make gds`, fvc_phases's layout and its cells from source | 4d6c900 | 8 | 19.3 | 72.09 um x 87.14 um |

- The CI figures include `apt-get update`, the venv install and the tests (182 passed at 39be88f, 183 at 4f38160, 257 at 7141e13, 293 at 883462d, 371 at 72f4fa9, 403 at b6b2a97).
- fvc takes CI from 1509 s at b6b2a97 to 2748 s at ac689d5, 45.8 minutes, over the plan's 45-minute hold and under the specification's 60. Of it the tests took 253 s (425 passed), the spec check 2227 s, the faults 204 s, and drc, lvs and pex 32, 22 and 22 s. During the run other simulations of ours ran on the six cores that CI was not pinned to. The spec check grew from 1182 s to 2227 s. fvc_watchdog's five corners come to about 1,050 CPU s if ss_hot and sf_hot cost what tt does and fs_cold what ff_cold does (see Benches), about half the growth on 2 cores. We have not traced the rest.
- At 72833c8, with nothing else running on the machine, CI took 2849 s, 47.5 minutes: the tests 254 s (430 passed), the spec check 2274 s, the faults 259 s, and drc, lvs and pex 22, 25 and 25 s. The five tests that it adds take about 2 s. At dc6bd07, whose commits since 72833c8 change only notes, it took 2572 s, also alone: the tests 233 s, the spec check 2074 s and the faults 203 s. The same work took 2572 to 2849 s in these runs, so the 2-core figure is known to about 10% only.
- trim_dac takes CI from 481 s at b778321 (the previous issue's closing run) to 1509 s at b6b2a97. The spec check took 1182 s of it, and the trim benches' 50 runs, about 1550 CPU s (see Benches), are most of the growth. The tests took 139 s, of which the steering cases on the schematic netlists about 130 s. The plan holds CI under 45 minutes on 2 cores, and this run took 25.
- fvc_phases and its eight cells add 300 s to CI, from the runs of fb20b64 and 72f4fa9, both on fresh clones on this machine. The first ran alone. During the second, other simulations ran on the six cores that CI was not pinned to. The previous record of fb20b64 is 370 s, so load moves a whole run by more than a minute. The spec check took 390 s at 72f4fa9, and the fvc_phases bench's 20 runs, about 490 CPU s (see Benches), are most of the growth. drc, lvs, pex and the faults grew by a few seconds each.
- At 883462d the spec check took 294 s against 234 s at 39be88f. The stacks and the fold give the extracted OTA 193 devices against 130, 66 of them dummies against 27, and every OTA bench run takes longer (see Benches).
- The capacitor cells add 35 s to CI, from the two runs of 4f38160 and 7141e13 made one after the other. The sign-off parts that grew are drc (19 to 29 s), lvs and pex (2 to 12 s each), spec (224 to 234 s) and faults (21 to 24 s), and the tests took 8 s more. An earlier run of 4f38160 took 219 s, so the machine's load moves a whole run by more than the cells add.
- At 39be88f the sign-off run holds drc, lvs and pex of cfc_ota, the two planted faults and the OTA benches. The benches take most of it.

## Benches

CPU seconds are ngspice's user and system time summed over every run of a bench. We took each run.sp from a sign-off run and ran it again under `/usr/bin/time`: the OTA benches from the 8-core run at 39be88f, six at a time, and the capacitor benches from the CI run at 7141e13, one at a time. signoff's own work around the runs is not counted.

| Bench | Runs | CPU s | CPU s per run |
|---|---|---|---|
| ota_dc, 40 samples at five corners | 200 | 196 | 1.0 |
| ota_ac, nine vcm and vout points at five corners | 45 | 149 | 3.3 |
| ota_dc and ota_ac | 245 | 345 | |
| ota_dc, stacked and folded cell | 200 | 354 | 1.8 |
| ota_ac, stacked and folded cell | 45 | 255 | 5.7 |
| ota_dc and ota_ac, the same cell before the stacks | 245 | 363 | |
| caps_ac, five corners | 5 | 1.5 | 0.3 |
| cint_ac, tt | 1 | 0.3 | 0.3 |
| fvc_phases, four fcmp and duty cases at five corners | 20 | 490 | 24.5 |
| trim_dac, 64 codes, three output sweeps and EN low, five corners and 40 samples at tt | 45 | about 1150 | 25 to 26 |
| trim_steering, fvc_phases and trim_dac at 12 MHz, five corners | 5 | about 400 | 74 to 90 |
| fvc_watchdog, six transient runs a corner, tt only | 1 | 151 | 151 |
| fvc_watchdog, six transient runs a corner, ff_cold only | 1 | 300 | 300 |

- Most of an ota_dc run is ngspice reading the kit's models. The operating point itself takes 14 Newton iterations from the starting guesses.
- The nine ota_ac runs at fs_cold still fall back to gmin stepping and take 7.7 to 12.9 s each. The other 36 take 1.4 to 2.2 s.
- The last three rows are the runs of the CI run at 883462d and of a sign-off run at aab354a, the cell before the stacks, run four at a time, each pinned to a core of its own. The same cell's benches took 363 CPU s there against 345 s in the first measurement.
- The stacked cell's runs take 1.6 to 1.8 times as long. Newton needs 63 iterations at tt in ota_ac before and after, and the time goes into the larger netlist, 2794 circuit equations against 1864, and its subcircuit expansion, 1.5 s against 0.56 s.
- The fvc_phases row comes from the 20 run.sp files of the sign-off run at 4d6c900, run again four at a time on the 8-core machine while other simulations ran. Each run simulates 4.4 to 5.0 us of the extracted cell, 158 devices before signoff's LVS merges the parallel ones into 156, at 4.6 to 6.2 CPU s per simulated us, against the plan's 8 s for a stand-in of the whole block.
- The trim rows come from run.sp files of the sign-off run at 0f2abf6, tt and fs_cold of each bench, run four at a time on the 8-core machine with little else running. Each trim_dac run holds 64 operating points, and each starts at gmin stepping (doc/trim_dac.md). The whole sign-off run at 0f2abf6 took 480 s and 2597 CPU s on 8 cores.
- The plan's CI table allows 5 CPU minutes for the OTA and the capacitor benches together. The OTA benches took 5.8 before the stacks and take 10.2 now, and the capacitor benches add 2 s.
- The fvc_watchdog row is the run.sp of `signoff sim signoff/cfc_loop.toml fvc_watchdog` on the extracted fvc of 1060465 with the deck of 1a0760c, set to tt and run alone under `/usr/bin/time` with `rusage trantime tranpoints` after each transient. The six runs of one corner simulate 9.52 us of the extracted cell, 493 devices and 1116 wiring capacitors, in 151 CPU s, 15.9 s per us against the plan's 8 s for a stand-in of the whole block.

| fvc_watchdog run | Simulated us, tt | CPU s, tt | CPU s per us, tt | Simulated us, ff_cold | CPU s, ff_cold | CPU s per us, ff_cold |
|---|---|---|---|---|---|---|
| 12 MHz, the first transfer and reset | 0.19 | 12.7 | 67 | 0.19 | 19.1 | 101 |
| VCMP stopped high, until VPK passes 1.5 V | 1.25 | 21.4 | 17.1 | 1.23 | 34.1 | 27.8 |
| VCMP stopped low, until VPK passes 1.5 V | 1.40 | 26.5 | 19.0 | 1.37 | 47.2 | 34.5 |
| EN falling mid-XFER | 1.32 | 16.6 | 12.6 | 1.31 | 43.3 | 33.0 |
| EN falling mid-RST | 1.34 | 17.7 | 13.2 | 1.34 | 44.4 | 33.2 |
| VCMP at 2 MHz | 4.02 | 37.9 | 9.4 | 4.02 | 83.1 | 20.7 |

- The cost goes with the edges more than with the simulated time: the 12 MHz run takes 67 s per us, and the 2 MHz run, with an edge every 250 ns, 9.4 s per us.
- The ff_cold row is the run.sp of `signoff sim signoff/cfc_loop.toml fvc_watchdog --corner ff_cold` on the extracted fvc of ac689d5, pinned to a core of its own under `/usr/bin/time` with the same rusage lines. It did not run alone: a CI run held two other cores and the design review's simulations four more. Its transients take 271 of its 300 CPU s and need 46,677 Newton iterations against the tt run's 132.8 s of transients. The cold corner costs about twice the typical one, as the plan's budget assumes, though the load on the machine may account for part of that.

## Against the plan's budget

The plan's budget gives each bench CPU minutes on one core, with the simulation netlist, trim codes from the previous solution and the other levers of its Simulation economy in place. None of those levers is built yet, so our figures are for the extracted cells as Magic writes them.

| Bench | Plan's budget line | tt, CPU s | ff_cold, CPU s |
|---|---|---|---|
| fvc_watchdog | 5 runs of about 60 VCMP periods, 6 CPU minutes | 151 | 300 |

- fvc_watchdog is over its line. The two measured corners alone take 451 CPU s, 7.5 minutes. With ss_hot and sf_hot at tt's cost and fs_cold at ff_cold's, the five come to about 1,050 CPU s, 17.5 minutes. Five of its six runs have VCMP at 9.5 or 12 MHz, and they take 95 of the 133 CPU s of transients at tt.
- What would cut it: the plan's simulation netlist of fvc, with parallel devices merged, which a trial in the plan ran 2.2 times faster on the same cell.

