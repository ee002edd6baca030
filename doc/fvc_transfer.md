# fvc_transfer, VPK from 6 to 12 MHz

benches/fvc_transfer.sp runs the extracted fvc, finds the trim code that puts VPK at 8 uA/(1 pF x 9.5 MHz), 0.8421 V, and reads VPK at 6, 9.5 and 12 MHz with that code. The locked row vpk_accuracy holds the worst of the three errors against 8 uA/(1 pF x F) under 3%, and our row transfer_code_margin holds the code at least 8 codes from either end of the range.

## The bench

The deck is the watchdog bench's stimulus with the trim code as a parameter. IBIAS is drawn out of fvc's pin with a source of 1 uA times ibias_scale, IBIAS_OTA sinks into a stand-in of cfc_ota's IBIAS diode, and TRIM0 to TRIM5 are sources set from the code. One ngspice run per corner holds every transient, each started by alterparam and reset.

Each transient presets C1 at 0 V, C2 at 8 uA/(1 pF x F), the divider's latches with VD50 low and the watchdog timer that runs while VD50 is low, with .ic (design review C1). VCMP's first rising edge starts the first ramp. A run lasts four VD50 periods, each from one rising edge of RAMP to the next, and gives VPK as its mean over the fourth. It gives no figure unless the means over the third and fourth periods agree within 0.05%.

| Step | Runs at 9.5 MHz | What it decides |
|---|---|---|
| search | codes 16 and 48 | the line through the two readings gives the code estimate where it crosses 0.8421 V |
| confirming pair | the two codes either side of the estimate | the pair must lie either side of the target, or at an end of the range. Otherwise it moves one code towards the target, at most twice. The nearer of the pair to 0.8421 V is the code |
| check | 6 and 12 MHz at the code | VPK at each frequency |

- Both search runs start C2 at the target, so a reading that has not settled lies towards the target in proportion to its distance, and the line's crossing stays where it is. The search runs need not settle. The pair's runs and the two frequency runs must.
- A pair run that has not settled leaves no code, and the bench then skips the frequency runs. A frequency run that has not settled leaves the code and no error.
- The bench prints `code_estimate`, `settle_code_pct` (the worse of the pair), `code`, `code_margin`, VPK and its signed error at each frequency, `vpk_error_pct` (the largest error by size) and `vpk_error_signed_pct` beside it. Each run also echoes its code, frequency, VPK and settle figure to the log.
- Outside CI the same deck takes four more parameters. `periods` sets how many VD50 periods a run holds, `sweep = 1` reads 6 to 12 MHz in 0.5 MHz steps at the code, `fixed_code` skips the search, and `preset_error` starts C2 that fraction off its preset. signoff's `--at` cannot set a parameter that the deck sets itself, so `make transfer_study` runs a copy of the deck with its parameter line replaced, and `make transfer_sweep` is that study at 24 periods with the sweep on.

### Tests

tests/test_benches.py runs the deck on stand-ins (tests/cases/benches/transfer_*.sp, written by transfer_standins.py). A stand-in's VPK is (I0 + I1 x code + I2 x code^2)/(C1 x F) x (1 + E), with E set for each frequency, a fraction D short until RAMP's fourth rise, and optionally closing on its final value from the preset by a ratio per period.

