# trim_dac

trim_dac makes the ramp current IRP that charges C1 for one VCMP period, so VPK = IRP/(C1 FCMP) is only as good as this source. It holds the block's IBIAS diode, a PMOS unit array that mirrors it into a 6 uA base and six binary-weighted bits, the steering pair that sends IRP into C1 during RAMP and into VSS otherwise, and the NMOS copies that bias fvc_phases and cfc_ota.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V |
| IBIAS | input | the block's reference, 1 uA sunk out of the pin to VSS; the diode to VDD is here |
| EN | input | low: IRP, the cascode bias and the copies off |
| TRIM0 to TRIM5 | input | the trim code, TRIM5 the most significant bit |
| RAMP, RAMP_B | input | from fvc_phases; IRP flows into IRP while RAMP is high |
| IRP | output | the ramp current, into C1 |
| IBIAS_PHASES | output | sinks fvc_phases's 0.5 uA share out of its IBIAS pin |
| IBIAS_OTA | output | sinks cfc_ota's 1 uA share out of its IBIAS pin |

The plan's fvc port list names the trim input TRIM[5:0]. The cell names its bits TRIM0 to TRIM5, since every cell here keeps plain names on its pins.

## Design

- **Unit.** Every current comes from one PMOS unit of 1 um x 10 um at 62.5 nA, a sixteenth of IBIAS. The unit sits in moderate inversion, with a gm/ID of 8.5 per volt at tt (6.9 to 10.0 over the corners), and has 10 um2 of gate, which puts the kit's mismatch of one unit at 1.25% of its current (Cross-checks).
- **Diode and base.** IBIAS flows through a diode of 16 units, and 96 units on the same gate give the 6 uA base. The diode, the base, the copy feed and the cascode bias's top device share one common-centroid array, trim_reference. Units of another width or length would not track: in runs we did not keep, a 2 um or 8 um finger gave 0.93 to 0.97 or 0.88 to 0.96 of its share of a 1 um unit's current over the corners, and a 5 um length 1.02 to 1.04, enough to move the best code by several steps.
- **Bits.** Bit b is 2^b units, a unit count per bit, in one common-centroid array of 7 rows of 9, trim_bits, with bit 0 on the centre cell. IRP = 6 uA + 62.5 nA x code, 8.00 uA at code 32 and 9.94 uA at code 63.
- **Trim switches.** Each bit's drain goes through a PMOS switch to SUM, the output side, or through its twin to SUM_DUMP. A dump cascode holds SUM_DUMP near SUM, so a bit in either state stays saturated, and it turns the dumped current off with EN.
- **Steering pair as cascode.** The two steering PMOS, 4 um x 0.5 um each as two fingers, sit on SUM. Their gates swing between VCG, the cascode bias, and VDD, so the device that conducts is the source's cascode: IRP stays saturated for an output up to about 2 V, and SUM holds still whichever side conducts. The ramp side feeds IRP and the dump side VSS.
- **Cascode bias.** A stack of two diodes from VDD, eight units of the array and a 1 um x 0.5 um PMOS at the steering pair's current density, carries 2 uA from an NMOS copy. VCG then sits one unit's VSG plus one steering VSG below VDD, so the units see 0.99 to 1.12 V across them over the corners (op decks of benches/trim_design). Two 10 um x 10 um PMOS, about 1 pF, hold VCG.
- **Driver.** Two NAND gates, each fed back from the other, and two inverters make the steering gates. The side that turns on falls before the other rises, so the gates cross low and both sides conduct for a moment (finding R10). The inverters' NMOS pull to VCG rather than VSS.
- **Copies.** Eight units of the array feed an NMOS diode with 0.5 uA through a switch that EN opens. NMOS units of 1 um x 10 um at 0.25 uA copy it, two for fvc_phases (0.5 uA), four for cfc_ota (1 uA) and eight for the cascode bias (2 uA). Their size keeps each copy within about 5% over 40 mismatch samples (design review T2).
- **EN low.** VCG goes to VDD, which shuts the steering pair and the dump cascode, the copy's switch opens and its diode is pulled to VSS, and two small PMOS hold the steering gates at VDD. The diode keeps the reference's current, so the rest of the cell draws none. The array's gate holds its level while EN is low, but SUM rises to VDD, and its return after EN rises pulls the gate (EN and stalls, below).

