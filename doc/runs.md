# Run times

We timed each run below on this project's machine (8 cores, 24 GiB), on a fresh clone of main with ../shared beside it. For the 2-core figures we pinned the run to two cores with `taskset -c 0,1`, where `nproc` then reports 2. Times are wall seconds.

## Whole runs

| Run | Commit | Cores | Seconds | Verdict |
|---|---|---|---|---|
| `bash .ci/run` with CI=true and an empty HOME, whole, with fvc_transfer, while five 24-period studies ran on other cores | 2058d55 | 2 | 2070 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole, nothing else running | 3d4b42b | 2 | 1424 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole, with the run-time notes, nothing else running | 1e01979 | 2 | 1548 | exit 0, SIGNOFF OPEN |
| `bash .ci/run` with CI=true and an empty HOME, whole, with fvc's simulation netlist, the trim code sweep, the step limits and the tests in two workers | 9f77072 | 2 | 1933 | exit 0, SIGNOFF OPEN |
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
- At 2058d55, with fvc_transfer and its tests, CI took 2070 s, 34.5 minutes: the tests 102 s (509 passed), the spec check 1707 s with 39 items, the faults 165 s, and drc, lvs and pex 62, 40 and 40 s. Five of our 24-period studies and a budget deck held five to six other cores throughout, so the run is slower than a quiet one by an amount we have not measured. The spec check grew by 469 s over 1238 s at 8a92d02, about what fvc_transfer's 879 CPU s on two cores would add.
- At 3d4b42b, whose commit since 1e01979 changes notes and a comment, CI took 1424 s, 23.7 minutes, with nothing else running: the tests 87 s (455 passed), the spec check 1140 s, the faults 128 s, and drc, lvs and pex 24, 28 and 27 s. The two quiet runs of the same work differ by 124 s.
- At 1e01979, whose commit since 9f77072 changes notes and the merge script's reading of m, CI took 1548 s, 25.8 minutes, with nothing else running on the machine: the tests 94 s (455 passed), the spec check 1240 s, the faults 136 s, and drc, lvs and pex 29, 33 and 32 s. The spec check kept its 38 items and the faults their 5. The same content took 2572 to 2849 s at dc6bd07 and 72833c8, and the last CI of that content, at 5df95b7, 2776 s.
- At 9f77072 CI took 1933 s, 32.2 minutes, against 2572 to 2849 s for the same content at dc6bd07 and 72833c8: the tests 86 s (454 passed), the spec check 1605 s, the faults 168 s, and drc, lvs and pex 28, 29 and 28 s. Our bench timings held the other six cores the whole time, so the run was slower than on a quiet machine by an amount we have not measured. The spec check kept its 38 items and the faults their 5.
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

The plan's budget gives each bench CPU minutes on one core, with its Simulation economy's levers in place. We ran each bench at tt and ff_cold with `signoff sim signoff/cfc_loop.toml BENCH --corner tt,ff_cold`, on a worktree of 5df95b7 (before) and on main with the changes of 9e7f9bd and 9f77072 (after), and ran every run.sp again under `/usr/bin/time`, four at a time on four cores of their own. The two states ran side by side, and for trim_dac the CI run at 9f77072 held the last two cores, so every core was busy. A trim_dac run took 22 CPU s here against 15 to 20 s side by side on two cores, so these figures are high by up to a third.

Five corners are estimated as three times tt and twice ff_cold, since ss_hot and sf_hot cost about what tt does and fs_cold what ff_cold does. trim_dac's 40 samples run at tt only, and its tt column holds them.