- The target just below code 40's VPK and just above it both give code 40, and one at 40.6 gives 41.
- The target below code 0 and above code 63 give those codes with a margin of 0. Targets at codes 7, 8, 55 and 56 give margins of 7, 8, 8 and 7.
- The worst error is taken at 12 MHz (-3.01%), at 6 MHz (+3.01%) and at 9.5 MHz (-0.350%, the trim's own step), each with its sign.
- A pair whose third period reads 0.051% under its fourth, at both codes, at the lower only or at the higher only, gives no code. At 0.049% it gives the code. A run at 6 or at 12 MHz 0.051% short gives the code and no error.
- VPK closing on its final value by 0.3 a period from the preset still gives the code at 44.3 exactly.
- VPK bowed with the code moves the pair up twice to code 24. Bowed further, the pair would move down three times, and the bench gives no code. VPK falling with the code gives no code.
- A cell whose RAMP never rises and a cell under another name give no figure.

tests/test_transfer_sweep.py holds tayprim/transfer_sweep.py, which writes the sweep's table and plot, to a worst error in either order, a star on a run just past the settle limit, and a log with a frequency missing or twice, a garbled line, a word for a number or a corner missing, each of which fails and writes nothing. One case runs the deck's sweep copy on a stand-in and reads its table.

## On the drawn cell

`signoff sim signoff/cfc_loop.toml fvc_transfer --corner CORNER --samples 0` on the simulation netlist of fvc from 1060465's layout gives no figure at any corner. Each transient's VPK is still moving after four VD50 periods:

| Corner | Search at 16 and 48, V | Code estimate | Pair runs, code and V | Settle of the pair, % | Outcome |
|---|---|---|---|---|---|
| tt | 0.6673, 0.8316 | 50.04 | 50: 0.8455, 51: 0.8555, 49: 0.8429 | 0.172 (code 48) | no code |
| ss_hot | 0.5790, 0.7223 | 74.73 | 62: 0.7990, 63: 0.8068 | 0.379 | no code |
| ff_cold | 0.7730, 0.9630 | 27.2 | 27: 0.8572, 28: 0.8597, 26: 0.8437, 25: 0.8425 | | no code, the pair moved three times |
| sf_hot | 0.5823, 0.7259 | 73.89 | 62: 0.8030, 63: 0.8110 | 0.320 | no code |
| fs_cold | 0.7696, 0.9596 | 28.21 | 28: 0.8562, 29: 0.8686, 27: 0.8535, 26: 0.8401 | 0.085 | no code |

- tt's pair moved down twice, to 48 and 49, and took code 48's reading from the search run, so its settle figure is code 48's.
- The drift is IRP's. Code 48 at tt reads 0.8316 V over the fourth period and 0.8503 V over the 24th (`make transfer_sweep`), 2.2% higher. A deck of ours that printed every period of a 24-period run at code 49 (with ngspice's default solver and tolerances, not kept) read VPK rising from 0.8429 V in the fourth period to 0.8621 V in the 24th while IBIAS's mean fell by 2.3 mV and C1's peak rose with VPK, and consecutive periods agreed within 0.05% only from about the 19th. This is design review B1's weak array gate, which the ramp-charge issue takes up.
- The search's line misses where the readings drift: at ff_cold its estimate of 27.2 stood three codes above a pair that still read high at 25.
- A twelve-period run at tt started with C2 10% off must give the bench's VPK within 0.05% (design review C1). Its code search (`make transfer_study STUDY=transfer_preset STUDY_SETTINGS="periods=12 sweep=0 fixed_code=-1 preset_error=0.1" STUDY_CORNERS=tt`) read codes 16, 48, 47 and 46 within 0.0025% of the same search started at the preset (STUDY=transfer_twelve, preset_error=0), so C2's start washes out. But code 48 reads 0.8435 V over the 12th period against the bench's 0.8316 V over the fourth, 1.41% under it, and the twelve-period runs still move by 0.16% a period. The case misses, and stands as `miss:case:transfer_preset_c2`.

## VPK from 6 to 12 MHz over 24 periods

Read over the 24th VD50 period, where every run at 9.5 MHz had settled within 0.05%, the converter's figures are these. The codes come from the bench's own search run at 24 periods (`make transfer_sweep` with the deck of 2058d55, whose runs signoff stopped at its 30-minute limit once the search was done). The frequencies then ran at those codes, `make transfer_study STUDY=transfer_sweep_CORNER STUDY_SETTINGS="periods=24 sweep=1 fixed_code=CODE preset_error=0" STUDY_CORNERS=CORNER`, with the configuration's copy allowing four hours and the deck of this issue's last commit, which differs from 2058d55 in comments only, and `python -m tayprim.transfer_sweep` wrote doc/fvc_transfer_sweep.md and doc/fvc_transfer_sweep.svg from those five runs.

