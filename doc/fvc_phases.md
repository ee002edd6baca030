# fvc_phases and the HV logic cells

fvc_phases turns the comparator's VCMP into the converter's phases. A divide-by-two flip-flop gives VD50, whose high time is one VCMP period whatever VCMP's duty, and RAMP follows it. After each ramp a chain of current-starved delay cells gives XFER and then RST. Two watchdog timers raise WATCHDOG when VD50 stops. Every device is an sg13_hv_nmos or sg13_hv_pmos of our own cells, since the kit's standard cells are 1.2 V parts.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 3.3 V |
| VCMP | input | the comparator's output, 6 to 12 MHz, duty 20 to 80% |
| EN | input | high runs the cell, low clears the divider and holds the phases idle |
| IBIAS | input | fvc_phases's share of the bias, 0.5 uA sunk out of the pin. A PMOS diode to VDD inside receives it |
| VD50 | output | the divider's state, high for one VCMP period in two |
| RAMP, RAMP_B | output | the ramp and its complement, for the steering pair of trim_dac |
| XFER, XFER_B | output | the transfer pulse and its complement, for the transfer gate between C1 and C2 |
| RST | output | the reset pulse of C1, held high while EN is low |
| WATCHDOG | output | high once VD50 has not changed for about 1 us, and while EN is low |

## Design

- **Clock pair.** CK is VCMP through two inverters and CKB is VCMP through an always-on transmission gate and one inverter, so that the flip-flop's pass gates see both clock edges at about the same time.
- **Divider.** hv_flip_flop is a static master-slave flip-flop of transmission gates, the master open while CK is low and the slave open while CK is high, with D tied to QN. A rising and a falling Q each pass one NMOS pull and one PMOS pull of two equal forward inverters, so the two edges of Q take nearly the same time at every corner. The clear (RN, tied to EN) acts through the hold loops, a NOR in the master and a NAND in the slave, so it adds nothing to the forward path.
- **Ramp pair.** RAMP is Q through two inverters, and RAMP_B is Q through an always-on transmission gate and one inverter. Both edges of RAMP come from rising VCMP edges through the same devices, so its high time is one VCMP period less the small difference between Q's rising and falling delays.
- **Phase chain.** QN starts four delay cells in a chain: hv_delay_gap, hv_delay_transfer, hv_delay_gap and hv_delay_reset. The transfer pulse is the first gap's end and not the transfer cell's, gated by EN, and a pass gate and inverter pair gives XFER and XFER_B from it as for RAMP. RST is the reset pulse, or EN low once XFER_B is high, so that EN falling ends a transfer before it raises RST and never raises a spurious XFER. At VD50's rise every cell of the chain restarts within a few ns.
- **Delay cell.** While input A is high, a PMOS source mirrored from the IBIAS line charges node X through a PMOS switch, and a sense inverter with a long NMOS (0.3 um x 2 um) trips once X is high enough. A snap PMOS across the source then pulls the switch's far side to VDD, and X follows at once, so the sense inverter conducts through only a short stretch of the ramp. Y rises a set time after A and falls a few hundred ps after A falls, when an NMOS empties X. EN low pulls X to VDD through a PMOS, so that a cell reads as expired. The switch sits between the source and X, so that the source's drain is held at VDD while the cell waits and no node floats.
- **Watchdog.** One hv_delay_watchdog runs while VD50 is high and the other while it is low, and WATCHDOG is the NAND of their complements. In normal running each half-period of VD50 restarts the timer of the other half. When VCMP stops, VD50 stops at one level and that level's timer runs out. The timer that runs while VD50 is high has its EN pin tied to VDD, since VD50 is low while EN is low and the cell would otherwise hold X high against its own restart.
- **Bias line.** Two diode units of 1 um x 2 x 10 um receive IBIAS, and XMbias_decouple, two PMOS gates of 10 um x 10 um to VDD, about 1 pF, holds the line against the kicks of the sources and of the switching nets that run beside it.
- **EN low.** The divider is cleared (VD50 and RAMP low, RAMP_B high), every delay cell but one watchdog timer is held expired (XFER low, XFER_B high, RST and WATCHDOG high), and no source conducts, since every X sits at VDD or its switch is open. EN leaves the bias line alone, so the line is ready when EN rises if the reference keeps sinking. After EN rises nothing moves until the first VCMP edge starts a ramp, and WATCHDOG falls at that edge.