| Bench | Runs in CI | tt, CPU s, before | tt, after | ff_cold, before | ff_cold, after | Five corners, CPU min, before | After | Plan's budget line |
|---|---|---|---|---|---|---|---|---|
| ota_dc | 200 | 37.6 | 39.7 | 36.1 | 40.1 | 3.1 | 3.3 | |
| ota_ac | 45 | 19.0 | 19.5 | 18.6 | 18.5 | 1.6 | 1.6 | |
| caps_ac, cint_ac | 6 | 0.5 | 0.5 | 0.4 | 0.4 | 0.0 | 0.0 | |
| OTA and capacitor benches | 251 | | | | | 4.7 | 4.9 | 10 |
| fvc_phases, 4.4 to 5.0 us a run | 20 | 168.2 | 73.2 | 214.4 | 103.1 | 15.6 | 7.1 | |
| trim_dac, 64 codes, three output sweeps, EN low | 45 | 1654.0 | 919.4 | 55.3 | 21.5 | 30.9 | 16.8 | |
| trim_steering, 0.86 us | 5 | 108.8 | 49.1 | 121.7 | 58.1 | 9.5 | 4.4 | |
| fvc_phases, trim_dac, trim_steering | 70 | | | | | 55.9 | 28.3 | 12 |
| fvc_watchdog, 9.5 us a corner in six transients | 5 | 241.2 | 105.2 | 298.5 | 149.3 | 22.0 | 10.2 | 6 |
| all benches | 326 | | | | | 82.6 | 43.5 | 28 |

- The OTA and capacitor benches sit within their line. Most of an ota_dc run is ngspice reading the kit's models.
- fvc_phases, trim_dac and trim_steering together are 2.4 times their line. trim_dac's 40 samples take 15 of the 28 minutes, 22.4 CPU s each. In a sample we timed, the code sweep took 26 of 31 s: 1,009 points at reltol 1e-5 on Magic's netlist of trim_dac, which keeps every unit apart so that each has its own mismatch draw. Fewer points per code would cut it where Newton still holds: with 8 steps in place of 16 the sweep fell back to gmin stepping at 26 codes at tt.
- fvc_watchdog is 1.7 times its line, with the merged netlist. Its six runs simulate 9.5 us a corner, of which the 2 MHz run takes 4 us to read WATCHDOG over eight periods, and the forced runs last until VPK passes 1.5 V. The cost goes with the edges (the fvc_watchdog table above), so what would cut it is fewer VCMP periods in the 12 MHz and EN runs. A looser reltol stopped at ff_cold (Integration settings below).

## fvc_transfer

We ran the bench at each corner with `signoff sim signoff/cfc_loop.toml fvc_transfer --corner CORNER --samples 0 -j 1` on the simulation netlist of fvc from the layout of 1060465, with the deck as committed in this issue, under `/usr/bin/time`, three corners at a time. Five 24-period studies of ours ran on the other cores, so the figures may be high by up to a third, as for the budget table above.

| Corner | Runs | CPU s | Why it stopped |
|---|---|---|---|
| tt | 5 | 183.7 | the confirming pair had not settled |
| ss_hot | 4 | 133.7 | the confirming pair had not settled |
| ff_cold | 6 | 245.8 | the confirming pair moved three times |
| sf_hot | 4 | 112.0 | the confirming pair had not settled |
| fs_cold | 6 | 204.1 | the confirming pair had not settled |
| five corners | 25 | 879.3, 14.7 CPU minutes | |

Each transient at tt and ff_cold, from the same run.sp files run again with `rusage trantime tranpoints` after each transient, each on a core of its own while a CI run held two other cores:

| Run | tt, code | tt, transient CPU s | tt, time points | ff_cold, code | ff_cold, transient CPU s | ff_cold, time points |
|---|---|---|---|---|---|---|
| search | 16 | 30.9 | 3152 | 16 | 38.9 | 3436 |
| search | 48 | 29.5 | 3165 | 48 | 34.3 | 3448 |
| pair | 50 | 29.6 | 3163 | 27 | 31.3 | 3392 |
| pair | 51 | 30.1 | 3186 | 28 | 35.7 | 3401 |
| pair, moved | 49 | 28.9 | 3161 | 26 | 34.0 | 3398 |
| pair, moved | | | | 25 | 34.2 | 3369 |
| whole run, with reading the netlist | | 156.3 | | | 220.7 | |