| Corner | Code | VPK at 6 MHz, V | at 9.5 MHz | at 12 MHz | Error at 6 MHz, % | at 9.5 MHz | at 12 MHz | Worst, % |
|---|---|---|---|---|---|---|---|---|
| tt | 46 | 1.36298 | 0.84037 | 0.65287 | +2.22 | -0.21 | -2.07 | +2.22 |
| ss_hot | 63 | 1.34422 | 0.82504 | 0.63813 | +0.82 | -2.03 | -4.28 | -4.28 |
| ff_cold | 23 | 1.35493 | 0.84176 | 0.65669 | +1.62 | -0.04 | -1.50 | +1.62 |
| sf_hot | 63 | 1.34692 | 0.82766 | 0.64100 | +1.02 | -1.71 | -3.85 | -3.85 |
| fs_cold | 23 | 1.35297 | 0.83977 | 0.65460 | +1.47 | -0.28 | -1.81 | -1.81 |

- tt, ff_cold and fs_cold stay within the specification's 3% from 6 to 12 MHz. At ss_hot and sf_hot code 63 leaves VPK 2.0% and 1.7% short at 9.5 MHz, and the fixed part b takes 12 MHz to -4.28% and -3.85%. The trim range, not only b, fails there: the best code at those corners lies beyond 63, which the design review's B1 found at ac689d5 and the issue on VPK's fixed part re-centres.
- Codes 23 at the cold corners and 46 at tt lie 23 codes apart, and tt sits 14 codes above the plan's 32. Every corner lies at least 8 codes from the ends except ss_hot and sf_hot, whose margin is 0.
- Runs at 10.5 MHz and above at ss_hot and 11 MHz and above at sf_hot still moved by 0.053 to 0.080% a period. The table marks them.
- The review's mini converter, with ideal phases, stayed within +0.20% and -0.15% after trim at all five corners. The drawn cell's errors at tt are ten times that, and its b is 57 to 78 mV (Error budget below).
- doc/fvc_transfer_sweep.svg plots the error against the frequency, one line a corner, with the specification's 3% dashed.

## Code steps in a transient

Read over the 24th VD50 period at 9.5 MHz (`make transfer_sweep`), adjacent codes do not step evenly:

| Corner | Codes | VPK, V | Steps, mV |
|---|---|---|---|
| tt | 46, 47, 48 | 0.84037, 0.85002, 0.85027 | 9.65, 0.25 |
| ff_cold | 23, 24, 25 | 0.84176, 0.84680, 0.85957 | 5.04, 12.77 |
| fs_cold | 23, 24, 25, 26 | 0.83977, 0.84493, 0.85765, 0.85889 | 5.16, 12.73, 1.23 |
| ss_hot | 62, 63 | 0.81660, 0.82504 | 8.44 |
| sf_hot | 62, 63 | 0.81918, 0.82766 | 8.48 |

- One step of 62.5 nA over C1's 1023.5 fF for 105.3 ns is 6.43 mV at tt. trim_dac's DC steps are within 0.001 LSB of it at every corner (doc/trim_dac.md).
- The large steps are those that turn bit 0 on (46 to 47, 24 to 25), and the small ones those where the carry turns several bits off (47 to 48, 25 to 26). Each bit that switches its steering pair in every ramp seems to add charge to C1 at the crossings, so the transient steps run from 0.25 to 12.8 mV, 0.04 to 2.0 times the step at tt. The trim stays monotonic in these runs, but half a step can be 6.4 mV, 0.75% of VPK, against the plan's 0.4% line. The crossings belong to the ramp-charge issue, which will see whether balancing them evens the steps.

## Error budget

benches/transfer_design splits VPK's error into the plan's lines. Its period deck runs the extracted fvc for 24 VD50 periods with the bench's stimulus and presets and reads over the last period: C1 just before the ramp (the reset's residue), C1's swing and its slope over the middle half of the ramp (the ramp's effective length against T, whose shortfall times the slope is the charge lost at the steering crossings and to RAMP's skew), C1's peak as XFER starts, and VPK's mean and its drop from C1's peak (the transfer). Its junction deck reads the whole C1 net by AC at six levels from 0 to 1.33 V, with the divider's Q held low, so RAMP is low and the steering pair sends IRP to the dump. Its operating point fails at fs_cold, which has no junction figure. budget.py turns each fixed part b into an error after a trim at 9.5 MHz, (b / 0.8421 V) x (1 - F / 9.5 MHz), and also splits the measured error exactly, against the same corner's run at 9.5 MHz.

