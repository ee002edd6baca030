# fvc, the frequency-to-voltage converter

fvc joins the phase generator fvc_phases, the ramp source trim_dac, the capacitor array fvc_caps and the converter's own switches. While VD50 is high, the steering pair sends IRP into C1 for one VCMP period. XFER then shares C1 with C2 through the transfer gate, and RST empties C1 through the reset switch. C2's top plate is VPK, the OTA's input in the block. WATCHDOG, high once VD50 has not moved for about 1 us and while EN is low, closes the precharge switch and pulls VPK to VDD.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 3.3 V |
| VCMP | input | the comparator's output, 6 to 12 MHz |
| EN | input | high runs the converter. Low holds it idle with C1 at VSS and VPK at VDD |
| TRIM0 to TRIM5 | input | the trim code, TRIM0 the least bit |
| IBIAS | input | the converter's share of the reference, 1 uA sunk out of the pin. trim_dac's PMOS diode inside receives it |
| VPK | output | C2's top plate, the held peak |
| IBIAS_OTA | output | 1 uA sunk from cfc_ota's IBIAS pin, copied from IBIAS |

C1, RAMP, XFER, RST and WATCHDOG are labelled in the top cell as probes. The plan's port list has no IBIAS_OTA. trim_dac holds the copy that biases cfc_ota (doc/trim_dac.md), so it leaves the converter through a port of its own.

## Switches

| Switch | Devices | Drive | Why this size | On-resistance, least to greatest over the corners |
|---|---|---|---|---|
| transfer gate, C1 to C2 | NMOS 0.3 um x 0.45 um and PMOS 0.6 um x 0.4 um, hv_transmission_gate's pair | XFER and XFER_B | the least HV sizes, for the least charge injection into C2 | 4.23 to 9.42 kohm at VPK = 0.842 V, 5.58 to 12.70 kohm at 1.333 V |
| reset of C1 | NMOS 1.0 um x 0.45 um | RST | under the plan's 4 kohm at ss_hot, so that C1 settles within 1 mV of VSS in 20 ns | 1.09 to 2.18 kohm |
| precharge of C2 | PMOS 0.6 um x 0.4 um | WATCHDOG through an inverter of hv_inverter's sizes | the least PMOS, since C2 and its wiring are about 0.31 pF and a forced precharge may take 100 ns | 4.63 to 11.17 kohm |

The resistances are the switch decks of benches/fvc_design at 1a0760c, 10 mV across each switch, the reset and precharge with their gates at the rails and the transfer gate with C1 at 0.667, 0.842 and 1.333 V (switches_*.log). The greatest figure of each is at ss_hot. With the reset's 2.18 kohm and C1's 1.02 pF, C1 settles from 0.842 V to 1 mV in 6.7 time constants, 15 ns, and the RST pulse is at least 20 ns (phases_rst_width).

## EN

EN low turns the converter off through the parts that already gate it, and fvc adds no gate of its own.

- fvc_phases clears the divider, holds XFER low and XFER_B high, raises RST once XFER_B is high and raises WATCHDOG at once (doc/fvc_phases.md). Its delay cells are held expired with X at VDD. The plan says discharged. What matters is that none is left part way through a pulse.
- trim_dac turns IRP, its cascode bias and its copies off, so fvc_phases's bias line rises towards VDD and every delay cell's source stops.
- RST closes the reset switch and WATCHDOG the precharge switch, while XFER holds the transfer gate open, so no path runs from VDD to VSS through the three switches (design review C4).

The clock inputs of fvc_phases are not gated. With EN low and VCMP still at 12 MHz the converter draws 3.8 to 4.9 uA beyond IBIAS, which the EN runs of the watchdog bench print as idd_clocked_*_ua.

## Layout

layout/fvc.py draws the parts' blocks with their own scripts and places them all with one router, in six rows. The signed-off layouts of fvc_phases and trim_dac are not instances of fvc, so their own rows hold their own cells and the converter's benches hold fvc.