- The plan's line is 16 CPU minutes for five runs of about 50 VCMP periods. Each transient holds 8.25 VCMP periods. In the busy runs of the first table a run took 36.7 CPU s on average at tt and 41.0 s at ff_cold, and in the quieter ones of the second 28.9 to 30.9 s and 31.3 to 38.9 s, 3.6 and 4.2 s a period on average.
- On the drawn cell no corner reaches the runs at 6 and 12 MHz, so the figure above is short of what a converter that settles would cost. Two runs more a corner, at the corner's average cost a run, give about 20 CPU minutes for the five corners, 1.3 times the line.
- The pair's moves cost most. At ff_cold and fs_cold the search's line missed by two and three codes, because its unsettled readings drift as well as close on the target (doc/fvc_transfer.md), and each move is a run. Once IRP settles within four periods the search should land within a code, and five runs a corner of about 8 VCMP periods would sit near the line.
- The same runs before vntol, rshunt and KLU were added took 1078 CPU s for the five corners on a machine as busy, and every corner ran the same codes in the same order. We have not timed the three settings apart.

## Simulation netlist of fvc

We ran fvc_watchdog at tt and ss_hot on both netlists of the layout of 1060465, with the code of 9e7f9bd: `signoff sim signoff/cfc_loop.toml fvc_watchdog --corner tt,ss_hot` on ours, and the same with build/sim/magic/cfc_loop.toml on Magic's. Figures are from each run's log. CPU is each run.sp run again under `/usr/bin/time`, pinned to a core of its own, three such runs at a time while two helpers' simulations held five other cores.

| Figure | Row's margin | tt, Magic's | tt, merged | ss_hot, Magic's | ss_hot, merged |
|---|---|---|---|---|---|
| force_us | 0.94 us or more | 1.02349 | 1.02349 | 1.05823 | 1.05826 |
| force_low_us | | 1.00981 | 1.00981 | 1.04358 | 1.04362 |
| vpk_drop_mv | 50 mV | 0 | 0 | 0 | 0 |
| idd_off_ua | 0.033 uA or more | 0.057635 | 0.057635 | 0.066519 | 0.066519 |
| forced_2mhz | | 0 | 0 | 0 | 0 |
| watchdog_peak, V | | 0.12457 | 0.12479 | 0.13013 | 0.13007 |
| idd_clocked_xfer_ua | | 4.657 | 4.651 | 4.535 | 4.670 |
| idd_clocked_rst_ua | | 3.811 | 3.888 | 3.763 | 3.768 |
| CPU s | | 256.7 | 138.7 | 241.1 | 126.4 |

- Every row's figure moves by less than a thousandth of its margin, so the merge passes the issue's tenth by a wide gap. The merged netlist runs 1.85 to 1.9 times faster.
- idd_clocked, the supply current averaged over 0.3 to 0.5 us after EN falls with VCMP still running, moves by up to 3%. It has no row. It averages switching spikes over about two VCMP periods, so it follows the time steps that each netlist takes.
- IRP at code 32, from C1's slope before the stall in benches/fvc_design/stall_template.cir at tt times the C1 net's 1023.475 fF, reads 7.72914 uA on Magic's netlist and 7.72919 uA on ours, 6 ppm apart. The stall deck took 137.3 CPU s on Magic's netlist and 67.2 s on ours. trim_dac's own bench runs on Magic's netlist of trim_dac and is not part of this comparison.

## trim_dac's code sweep

From 9f77072 trim_dac.sp reads the 64 codes in one dc sweep in Gray order (doc/trim_dac.md) in place of 64 operating points, each from gmin stepping. We ran the bench of 5df95b7 and the new one at the five corners (`signoff sim signoff/cfc_loop.toml trim_dac --corner tt,ss_hot,ff_cold,sf_hot,fs_cold --samples 0`) and in the 40 samples at tt (`--corner tt --samples 40`), and compared every printed figure of the 45 runs.