### Delay cells

| Cell | Source | Capacitor on X | Sets |
|---|---|---|---|
| hv_delay_gap | two 1 um x 2 um PMOS | none | the gaps before XFER and before RST |
| hv_delay_transfer | one 1 um x 2 um PMOS | PMOS 1 um x 1 um | XFER |
| hv_delay_reset | one 1 um x 2 um PMOS | PMOS 4 um x 2 um | RST |
| hv_delay_watchdog | one diode unit, 1 um x 2 x 10 um | PMOS 6 um x 5 um | the watchdog time |

The capacitors were sized on the extracted cell. In `signoff extract` at commit 4d6c900 the X nodes carry 3.7 fF of wiring in the gap cells, 4.3 fF in the transfer cell, 6.0 fF in the reset cell and 8.9 fF in the watchdog timers. The 1 um x 2 um source carries 2.71 uA at tt against a diode unit's 0.25 uA, 10.8 times for a W/L ratio of 10, and 10.7 to 11.0 times at the other corners (sources_*.cir of the design decks below, at commit 4d6c900). The watchdog's source is a diode unit itself and carries its 0.25 uA within 1%. The capacitors are PMOS devices with drain, source and body at VDD, which stay inverted while X rises from 0 V to the sense inverter's trip.

### Sizes

Logic devices are NMOS 0.3 um x 0.45 um and PMOS 0.6 um x 0.4 um, the least HV sizes with the PMOS twice as wide for balanced edges. The NAND2's series NMOS are 0.6 um wide. The loads outside the cell are small gates, so no output needs more.

## Bias

The block has one IBIAS pin, and the chip's reference sinks 1 uA out of it. Every cell of the block that needs bias has an IBIAS pin of the same kind, a PMOS diode to VDD inside that receives a current sunk out of the pin, so each cell's benches draw its share times ibias_scale out of that pin.

- The block's pin feeds the converter's IBIAS port. The trim DAC holds the block's PMOS diode, sixteen of its own 1 um x 10 um units at 62.5 nA each (doc/trim_dac.md). It is also the reference of the IRP mirror, so the trimmed current is one mirror away from the pin.
- The trim DAC also holds NMOS copies that sink 0.5 uA out of fvc_phases's IBIAS pin and 1 uA out of cfc_ota's. The second leaves the converter through a port of its own, IBIAS_OTA, so cfc_ota stays as drawn and signed off.
- fvc_phases must have a diode line of its own. The delay cells' sources and the switching nets beside the line kick it at every edge. With XMbias_decouple the line moves by 9.8 mV peak to peak on the schematic and 78 mV on the extracted cell, at tt and 12 MHz (ripple_tt.cir of the design decks at commit 4d6c900). In a trial on the extracted cell without the decoupling, not committed, it moved by 334 mV. The IRP source's gates must not see that.

| Branch | Cell | Current at tt | State |
|---|---|---|---|
| the pin into the block's diode, the IRP reference | trim_dac | 1.0 uA | built |
| IRP source with its dump | trim_dac | 9.94 uA at every code | built |
| PMOS copy into the NMOS diode, and the cascode bias | trim_dac | 0.25 and 1.0 uA | built |
| NMOS copy sinking fvc_phases's IBIAS | trim_dac | 0.5 uA | built |
| NMOS copy sinking cfc_ota's IBIAS | trim_dac | 1.0 uA | built |
| fvc_phases's diode, two units | fvc_phases | 0.5 uA | built |
| delay cell sources, only while a cell runs | fvc_phases | 5.4 uA (gap), 2.7 uA (transfer and reset), 0.25 uA (each watchdog timer), from sources_tt.cir | built |
| cfc_ota's diode, CASC_N branch and start-up pull-up | cfc_ota | 1.0, 0.5 and 0.25 uA (op_tt.cir, doc/cfc_ota.md) | built, unchanged |