### Why no resistor

We need no degeneration. The unit's mismatch already keeps the worst step far from the limit (Cross-checks), and a resistor that mattered at 62.5 nA would drop several hundred millivolts only with megohms per unit. The matched rppd array stays on signoff/pending.

### The driver's charge on VCG

Each steering gate falls to VCG, so every femtofarad on it pours 2.3 V of charge into VCG at each falling edge. In the first layout the drivers sat in a cell of their own and the router put 40 fF of wiring on each gate. On the extracted cell at 12 MHz that charge outran the 1 uA that VCG then had. VCG rose from 0.99 V to 1.54 V within four ramps, SUM followed, and its coupling to IBIAS cut IRP by about a quarter (the steering bench under `signoff sim` on the layout of commit 0c594b2, where both kicks read 59 to 74 mV). The steering pair and its inverters now share one cell, which leaves 6 to 7 fF of wiring on each gate, and the cascode bias carries 2 uA with 1 pF on VCG. In the sign-off run at commit 0f2abf6 SUM moves by at most 12.0 mV at a crossing.

## Layout

xschem/draw_trim_dac.py writes the schematic, xschem/trim_dac.sch, and a test holds the two together, so a change to the circuit goes into the script. layout/trim_dac.py draws the cell with tayprim: the two unit arrays, the trim switches and the NMOS copies as group tables (`devices.group_block`), the steering pair with its drivers and the remaining single devices as logic cells, and the inverters and NAND gates from their own scripts. The bits' row holds the switches that take them, the drivers and the steering cell, so IRP lies at the right edge. The reference array takes the middle row alone, which keeps the cell 226 um wide against 407 um with both arrays in one row.

- trim_reference has eight rows of 16. In ten rows its middle units lay more than 20 um from the ring's taps and DRC's latch-up rule LU.a failed.
- SUM, VCG, GATE_RAMP and GATE_DUMP are labelled in the top cell, so benches probe them on the extracted netlist.
- The extracted cell has 632 fF of wiring on SUM, 438 fF of it to IBIAS, since the array puts IBIAS's bus beside SUM's in every row of trim_reference. That coupling shapes the start after EN (below).

| Item | Value |
|---|---|
| size | 225.8 um x 115.0 um, 25,961 um2 |
| devices | 258 in LVS, 15 ports |

The plan's area estimate for the trim DAC was 50 x 40 um. The matching needs 10 um2 of gate per unit and 191 PMOS units, each 11.5 um long with its contacts, and each row of units carries Metal2 buses for up to eight nets. The two arrays take 12,950 um2 with their rings (trim_bits 125.2 x 35.1 um, trim_reference 200.7 x 42.7 um), and the routing channels between the three rows most of the rest.

## Benches and rows

benches/trim_dac.sp holds RAMP high and the output at 0.5 V, and reads the 64 codes in one dc sweep, so a mismatch sample keeps its draw across them. The sweep visits the codes in Gray order and moves the one bit that changes in 16 small steps, so that each code starts from the solution of the code before. It prints IRP at codes 0, 32 and 63, the least and greatest step between adjacent codes in LSB of (IRP at 63 - IRP at 0)/63, the step into code 32, the code nearest 8.00 uA, the span of IRP as the output moves from 0 to 1.5 V (the worst of codes 0, 32 and 63), the copies against their shares, and the VDD current with EN low beyond the reference's. benches/trim_steering.sp drives the steering pair from fvc_phases at 12 MHz and prints the farthest SUM moves, either way, from 3 ns before each crossing of RAMP to 10 ns after, over two ramp starts and two ramp ends.

Our rows, with the figures of the sign-off run at commit 0f2abf6 on the extracted cells:

| Row | Limit | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| trim_step_least, LSB | at least 0.5 | 0.9994 | 0.9987 | 0.9994 | 0.9988 | 0.9994 |
| trim_step_greatest, LSB | at most 1.5 | 1.0002 | 1.0002 | 1.0009 | 1.0002 | 1.0009 |
| trim_irp_low, IRP at code 0, uA | at most 7.0 | 6.003 | 5.704 | 6.303 | 5.704 | 6.303 |
| trim_irp_high, IRP at code 63, uA | at least 9.0 | 9.942 | 9.446 | 10.438 | 9.447 | 10.438 |
| trim_output_change, % | at most 0.1 | 0.0021 | 0.0023 | 0.0021 | 0.0024 | 0.0020 |
| bias_copy_phases | 0.9 to 1.1 | 1.0145 | 1.0126 | 1.0168 | 1.0139 | 1.0152 |
| bias_copy_ota | 0.9 to 1.1 | 1.0145 | 1.0126 | 1.0168 | 1.0139 | 1.0152 |
| trim_off_current, nA | at most 100 | 0.0017 | 0.26 | 0.0025 | 0.88 | 0.00003 |
| steering_start_kick, mV | at most 50 | 8.6 | 8.2 | 9.0 | 7.7 | 9.9 |
| steering_end_kick, mV | at most 50 | 11.1 | 11.7 | 10.5 | 10.6 | 12.0 |

- The code nearest 8.00 uA is 32 at tt, 39 at ss_hot and sf_hot and 26 at ff_cold and fs_cold (IBIAS 5% low and high), and IRP at code 32 is 8.004 uA at tt.
- The mismatch rows run 40 fixed-seed samples at tt. The least step was 0.824 LSB and the greatest 1.244 LSB (trim_step_least_mismatch and trim_step_greatest_mismatch), and the copies read 0.982 to 1.041 of fvc_phases's share and 0.988 to 1.045 of cfc_ota's, against 0.85 to 1.15.
- We print `carry_step_lsb`, the step into code 32, where bit 5's 32 units take over from 31 others, as the step with the largest mismatch.

### Steering

SUM, the source's drain, sits about 2.2 V above VSS, with 632 fF of wiring and the drains of the base, the selected bits, their switches and the steering pair on it in the extracted cell. In the sign-off run it moves by at most 9.9 mV as a ramp starts and 12.0 mV as one stops, over the five corners.

tests/cases/steering/run_cases.sh runs the same bench at tt twice, once with the drawn driver and once with the steering gates' inverters fed straight from RAMP and RAMP_B, whose edges cross at half supply (mid_swing.sed). fvc_phases is the extracted cell in all four runs below.

| trim_dac netlist | Crossing | Start mV | End mV |
|---|---|---|---|
| schematic | drawn driver, low | 19.6 | 16.3 |
| schematic | mid-swing | 60.0 | 12.9 |
| extracted | drawn driver, low | 8.6 | 11.1 |
| extracted | mid-swing | 10.7 | 12.2 |

The runs are of commit 0f2abf6. The mid-swing crossing reads worse on the extracted cell at both crossings, but only by 1 to 2 mV, and on the schematic three times worse as a ramp starts. As a ramp stops it reads better with the schematic trim_dac and the extracted fvc_phases, since SUM rises for the moment that both sides are off and that rise offsets the dip that the drawn driver's overlap leaves. That case stands as `miss:case:steering_mid_swing_end` on signoff/pending. With the steering pair as the source's cascode, the node that the plan's case kicked by 0.8 V is SUM, with its large wiring and junction capacitance, and 8 uA for the fraction of a nanosecond that both sides are off lifts it by millivolts. tests/test_steering_cases.py runs the pair on the schematic netlists of both cells in CI, where the mid-swing crossing reads worse at both crossings, and asks that the drawn driver stay under 50 mV.

### EN and stalls

EN low sends VCG to VDD, and SUM rises to VDD with the units' current gone. When EN rises, SUM comes down by about 1.1 V and, through the units and SUM's 438 fF of wiring to IBIAS, pulls the array's gate down, which the 16-unit diode restores only in microseconds (design review T1). The EN-rising deck of benches/trim_design, at tt and code 32, at commit 0f2abf6:

| Time after EN rises, us | 0.5 | 1 | 2 | 5 | 10 |
|---|---|---|---|---|---|
| IRP's error on the schematic, % | -100 | +34.4 | +7.2 | +0.07 | 0.00 |
| IRP's error on the extracted cell, % | +202 | +84.9 | +13.3 | -1.52 | +0.01 |

At 0.5 us on the schematic VCG is still on its way down from VDD, so no IRP flows yet. The error is high, the direction in which the loop starts anyway, with C2 precharged to VDD. It stands as `miss:case:trim_en_settle` on signoff/pending until the array's gate has a stiffer drive. The review's stall case, VCMP stopped with RAMP high until C1 reaches VDD, ends the same way and has no deck of ours yet.

### Supply

At tt and code 32 the cell draws 13.45 uA from VDD (op_tt.cir of benches/trim_design at commit 0f2abf6): IRP with its dump 9.94 uA, the diode's reference 1 uA, the copy feed 0.5 uA and the cascode bias 2 uA. The copies for fvc_phases and cfc_ota flow from those cells' diodes. The plan's budget gives the IRP mirror and cascode bias 2 uA, and this cell takes 3.5 uA with the reference. The whole block's supply row judges it.

## Cross-checks

- **IRP at code 32 by hand.** The base's 96 units and bit 5's 32 units against the diode's 16 give IRP = 128/16 x 1 uA = 8.000 uA. The sign-off run at commit 0f2abf6 reads 8.0039 uA at tt on the extracted cell, 0.05% above, with the units at 0.22 V more drain voltage than the diode (op_tt.cir).
- **Step mismatch by Pelgrom.** The kit's HV PMOS mismatch is 4.5 mV um in threshold, 0.4% um in current factor and 3 nm in width. With 10 um2 of gate and a gm/ID of 8.507 per volt at tt (op_tt.cir), one unit's current sigma is the root sum of squares of 8.507 x 1.423 mV = 1.211%, 0.126% and 0.3%, which is 1.254%. The step into code 32 takes the difference of 32 and 31 independent units, so its sigma is 1.254% x sqrt(63) = 0.0995 LSB. The 40 samples of the sign-off run at commit 0f2abf6 give 0.114 LSB about a mean of 1.004 LSB, 15% above the estimate, where 40 samples leave about 11% of sampling spread on a sigma.

## Run times

We ran the run.sp files of the sign-off run at commit 0f2abf6 again on this machine, four at a time, under `/usr/bin/time`.

| Bench | Runs in a sign-off run | CPU s a run | CPU s in all |
|---|---|---|---|
| trim_dac, 64 operating points, three output sweeps and EN low | 5 corners and 40 samples | 25 to 26 | about 1150 |
| trim_steering, 0.86 us with fvc_phases | 5 corners | 74 to 90 | about 400 |

- The 64 codes take one ngspice run for each corner and sample. Before 9f77072 each code was an operating point of its own, started at gmin stepping (`noopiter`), which halved the run at tt on the schematic, from 34 to 15 s. The code sweep that replaced them halves the run again (doc/runs.md).
- In a plain sweep of the codes in binary order, 62 of the 63 codes failed Newton and fell back to gmin stepping. In Gray order with a rising bit in even steps, up to 18 did at the cold corners, near the trim inverter's threshold. A rising bit now climbs from 30% to 60% of VDD in steps of 3%, and a falling bit drops in one step. Over the five corners and 40 samples, 71 of the 2,835 moves from one code to the next still fall back, at most 4 in one run.
- The whole sign-off run at commit 0f2abf6 took 480 s of wall time and 2597 CPU s on 8 cores.

## Not yet done

- The array's gate recovers from a large swing of SUM only in microseconds (T1 above), after EN rises or a stall.
- No run of ours at 3.0 or 3.6 V, and no mismatch at the corners other than tt. The review's runs covered both on the schematic.
- The cell is 226 um x 115 um against the plan's 50 um x 40 um.