| Figure | Largest change | Where | Bound |
|---|---|---|---|
| irp_code0_ua | 0.005 nA | tt | 0.01% and 0.1 nA |
| irp_code32_ua | 0.005 nA | tt | 0.01% and 0.1 nA |
| irp_code63_ua | 0.049 nA, 4.7 ppm | fs_cold | 0.01% and 0.1 nA |
| lsb_na | 0.0008 nA | fs_cold | 0.1 nA |
| dnl_least_lsb | 0.00012 LSB | ff_cold | 0.001 LSB |
| dnl_greatest_lsb | 0.00084 LSB | fs_cold | 0.001 LSB |
| carry_step_lsb | 0.00012 LSB | sample 7 | 0.001 LSB |
| code_8ua | 0 | | equal |
| copy_phases_ratio, copy_ota_ratio | 2.5e-8 | sample 15 | 0.01% |
| output_change_pct | 2.7e-6, from 0.002104 to 0.002107 | tt | |
| idd_off_ua | 5e-8 uA | tt | |

- The 0.00084 LSB at fs_cold is the old bench's rounding. It kept six digits of each current, 0.1 nA once IRP passes 10 uA. The old method printed at full precision reads dnl_greatest_lsb at fs_cold as 1.000086, the new bench 1.000087 and the new sweep at reltol 1e-7 1.000085, where the old bench printed 1.000921.
- output_change_pct reads a span of about 0.2 nA and idd_off_ua about 2 pA, so both sit at the solver's resolution, far under their limits.
- A run took 15 to 20 CPU s against 31 to 37 s before, the two run side by side on two cores at tt, ff_cold and fs_cold. The 40 samples fall back to gmin stepping more often than the corners, 68 times in all, and take 18.7 s a run on average.

## Integration settings

We ran fvc_watchdog (merged netlist) and fvc_phases at tt and fs_cold from the run.sp files of `signoff sim` at 9e7f9bd, with only the `.option` line changed, each pinned to a core of its own, three at a time. The bound is a tenth of each row's margin at its baseline figure, gear at reltol 1e-4.

| Setting | fvc_watchdog CPU, both corners | Worst row move, share of margin | fvc_phases CPU, eight runs | Worst row move, share of margin |
|---|---|---|---|---|
| gear, reltol 1e-4 (kept) | 288.5 s | | 360.4 s | |
| trap, reltol 1e-4 | 230.3 s | 0.0005 | 340.0 s | 0.060 (xfer_ns, fs_cold) |
| gear, reltol 1e-3 | 174.9 s | 0.0020 | 299.8 s | 0.29 (gap_xfer_rst_ns), and one run stopped on a too-small time step |
| trap, reltol 1e-3 | 137.7 s | figures lost at tt | 277.9 s | 0.23 (ramp_error_ns) |

- gear at reltol 1e-3 passed fvc_watchdog at tt and fs_cold. Run at all five corners, it stopped at ff_cold on a too-small time step at the IBIAS node, so fvc_watchdog keeps 1e-4.
- trap at reltol 1e-3 lost RST's first edge at tt in the 12 MHz run, and the EN case that needs it printed nothing.
- trap at reltol 1e-4 passes both benches at the two corners, but saves 6% on fvc_phases, within the machine's spread, and the plan records trap aborting at ff_cold. We kept gear.
- The step limit counts for more. Both fvc_phases and trim_steering took their print step (0.5 ns and 0.1 ns) as the largest time step. In fvc_phases at tt, duty 0.2 and 12 MHz, 9.1 of the run's 34.3 CPU s went into the 2 us before VCMP's first edge, 4,068 steps where nothing moves (the run.sp of the study, with rusage after a first transient to 2 us). With a limit of 5 ns and 0.5 ns, at all five corners and every at-point (`signoff sim` of both benches before and after), no row's figure moved by more than 0.044 of its margin (xfer_ns of fvc_phases at fs_cold, duty 0.8 and 6 MHz, from 7.838 to 7.918 ns) and the kicks by at most 0.26 mV, 0.0064 of their margin. Those limits are in both decks from 9f77072.

| fvc_phases row | Worst move, share of margin |
|---|---|
| phases_ramp_width | 0.011 |
| phases_ramp_b_width | 0.007 |
| phases_gap_ramp_xfer | 0.005 |
| phases_xfer_width | 0.044 |
| phases_gap_xfer_rst | 0.016 |
| phases_rst_width | 0.004 |
| phases_rst_spare | 0.004 |
| phases_watchdog | 0.008 |