The trim DAC's copies take their NMOS gate line from four units of its array through an NMOS diode at 0.25 uA. EN low stops them, so fvc_phases's line rises towards VDD while EN is low (doc/trim_dac.md).

## Layout

Each cell is drawn by layout/<cell>.py with `tayprim.logic` (doc/tayprim.md), one NMOS row in a ptap ring and one PMOS row in an ntap ring, and LVS holds each layout's device table to its xschem schematic. fvc_phases places its 28 instances in four rows and the bias in a fifth, and every ring carries its group record, so `make guard` judges all 59 groups of fvc_phases.

| Cell | Size um | Area um2 | Wiring fF |
|---|---|---|---|
| hv_inverter | 4.02 x 7.27 | 29.2 | 3.4 |
| hv_nand2 | 5.38 x 8.84 | 47.6 | 5.6 |
| hv_transmission_gate | 4.62 x 8.13 | 37.6 | 4.3 |
| hv_flip_flop | 19.00 x 10.42 | 198.0 | 41.7 |
| hv_delay_gap | 16.45 x 8.88 | 146.0 | 17.2 |
| hv_delay_transfer | 15.45 x 8.88 | 137.1 | 16.8 |
| hv_delay_reset | 16.45 x 11.50 | 189.1 | 17.3 |
| hv_delay_watchdog | 23.92 x 17.84 | 426.6 | 27.8 |
| fvc_phases | 72.09 x 87.14 | 6282.7 | 512.9 |

Area and wiring are signoff's figures in the sign-off run at commit 4d6c900, and the sizes are the bounding boxes of the GDS that `make gds` writes at that commit. fvc_phases is larger than the plan's 50 x 40 um for the converter's logic and switches, since every cell has its own two tap rings and the router's channels run between the rows.

## Sign-off bench

benches/fvc_phases.sp runs on the extracted cell at the five corners, at 6 and 12 MHz and duty 0.2 and 0.8. It draws 0.5 uA times ibias_scale out of IBIAS and loads RAMP, RAMP_B, XFER, XFER_B and RST with 20 fF each, a stand-in for the steering pair, the transfer gate and the reset switch with their wiring. EN rises at 100 ns and VCMP starts at 2 us with 1 ns edges.

| Figure | Read as | Row |
|---|---|---|
| ramp_error_ns, ramp_b_error_ns | RAMP's high time and RAMP_B's low time of the ramp from the third VCMP edge, less the period | phases_ramp_width, phases_ramp_b_width, within 0.3 ns either way |
| gap_ramp_xfer_ns | from the later of RAMP falling and RAMP_B rising to the earlier of XFER rising and XFER_B falling | phases_gap_ramp_xfer, at least 1 ns |
| xfer_ns | XFER's high time | phases_xfer_width, 6 to 14 ns |
| gap_xfer_rst_ns | from the later of XFER falling and XFER_B rising to RST rising | phases_gap_xfer_rst, at least 1 ns |
| rst_ns | RST's high time | phases_rst_width, at least 20 ns |
| rst_spare_ns | from RST falling to the earlier of the next ramp's two edges | phases_rst_spare, at least 5 ns, binding at 12 MHz |
| watchdog_us | from the last VCMP edge to WATCHDOG rising | phases_watchdog, 0.7 to 1.5 us |
| charge_pc, idd_ua | VDD's charge over one VD50 period, and its mean current | none |

- VCMP stops after its sixth rising edge at duty 0.2 and its seventh at duty 0.8, high at 6 MHz and low at 12 MHz, so the four runs of each corner stop both watchdog timers at both VCMP levels.
- Edges are read at VDD/2. Gear integration at reltol 1e-4 and abstol 1e-13 ran every run. With the default trapezoidal method and reltol some schematic runs stopped on a too-small time step at the IBIAS node, before the line had its decoupling.
- tests/test_benches.py runs the bench on stand-ins of known edges (tests/cases/benches/phases_*.sp, written by phases_standins.py). Each pick of a later or earlier edge is tried in both orders, every row's figure is read just past its limit, and a stand-in without XFER, without a watchdog edge or under another name gives no figure.

### Results