- Nets between rows meet on trunks at the left, so the analog corner sits at the left. The array starts the bottom row. The steering pair, the NMOS switches, the pins block and the PMOS switches start the second row. The phase generator's drivers of XFER, XFER_B and RST start the fourth row and those of RAMP, RAMP_B and WATCHDOG the fifth.
- The second row holds only short blocks. A stub rises from its terminal past the row's tallest block, and beside the 35 um trim_bits the stubs of VPK and XFER ran 30 um side by side, 6.7 fF between them.
- VPK and C1 take the lowest tracks of their channel, with the supplies' tracks between them.
- The pins block takes C1 and VPK up to TopMetal2 with 10 um between their pads. VPK drops straight onto C2's pin, and C1 runs round the array's free side to its pin at the other edge, so the two lines never run side by side outside the array. No TopMetal2 of the top cell crosses the array, and no fill is drawn.
- The NMOS and PMOS switches take two cells. In one cell of both kinds the C1 and VPK joints left no room for the router's stub on the gate buses.

The cell is 264.3 x 229.0 um, as `make gds` writes it at 1060465. Every matched group sits in a ring that `make guard` reads.

## Simulation netlist

signoff simulates fvc through build/sim/fvc.spice, which `make sim` writes from Magic's extraction. tayprim/sim_netlist.py merges MOS devices that share their model, all four nets and every parameter into one device with m = N, and drops MOS whose four terminals sit on one net. A copy with source and drain swapped joins only where its as equals its ad and its ps its pd. Every capacitor, MIM unit and other line stays as Magic wrote it. The kit's sg13_hv_nmos and sg13_hv_pmos pass m to PSP's mult, so a merged device draws exactly the current of its copies.

- In the CI run at 3d4b42b, on the layout of 1060465, `make sim` turned the extraction's 458 MOS into 223 and dropped 36 dummies with all four terminals on one net. signoff's lvs matched the netlist to the schematic (433 devices after its own merging, from `signoff run --only lvs,pex` at 9e7f9bd) and its pex read 7239.5 fF of wiring, all of Magic's.
- Only fvc takes it, since no mismatch sample runs on fvc. Merged copies would share one random draw. trim_dac and fvc_phases keep Magic's netlist.
- `signoff extract` gives a cell's own netlist once its extracted key is set, so `make sim` reads Magic's from a copy of signoff/cfc_loop.toml without that key, in build/sim/magic.
- tests/test_sim_netlist.py holds the merging rules on a cell of our own (tests/cases/sim_netlist), each copy that differs in one net, the bulk, w, l, ng, an area or the model, a swapped pair with unequal areas or perimeters, a count carried in m, a dummy and the capacitors, and runs both forms of the cell in ngspice for the same current. A garbled device or parameter, a netlist without MOS and a missing file fail.

doc/runs.md compares every figure of fvc_watchdog at tt and ss_hot, and IRP at code 32, on both netlists, with the CPU time of each.

The C1 deck of benches/fvc_design, filled as make_decks.sh fills it, settled with VD50 and RAMP high on the merged netlist of 1060465's layout, where its nodesets ask for VD50 low, and read 1028.16 fF with the steering pair on C1. A source now holds the divider's Q low (9e7f9bd), and the deck reads 1023.475 fF on both netlists, the AC figure in the table below.

## C1 and C2

From benches/fvc_design at 1a0760c on `signoff extract`'s fvc of 1060465's layout, at tt (nets.log for the parts, c1_tt.log for the AC figure). The same decks at 1695775 on the extraction of ac689d5's layout gave the same figures, and the same switch resistances.

| | C1 | C2 (VPK) |
|---|---|---|
| units at 92.39 fF | 923.90 | 277.17 |
| wiring | 97.62 | 34.91 |
| junctions and overlaps at zero bias | 3.40 | 0.91 |
| hand sum | 1024.92 | 312.99 |
| AC at 0.42 V, 1 MHz | 1023.48 | |