We ran `CORES="0 7" sh benches/transfer_design/make_decks.sh RUN build/sim/fvc.spice ss_hot=63 tt=46`, and the same with `CORES=any` and `ff_cold=23`, on the simulation netlist of fvc from 1060465's layout, with gear at reltol 1e-4, abstol 1e-13 and ngspice's default solver. Each code is the one that the 24-period search of `make transfer_sweep` chose, 63 at ss_hot being the top of the range. At 9.5 MHz the decks read VPK at 0.8403, 0.8251 and 0.8418 V, within 0.003% of the sweep's runs at the same codes.

Fixed part b, mV, each a loss of VPK:

| Part | Plan | tt, 6 MHz | tt, 12 MHz | ss_hot, 6 MHz | ss_hot, 12 MHz | ff_cold, 6 MHz | ff_cold, 12 MHz |
|---|---|---|---|---|---|---|---|
| reset residue, C1 below VSS as the ramp starts | 2 | 10.1 | 10.1 | 9.4 | 9.3 | 11.0 | 10.9 |
| RAMP's skew, its width less T times the slope | | 4.3 | 4.3 | 8.7 | 8.5 | 2.5 | 2.5 |
| steering crossings | 4 | 34.0 | 24.3 | 34.5 | 16.7 | 27.4 | 28.7 |
| transfer: XFER, XFER_B and RST onto VPK and the gate's own charge | 2 + 4 | 27.5 | 24.5 | 24.9 | 22.5 | 30.0 | 26.2 |
| b | 15 | 75.9 | 63.1 | 77.6 | 57.0 | 70.9 | 68.4 |

Error after the trim, %, by the plan's formula:

| Line | Plan | tt, 6 MHz | tt, 12 MHz | ss_hot, 6 MHz | ss_hot, 12 MHz | ff_cold, 6 MHz | ff_cold, 12 MHz |
|---|---|---|---|---|---|---|---|
| trim step, half of one, at the code | 0.4 | 0.35 | 0.35 | 0.31 | 0.31 | 0.42 | 0.42 |
| skew | 0.1 | +0.19 | -0.13 | +0.38 | -0.27 | +0.11 | -0.08 |
| junctions on C1 | 0.6 | under 0.001 | under 0.001 | under 0.001 | under 0.001 | under 0.001 | under 0.001 |
| transfer gate and couplings | 0.3 | +1.20 | -0.77 | +1.09 | -0.70 | +1.31 | -0.82 |
| the source's output resistance | 0.1 | under 0.001 | under 0.001 | under 0.001 | under 0.001 | under 0.001 | under 0.001 |
| reset residue | 0.1 | +0.44 | -0.32 | +0.41 | -0.29 | +0.48 | -0.34 |
| steering crossings, which the plan budgets in b only | | +1.49 | -0.76 | +1.51 | -0.52 | +1.20 | -0.90 |
| sum of sizes | 1.6 | 3.67 | 2.33 | 3.71 | 2.10 | 3.52 | 2.56 |
| measured, VPK x F against the run at 9.5 MHz | | +2.43 | -1.87 | +2.90 | -2.30 | +1.66 | -1.46 |