The sign-off run at commit 4d6c900 (`signoff run signoff/cfc_loop.toml`) met every row at every corner and case. Each cell gives the least and greatest of the four runs of that corner, or one figure where they agree to the digits shown.

| Corner | RAMP error ns | RAMP_B error ns | Gap to XFER ns | XFER ns | Gap to RST ns | RST ns | RST to next ramp at 12 MHz ns | Watchdog us | IDD at 12 MHz uA |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.052 to -0.051 | -0.032 to -0.031 | 3.97 to 4.04 | 8.76 to 9.01 | 2.14 to 2.18 | 33.7 to 34.6 | 34.4 | 0.991 to 1.097 | 17.43 |
| ss_hot | -0.126 | -0.088 to -0.087 | 5.09 to 5.15 | 9.73 to 9.97 | 2.43 to 2.48 | 35.8 to 36.5 | 29.8 | 1.020 to 1.122 | 16.97 |
| ff_cold | -0.024 to -0.023 | -0.008 | 3.29 to 3.35 | 7.99 to 8.30 | 1.92 to 2.00 | 32.0 to 33.1 | 37.8 | 0.967 to 1.078 | 18.38 |
| sf_hot | -0.031 to -0.029 | -0.045 to -0.043 | 4.78 to 4.87 | 10.10 to 10.35 | 2.62 to 2.69 | 37.9 to 38.7 | 27.4 | 1.109 to 1.215 | 17.62 |
| fs_cold | -0.088 to -0.085 | -0.030 to -0.026 | 3.42 to 3.48 | 7.62 to 7.86 | 1.75 to 1.81 | 30.1 to 31.1 | 40.1 | 0.877 to 0.985 | 17.48 |

- The ramp is 0.02 to 0.13 ns short at every corner. At ss_hot, the worst, the trim at 9.5 MHz takes it up to all but 0.03% of VPK at 12 MHz and 0.04% at 6 MHz.
- The watchdog reads about 0.1 us more when VCMP stops on a VD50 low half, where the low-side timer runs, than on a high half. We have not traced the difference.
- XFER and RST read about 3% longer at 6 MHz than at 12 MHz.

At 3.0 and 3.6 V, outside the sign-off, we ran the same 20 runs each on the extracted netlist of commit 4d6c900, with a shell loop that is not in the repository. All 40 gave their figures, and every row's limit held.

| Figure | 3.0 V | 3.6 V |
|---|---|---|
| RAMP error ns | -0.149 to -0.035 | -0.112 to -0.013 |
| RAMP_B error ns | -0.108 to -0.014 | -0.076 to -0.002 |
| gaps ns, least | 1.61 | 1.93 |
| XFER ns | 6.98 to 9.58 | 8.22 to 11.10 |
| RST ns | 27.2 to 35.3 | 32.9 to 42.3 |
| RST to next ramp at 12 MHz ns, least | 31.6 | 23.0 |
| watchdog us | 0.789 to 1.096 | 0.965 to 1.332 |
| IDD at 12 MHz uA | 14.9 to 15.9 | 19.2 to 21.1 |

Schematic against extracted, the same bench at tt, 12 MHz and duty 0.2 (ripple_tt.cir of the design decks at commit 4d6c900):

| Figure | Schematic | Extracted |
|---|---|---|
| RAMP error ns | -0.030 | -0.051 |
| gap to XFER ns | 2.04 | 3.97 |
| XFER ns | 7.08 | 8.76 |
| gap to RST ns | 1.45 | 2.14 |
| RST ns | 29.7 | 33.7 |
| watchdog us | 1.035 | 1.093 |
| VDD charge per VD50 period pC | 1.500 | 2.905 |
| IBIAS line ripple mV peak to peak | 9.8 | 78 |

## Supply current

At 12 MHz the extracted cell draws 16.97 to 18.38 uA over the corners, 17.43 uA at tt, in the sign-off run at commit 4d6c900. That includes the 0.5 uA that the reference sinks out of IBIAS, and the 20 fF loads of the bench's five outputs, about 2 uA. The plan's budget gives HV logic 14 uA and the delay cells and watchdog 1.5 uA, so the cell is 2 uA over the two together.