- fvc_caps took the switches' junctions as 26 fF, and the whole C1 net comes out 2.3% above the 1.00 pF aim. Of its wiring, 50.1 fF is the array's own and 47.5 fF the converter's, most of it the TopMetal2 line round the array.
- From trim_dac's IRP at codes 0 and 63 in the sign-off run at 0f2abf6, and C1 moved by the array's MIM at each cap corner (doc/fvc_caps.md), a DC estimate puts the best code at 9.5 MHz at 34.9 at tt, 54.1 at ss_hot and sf_hot and 17.6 at ff_cold and fs_cold, 8.9 codes from the top end. On that estimate the unit kept its size.
- The estimate does not hold in a transient. The plan's review of the whole block ran the extracted fvc of ac689d5 at 9.5 MHz and read the best code at tt as 49, and VPK at code 63 as 0.809 V at ss_hot and 0.813 V at sf_hot, under 0.842 V. VPK loses a fixed part near 81 mV that the DC estimate leaves out (doc/design_review.rst, B1). Our transfer bench gives no code yet, because IRP does not settle within four VD50 periods, and its runs of 24 periods put the code at 46 at tt, 23 at ff_cold and fs_cold and beyond 63 at ss_hot and sf_hot (doc/fvc_transfer.md). `cfc_loop:spec:trim_reach` and `cfc_loop:spec:trim_margin` stay on signoff/pending, and the unit's size with them.
- Couplings of the switching nets: C1 to RST 2.72 fF, XFER_B 1.62 fF and XFER 1.09 fF. VPK to XFER 2.31 fF and to XFER_B 0.13 fF. C1 to VPK 0.83 fF, of which 0.13 fF is the array's.

## After a stall and after EN rises

Two disturbances leave IRP's mirror gate, IBIAS, far from its DC point for microseconds. Both come from the design review of the drawn cell (doc/design_review.rst, V3 and V4). The decks stall_*.cir and enrise_*.cir of benches/fvc_design at 1695775 measure them on `signoff sim`'s extraction of ac689d5's layout, code 32.

- Stall. VCMP stops high with VD50 high for 1.6 us, so C1 and SUM rise to VDD and the units' drains pull IBIAS down. When VCMP returns, C1's slope over the middle half of each ramp reads high against the ramp before the stall.
- EN rising. EN rises at 0.3 us with VCMP silent, and IBIAS_OTA, the copy that biases cfc_ota, is read against its value 8 us after EN.

| Corner | Ramp before the stall, V/us | Ramp 1 after | Ramp 4 after | IBIAS's shift on ramp 4, mV | IBIAS_OTA 50 ns after EN | 1 us after | 5 us after | IBIAS pin's dip, mV |
|---|---|---|---|---|---|---|---|---|
| tt | 7.552 | +56.1% | +27.2% | -27.4 | +925% | +130% | +0.3% | 198 |
| ss_hot | 6.525 | +48.9% | +22.1% | -27.0 | +697% | +132% | +4.1% | 211 |

- The plan wants IRP back within 0.05% four VD50 periods after any disturbance. Ramp 4 misses that by far at both corners, and stands as miss:case:stall_ramp_slope on signoff/pending.
- IBIAS_OTA holds 10.4 uA 50 ns after EN at tt, ten times its share. We ask it to be within bias_copy_ota's 10% 1 us after EN. It is not, and that stands as miss:case:en_rise_ota_bias. trim_dac's own case, miss:case:trim_en_settle, reads IRP the same way.
- Cross-checks. The design review's own decks, written apart from ours and not kept, read IBIAS_OTA at 10.4 uA 50 ns and 2.3 uA 1 us after EN with a dip of 198 mV at tt, as ours do, and the first ramp after the stall 54% steeper than a clean ramp of 7.61 V/us, where ours reads 11.79 V/us, 55% steeper than that ramp. By hand, IRP at code 32 (8.0039 uA in the sign-off run at 0f2abf6) over C1's 1023.5 fF gives 7.82 V/us, and the ramp before the stall reads 3.4% under it, of which the review's B1 explains 1.9% as the array's gate pulled by SUM.
- Neither binding row sees these yet. VCMP is silent for about 9 us after EN in the plan's start bench, and the watchdog bench stops each stalled run once VPK passes 1.5 V.

