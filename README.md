# tayprim

tayprim is a Python library of matched layout primitives for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd). It places the kit's SG13_dev PCells with klayout.db and draws the wiring, taps and guard rings around them: common-centroid current mirrors, differential pairs with dummies, guard rings, the ratioed MIM array and rows of 3.3 V logic cells, and later the matched rppd array.

We prove the library with one block, cfc_loop, the clockless frequency-control loop of a ripple-based buck converter. A frequency-to-voltage converter turns the comparator's period into the peak voltage VPK, and a folded-cascode OTA integrates VPK - VFC onto 10 pF to give the converter's control voltage VCNTL. The plan and its specification are in doc/ and signoff/cfc_loop.limits.toml.

## Cells

| Cell | What | State |
|---|---|---|
| cfc_ota | folded-cascode OTA with constant-gm bias, PMOS input pair | drawn; ota_offset, ota_gain and our ota_gm row met on the extracted cell |
| fvc_caps | C1 (ten MIM units) and C2 (three) in one common-centroid array with a VSS shield mesh | drawn; c_ratio met on the extracted cell |
| cint | CINT, four MIM units of 2.5 pF | drawn; our cint_value row met |
| hv_inverter, hv_nand2, hv_transmission_gate, hv_flip_flop | 3.3 V logic cells of our own | drawn; drc and lvs clean |
| hv_delay_gap, hv_delay_transfer, hv_delay_reset, hv_delay_watchdog | one current-starved delay cell in four sizes | drawn; drc and lvs clean |
| fvc_phases | the converter's divider, phase generator and watchdog timers | drawn; our eight timing rows met on the extracted cell |
| trim_dac | the ramp current IRP: 6 uA plus a 6-bit binary trim in 62.5 nA steps, the steering pair as its cascode with a low-crossing driver, the block's IBIAS diode and the bias copies for fvc_phases and cfc_ota | drawn; our trim, steering and copy rows met on the extracted cell |
| fvc | the converter: fvc_phases, trim_dac and fvc_caps with the transfer gate, the reset of C1 and the precharge of C2 | drawn; the watchdog row and our EN and 2 MHz rows met on the extracted cell. Its transfer bench gives no figure yet, since IRP does not settle within four VD50 periods |
| cfc_loop | the whole block | on signoff/pending |

## Set-up

Required tools on PATH: `signoff` (the sign-off command), `xschem`, `ngspice`, `magic`, `netgen`, and Python 3.11 as `python3`. `$PDK_ROOT` must hold ihp-sg13g2. Everything else is installed by the commands below into `.venv`, pytest-xdist among it, so that `make test` runs the suite in two worker processes. The tests and the build work with an empty HOME.

| Job | Command |
|---|---|
| main job: install, build every netlist and layout, sign off | `make setup && make all signoff` |
| tests | `make setup && make test` |

`.ci/run` runs both, with the guard-ring check between them, and prints `signoff/pending`.

Outside CI, `make transfer_sweep` runs fvc_transfer from 6 to 12 MHz at the five corners, one core each for about an hour, and writes doc/fvc_transfer_sweep.md and its plot. `make transfer_study` runs the same bench with other settings of its own parameters (doc/fvc_transfer.md).

Only a last line of `SIGNOFF PASS` from `signoff run signoff/cfc_loop.toml` is signed off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`, which lists every row, cell, fault and view not built or not met yet.

## Layout

| Folder | Contents |
|---|---|
| tayprim/ | the library |
| layout/ | one generator script per cell |
| xschem/ | schematics, symbols, xschemrc |
| benches/ | ngspice decks that signoff runs, benches/ota_design, benches/phases_design, benches/trim_design, benches/fvc_design and benches/transfer_design (design decks) and benches/caps_design (the capacitor mismatch study) |
| signoff/ | cfc_loop.toml, the locked limits, pending |
| doc/ | design notes and run records |
| tests/ | pytest; tests/cases for inputs we write (stand-in cells for the benches among them), tests/faults for planted faults |

`make` writes netlists to build/netlist, layouts to build/gds and fvc's simulation netlist, Magic's extraction with parallel devices merged, to build/sim (doc/fvc.md). Nothing under build/ is committed.

## Notes

| Note | Subject |
|---|---|
| doc/tayprim.md | the library, its drawing and routing scheme, the guard-ring check |
| doc/cfc_ota.md | the OTA's circuit, device table, benches, cross-checks, layout and results |
| doc/fvc_caps.md | the C1 and C2 array and CINT, their benches, cross-checks and the coupling case |
| doc/fvc_phases.md | the HV logic cells, the phase generator, the block's bias plan, the timing bench and the supply current |
| doc/trim_dac.md | the IRP source and its trim, the steering pair, the bias copies, their benches, cross-checks and the start after EN |
| doc/fvc.md | the converter cell: ports, switches, EN, layout, the C1 and C2 nets, the stall and EN-rising cases and the watchdog bench |
| doc/fvc_transfer.md | the transfer bench, its code search and settle check, VPK from 6 to 12 MHz, the error budget and the cross-check |
| doc/design_review.rst | the plan's review findings and what covers each one here |
| doc/runs.md | CI, sign-off and bench times |