- The junctions move C1's net by about 0.03 fF from 0 to 1.33 V (1023.47 to 1023.50 fF at tt), and the output resistance comes from trim_output_change of the sign-off run at 0f2abf6 (doc/trim_dac.md). Neither reaches a thousandth of a percent. The plan gave them 0.7% of its 1.6%.
- The steering crossings and the transfer take most of b. C1's slope builds up over about 40 ns after RAMP rises while SUM dips by about 34 mV, so the middle half of a 12 MHz ramp still holds part of the start. Against the third quarter's slope the loss is 37.2 to 38.1 mV at all three frequencies at tt, a steady 4.3 ns of ramp. The transfer's loss grows with VPK, 26.4, 27.3 and 29.3 mV at 12, 9.5 and 6 MHz at tt.
- The plan's formula takes b as fixed, and b is not, so the measured error differs from the signed sum (+3.32 against +2.43 at tt and 6 MHz, -1.78 against -2.30 at ss_hot and 12 MHz). budget.py's exact split, against the 9.5 MHz run, adds up to the measured figure and holds a term the plan has no line for, the ramp's slope changing with the frequency. At tt and 6 MHz it reads reset +0.45, skew +0.19, steering +0.95, transfer +0.97 and slope -0.12%, +2.43% in all. The slope term reaches -1.57% at ff_cold and 6 MHz and -1.52% at ss_hot and 12 MHz.
- ss_hot's run at 12 MHz had not settled (last two periods 0.080% apart). The other runs settled within 0.048%.
- b is 57 to 78 mV against the plan's 15 and the review's 81 (design review B1).
- tests/test_transfer_design.py runs both decks on stand-ins (tests/cases/transfer_design, written by make_standins.py) and budget.py on logs of its own: each figure of a stand-in of known values, the worst of each line in either order, parts just past their lines, runs just past the settle limit, and a cell without C1, a garbled netlist, a missing netlist, a bad corner or code, a missing junction log, a garbled, non-numeric or missing figure and a trim_dac note without its row, none of which gives a figure.

## Cross-check by hand

At tt and code 46, the nearer of the 24-period pair:

| Quantity | Value | From |
|---|---|---|
| IRP at code 46 | 8.8791 uA | 6.003 uA at code 0 and 9.942 uA at code 63, the trim_dac sign-off run at 0f2abf6, with its steps within 0.001 LSB of even |
| C1's whole net | 1023.475 fF | AC on the extracted fvc (doc/fvc.md) |
| T at 9.5 MHz | 105.263 ns | |
| IRP x T / C1 | 0.9132 V | by hand |
| C1's slope, IRP / C1 | 8.675 V/us | by hand |
| C1's mid-ramp slope | 8.642 V/us, 0.38% under the hand figure | period deck of benches/transfer_design, tt, code 46, 9.5 MHz |
| VPK over the 24th period | 0.8404 V, 7.98% under the hand figure | `make transfer_sweep`, tt |

- The slope agrees with IRP over C1 within 0.4%, so the bench's current, capacitance and time base hold to a factor of 2 and their sense. VPK does not agree within the issue's 2%: it lies 7.98% under IRP x T / C1, the fixed part b of the error budget above (C1 10.1 mV under VSS, 33.8 mV lost at the crossings and skew, 25.5 mV lost in the transfer, and the slope's 0.38%). The check misses and stands as `miss:case:transfer_hand_vpk`.

## Solver settings

The bench keeps gear at reltol 1e-4, as the converter's accuracy benches do. Long runs of the drawn cell stopped on a too-small time step at the IBIAS node: at ff_cold after 2.49 us of a 24-period run at code 16, at fs_cold after 2.91 and 3.53 us, at tt after 5.87 us of a 6 MHz run, and once at fs_cold after 0.80 us of a four-period run. The point moved or went with each setting we tried (a step limit of 1 ns, abstol 1e-12, itl4 100, gmin 1e-11, rshunt 1e12, the KLU solver), and maxord 2, ngspice's default, changed nothing. That is a run stopping where Newton fails once, not a circuit without a solution. With vntol at 0.1 uV in place of ngspice's 1 uV, the three failing cases that we ran again went to their end: ff_cold at 2.49 us, the four-period fs_cold run and fs_cold at 3.53 us (study decks of ours outside the repository, not kept). In the sweep with vntol, two runs at ff_cold still stopped, at 0.77 and 1.01 us, and ran to their end with a step limit of 2 ns.

- The deck carries `vntol=1e-7 rshunt=1e12 klu`. rshunt puts a teraohm from every node to ground, which leaks 3.3 pA at most. The 24-period run at ff_cold and code 16 read VPK 0.787993 V with a 1 ns step limit, 0.788014 V with rshunt, 0.788017 V with KLU and 0.788019 V with vntol, 0.003% apart at most.
- A run that still stops short runs once more with a step limit of 2 ns. signoff voids a run whose log holds the first attempt's error, so the second attempt serves the studies only.
- Every figure above names the settings of its run where they differ from these.