## Sign-off benches

benches/fvc_transfer.sp, the trim code and VPK from 6 to 12 MHz, has a note of its own, doc/fvc_transfer.md.

### The watchdog bench

benches/fvc_watchdog.sp runs the extracted fvc at the five corners, code 32, IBIAS drawn out of its pin with a source of 1 uA times ibias_scale, and IBIAS_OTA into a stand-in of cfc_ota's IBIAS diode, four kit units of 1 um x 2 x 10 um. Every run presets C1 at 0 V, C2 at 0.842 V x 9.5 MHz / F (at most 2.5 V), the divider's latches with VD50 low and the watchdog timer that runs while VD50 is low, with .ic (design review C1).

| Run | What it reads | Figures | Row |
|---|---|---|---|
| 12 MHz, 190 ns | the first XFER and RST pulses | xfer_rise, xfer_fall, rst_rise, rst_fall | none |
| VCMP at 9.5 MHz stopped high after its third rising edge, then low after its fourth, each run stopped once VPK passes 1.5 V | time from the last VCMP edge | force_high_us, force_low_us, force_us the worse | watchdog, at most 2 us |
| EN falling mid-XFER, then mid-RST, at 12 MHz | VPK 1 us after EN falls, IDD less IBIAS from 1.0 to 1.2 us after, with VCMP stopped | vpk_drop_*_mv, vpk_drop_mv the worse; idd_off_*_ua, idd_off_ua the worse | watchdog_en_vpk, at most 50 mV; watchdog_en_current, at most 0.1 uA |
| VCMP at 2 MHz for eight periods | WATCHDOG's highest point | watchdog_peak, forced_2mhz | watchdog_slow_vcmp, 0 |

- Each EN run stops VCMP low in a low half at least 0.5 us after EN falls, as a comparator does while the block is off, and reads IDD over 0.3 to 0.5 us after EN falls with VCMP still running, for idd_clocked_*_ua.
- tests/test_benches.py runs the bench on stand-ins (tests/cases/benches/watchdog_*.sp, written by watchdog_standins.py): each worse-of-two in both orders just past its limit, the flag both ways, and a missing cell, a VPK that never passes 1.5 V and a converter without XFER, which give no figure.

#### Results

The sign-off run at 6854a18 (`signoff run signoff/cfc_loop.toml`, 8 cores) on the extracted fvc. Every row was met at every corner. The CI run on a fresh clone of ac689d5, pinned to 2 cores, gave the same figures to the digits shown. So did the CI run at 1e01979 on the simulation netlist.

| Corner | force_us | force_high_us | force_low_us | vpk_drop_mv | idd_off_ua | forced_2mhz |
|---|---|---|---|---|---|---|
| tt | 1.023 | 1.023 | 1.010 | 0.000 | 0.058 | 0 |
| ss_hot | 1.058 | 1.058 | 1.044 | 0.000 | 0.067 | 0 |
| ff_cold | 0.997 | 0.997 | 0.981 | 0.000 | 0.052 | 0 |
| sf_hot | 1.145 | 1.145 | 1.132 | 0.001 | 0.068 | 0 |
| fs_cold | 0.906 | 0.906 | 0.892 | 0.000 | 0.053 | 0 |

- force_high_us and force_low_us are those of `signoff sim signoff/cfc_loop.toml fvc_watchdog` on the same layout (tt and ss_hot at 1a0760c's deck before its EN stop was moved into a low half, the other three after), and force_us of each equals the sign-off run's.
- idd_off_ua is the 1/t tail of the bias lines charging towards VDD through their diodes, not a static path. It reads the same within 0.2 nA in both EN cases at every corner.
- With EN low and VCMP still at 12 MHz, idd_clocked reads 3.8 to 4.9 uA in the same runs.
- The CPU time of each run at tt is in doc/runs.md.