By part on the schematic at tt and 12 MHz (supply_tt.cir, each part on a supply branch of its own), per VD50 period:

| Part | pC |
|---|---|
| clock pair | 0.129 |
| divider | 0.123 |
| ramp pair and VD50 | 0.165 |
| transfer chain (gap 1, transfer cell, gates) | 0.422 |
| reset chain (gap 2, reset cell, gates) | 0.493 |
| watchdog | 0.084 |
| bias line, 0.5 uA | 0.083 |
| all | 1.500 |

The extracted cell adds 1.405 pC of wiring. The largest nets by C V (charge_sum.py on the extracted netlist) are QN (0.178 pC), X of the reset cell (0.175 pC), XFER_B (0.161 pC, with its load), CK (0.134 pC) and CKB (0.115 pC).

What would cut it:

- The reset cell charges its capacitor of 4 um x 2 um, about 40 fF, and the rest of X to VDD every period, 0.17 pC. A weaker source with a smaller capacitor does the same timing for less charge, down to the point where X's own wiring sets the capacitance.
- QN, CK and CKB run the width of the cell from the divider. A floorplan with the divider in the middle of its loads would shorten them.
- The chains' logic is minimum size already. Their charge is mostly the delay cells' X nodes and the sense inverters' brief crowbar.

### Cross-check of the charge

charge_sum.py adds C V over every node of the extracted netlist at tt and 12 MHz for one VD50 period: wiring from the netlist's capacitors, gate, overlap and junction capacitance from the kit's HV parameters at tt (oxide thickness, overlap length, bottom and sidewall junction at zero bias), each times the node's upward steps in the simulation, plus the 0.5 uA of the bias. VCMP, EN and IBIAS, which the bench drives, are left out. It gives 2.643 pC against 2.905 pC from the bench's integral of the VDD current in the same run (charge_tt.cir, design decks at commit 4d6c900), 9% low. The sum leaves out the crowbar current of the sense inverters and gates, which the design review put at 0.27 pC per period at tt on the schematic.

## Design decks

`benches/phases_design/make_decks.sh RUNDIR [NETLIST]` writes and runs, on the schematic's netlist or the one given:

| Deck | What it shows |
|---|---|
| sources_*.cir | the 1 um x 2 um source and a diode unit against the line of two diode units at each corner's IBIAS |
| ripple_tt.cir | the sign-off bench at tt and 12 MHz with the IBIAS line's peak-to-peak swing |
| enfall_*.cir | EN falling mid-ramp, in the first gap, early and late in XFER, in the second gap and mid-RST, with the time in which the transfer gate and RST are both on |
| supply_tt.cir | the charge by part, schematic only |
| charge_tt.cir | one VD50 period of every node for charge_sum.py, given a netlist |

All six EN cases read 0 ns of overlap on the schematic and on the extracted netlist at commit 4d6c900. The same decks on the reference netlist from before the EN gating read 0.49 to 0.72 ns for the mid-ramp, first-gap and XFER cases, so the deck sees the fault it is there for.

## Not yet done

- The bias copies that sink fvc_phases's IBIAS are the trim DAC's (doc/trim_dac.md). Every row holds within about 15% of the 0.5 uA share by the design review's scaling on the schematic (P3 in doc/design_review.rst), and our rows hold the copy to that. The copy stops while EN is low, so the line settles again after EN rises (P4), which the fvc issue's EN cases take on.
- RAMP and RAMP_B cross near mid-swing. The plan asks the steering gates to cross low, which the trim DAC's steering driver has to decide with the real source (P6).
- WATCHDOG falls less than 1 ns before the first XFER after VCMP restarts, which the fvc cell's precharge driver has to respect (P7).
- The supply current at 12 MHz is 17.4 uA at tt against the 15.5 uA that the plan gives logic, delay cells and watchdog together.
- No mismatch run of the extracted cell. The design review's 20 seeds on the schematic at sf_hot and fs_cold gave a sigma of 0.10 ns on XFER and 7 ns on the watchdog.
- The 0.1 us difference between the two watchdog timers is not traced.
- No planted fault stands for the timing rows yet.
