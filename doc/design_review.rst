Design review
=============

The plan was reviewed before any design work, against the locked specification. The findings below are that review's, put in our own words, with what stands for each one in this project today. Where a finding's part is not built yet, its row of ``signoff/pending`` stands for it and is printed by every CI run.

A second reading of the plan later found the IBIAS direction case (R12). We checked it against cfc_ota as drawn and its benches.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - What covers it here
   * - R1
     - A 20 mV VFC step at 6 MHz overshoots 24 to 30% at tt and up to 45% at ff_cold with Gm = 20 uS, since rppd and the cap corner move Gm/CINT together and the OTA's input devices lengthen the sampled loop's lag.
     - high
     - Gm of 12 to 14 uS at tt, chosen with a period-by-period loop model, and the least input pair that the offset row allows.
     - Our row ``ota_gm`` holds 12 to 14 uS at tt (12.36 uS in the sign-off run at commit 39be88f). The pair is 14 um2 a side and puts 21.8 fF of gate and 7.8 fF of wiring on INP (doc/cfc_ota.md). The overshoot itself waits on ``cfc_loop:spec:loop_overshoot`` and ``unbuilt:study:loop_model``.
   * - R2
     - With VCNTL at VSS, C2 at 0 V and a converter silent below 0.9 V, the OTA holds VCNTL at VSS for good. A VCMP pause after lock ends the same way.
     - medium
     - Precharge C2 to VDD while EN is low, and again from a 1 us watchdog.
     - ``cfc_loop:spec:start_lock``. The watchdog row is met on the extracted fvc at all five corners, 0.906 to 1.145 us, in the sign-off run at 6854a18 (doc/fvc.md).
   * - R3
     - One input finger 20% wider among more than 20 a side moves the merged width by under signoff's 1% LVS tolerance, so the planted fault would pass.
     - medium
     - At most 10 fingers a side.
     - ``test_pair_refuses_more_than_ten_fingers_per_side`` and ``test_widened_finger_moves_the_merged_width_by_two_percent`` in tests/test_diff_pair.py, ``test_input_pair_keeps_a_widened_finger_visible_to_lvs`` in tests/test_cfc_ota_layout.py, and the fault ``input_finger_wide``, which fails ``lvs:cfc_ota``.
   * - R4
     - Reading each top plate with the other at AC ground measures (C1 + C12)/(C2 + C12), and 2.2 fF of C1-C2 coupling takes the whole 0.5% window.
     - medium
     - Drive both plates from one AC source, print c12_ff apart, keep the buses 10 um apart or shielded.
     - benches/caps_ac.sp drives both plates from one source and prints c12_ff apart. tests/test_benches.py holds it to a stand-in with 5 fF of coupling in both orders. ``c_ratio`` is met at all five corners on the extracted fvc_caps, whose buses run 10.485 um apart with a VSS mesh line between them. The coupling case in doc/fvc_caps.md misses its 0.05%: C12 stays out of the reading, but a bus pair at least space gives up capacitance to VSS and moves the ratio by 0.56%.
   * - R5
     - Top-plate wiring that is not shared out per unit, 2 fF of it, moves the ratio by 0.5%.
     - medium
     - Every piece of top-plate wiring lives in the unit cell. Wiring outside stays under 1.5 fF on C2 and 5 fF on C1.
     - ``tayprim.cap_array`` with a TopMetal1 mesh at VSS around every plate. The wiring outside the unit cells is 1.20 fF per unit on both nets, and 0.033 fF of it is not shared out equally (doc/fvc_caps.md). ``c_ratio`` reads at most +0.0047% off 10:3, at ff_cold, in the CI sign-off run of 7141e13.
   * - R6
     - The closed-loop benches alone need about 65 CPU minutes, which 2 cores cannot fit in the hour.
     - medium
     - A CI time table, .ic presets, two VD50 periods per trim step, closed-loop rows at the bounding corners, short bench forms.
     - doc/runs.md holds the CPU time of each bench built so far and of the whole CI run on 2 cores. The closed-loop benches are not built yet.
   * - R7
     - An effective C1 of 1.026 pF at tt plus 30 to 45 fF of wiring leaves the best trim code 2 to 4 steps from the end at ss_hot.
     - low
     - Size the unit so that the whole C1 net is 1.00 pF at tt.
     - The unit is 7.795 um a side. The extracted fvc_caps gives C1 974.03 fF at tt, and in the drawn converter the whole C1 net reads 1023.48 fF by AC, 2.3% above the aim (doc/fvc.md). A DC estimate put the best codes 8.9 steps from the top at ss_hot, but a transient in the plan's review of the whole block put tt at code 49 and left ss_hot and sf_hot short at code 63 (B1 below). ``cfc_loop:spec:trim_margin`` stands for it.
   * - R8
     - 0.7 uA in 80 um2 of input pair gives at most 18 uS, not the 20 uS that the plan first asked for.
     - low
     - State the pair geometry and Gm together.
     - ota_ac prints gm_us beside gain_db. doc/cfc_ota.md compares it with ID/(n UT) worked from the kit's oxide and doping.
   * - R9
     - A UGF read from a step's rise time reads 22 to 29% high at 9.5 MHz.
     - low
     - Take ugf_khz from the initial slope of VCNTL after the step.
     - ``unbuilt:stretch:loop_ugf``.
   * - R10
     - Steering gates that cross at mid-swing turn both PMOS switches off and kick the source's drain from 0.80 V to 1.6 V.
     - low
     - Cross the gates low, so that both conduct briefly.
     - trim_dac's driver crosses them low, and its steering pair is the source's cascode, so the node that the plan's case kicked is SUM, with 632 fF of wiring besides the units' drains. Our rows ``steering_start_kick`` and ``steering_end_kick`` (T4 below), and ``cfc_loop:spec:vpk_accuracy``.
   * - R11
     - HV logic at 12 MHz draws 14 uA, not 3, the spare time at 12 MHz is 34 ns and a 0.3 ns skew costs 0.1% after trim.
     - low
     - The plan's budget tables were corrected.
     - ``cfc_loop:spec:supply_current``. cfc_ota draws 4.71 uA at tt in op_tt.cir against the 6 uA that the budget gives the OTA, its cascode bias and the constant-gm generator.
   * - R12
     - "1 uA sunk" reads both ways. A chip designer who connects the reference with the other polarity drives the pin to a rail, and the block gets no bias.
     - medium
     - State that the chip's reference sinks 1 uA out of the pin to VSS and that a PMOS diode to VDD inside receives it.
     - cfc_ota was built that way (XMibias_diode), its port table in doc/cfc_ota.md says so, and ota_dc and ota_ac draw IBIAS out of the pin with a current source to VSS. ``test_offset_bench_sinks_ibias_out_of_the_pin`` holds the bench to that direction. The design deck ibias_in.cir shows the failing case at tt: with the source reversed IBIAS rises to 3.83 V and the OTA stops following.

Capacitor array
---------------

The C1 and C2 array departs from the plan in three ways. A TopMetal1 mesh at VSS now surrounds every plate, top plates are joined on TopMetal2 rather than TopMetal1, and the links, straps and pins are drawn outside the unit cells with equal capacitance per unit instead of inside them (doc/fvc_caps.md). A helper with no part in them was given only the specification and the changed plan, and worked cases to break them. It used hand calculations, a behavioural ngspice model of the ramp, transfer and reset, a KLayout DRC run of the kit's decks on a 3 x 3 cell of its own, and the kit's Magic, netgen and PCell files. It ran no Magic extraction and no transistor-level circuit. Its cases follow, in our words.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 26 27

   * - ID
     - Case
     - Severity
     - Fix, or reason for none
     - What covers it here
   * - A1
     - 0.13 fF of C1-C2 coupling couples the ramp and the reset into VPK. Its behavioural model moved VPK's average by -0.040% at 6, 9.5 and 12 MHz alike, which the trim at 9.5 MHz removes. Even 3 fF gives a constant -0.85%.
     - none
     - None needed.
     - ``cfc_loop:spec:vpk_accuracy`` once the converter is drawn, on the extracted cell with its C12.
   * - A2
     - The reset current, 210 uA at its peak, returns through the Metal5 sheet and the mesh. Over a period the ramp puts in what the reset takes out, so VPK's average does not move.
     - none
     - Keep the reset switch, C2's bottom plate and the OTA's reference on one VSS.
     - ``cfc_loop:spec:vpk_accuracy``, on the extracted block.
   * - A3
     - A mesh tied to VSS only through the dummies' plates would float at about 2 pF and shift VPK by 0.03%.
     - low
     - TopVia1 cuts join the mesh to the Metal5 sheet where its lines cross. This was drawn before the case was raised.
     - signoff's lvs and pex of fvc_caps, where the mesh is part of VSS.
   * - A4
     - The cap corners scale only the MIM's area term. The fixed part is 6.424% of C1 and 6.420% of C2, so the ratio moves by about 0.001% between bcs and wcs, and by 0.002% even if the wiring were 50% off.
     - none
     - None needed.
     - ``c_ratio`` at all five corners, +0.0039% to +0.0047% in the CI sign-off run of 7141e13.
   * - A5
     - C1's junctions of 15, 26 or 40 fF put the best trim code at 30.1, 31.5 or 33.2 at tt, and 13.2 to 52.1 over the corners, at least 11 codes from either end. Only 108 fF more of fixed capacitance on C1 would fail trim_margin.
     - none
     - None needed.
     - ``cfc_loop:spec:trim_margin``, once the switches are drawn and the block's C1 wiring is extracted.
   * - A6
     - The random ratio error has a sigma of 0.080% (1% / sqrt(60.76 um2) per unit), 6.2 sigma inside the 0.5% window. The point-symmetric pattern cancels a linear gradient.
     - none
     - None needed.
     - ``benches/caps_design/mismatch.sh``, 0.092% over 200 seeds at 7141e13 (doc/fvc_caps.md).
   * - A7
     - Block-level wiring moves the ratio. 1 fF more to VSS on C2 moves it by -0.34% and on C1 by +0.10%, so about 21 um of unpaired TopMetal2 on C2 takes the whole window. A VSS shield beside C2's wire adds capacitance too. The circuit itself settles to V2 = V1 whatever the ratio.
     - medium
     - c_ratio is judged on the extracted fvc_caps cell with its pins at the cell's edge, as caps_ac does. The block's wiring is budgeted through C1's whole value (A5) and through coupling to other nets (A8).
     - doc/fvc_caps.md says what caps_ac measures. The converter's C1 and C2 nets are in doc/fvc.md, and ``unbuilt:cell:cfc_loop``.
   * - A8
     - The mesh shields the plates only sideways. A 2 um TopMetal2 line crossing one unit couples about 1.0 fF, and a 3.3 V edge timed like RST then moves VPK by up to 0.27% at 12 MHz. Floating fill tiles could span a C1 and a C2 plate.
     - medium
     - Keep TopMetal2 signals and fill off the arrays. The kit's nofill purpose is not drawn in the cell, because the kit's Magic reads TopMetal1 and TopMetal2 nofill (126/23, 134/23) as fill obstructions on the metal's own plane: with them drawn, fvc_caps' extracted wiring fell from 50.1 fF to 1.2 fF on C1 and cint's to none.
     - ``unbuilt:cell:cfc_loop``, which must keep the arrays clear. The fill blockage is named in doc/fvc_caps.md.
   * - A9
     - C1's pin is at the bottom and C2's at the top, so one of them runs 70 to 90 um round the array to the transfer gate, and that run is where A7 and A8 would come from.
     - low
     - Bring C2, the hold node, out on the switches' side and let C1 take the longer path, where 5 to 10 fF costs about one code.
     - fvc brings VPK straight down onto C2's pin and runs C1 round the array's free side (doc/fvc.md).
   * - A10
     - The plate-to-mesh space is 1.525 um from the MIM edge plus the PCell's 0.115 um plate inset, exactly TopMetal1's 1.64 um.
     - low
     - None needed. The clearance is computed from the least inset that the PCell draws, and signoff's drc is clean with its off-grid checks.
     - signoff's drc of fvc_caps.
   * - A11
     - MIM.e with the mesh over the dummies, Slt.c on Metal5 and TopMetal1, MIM.gR, TopVia2 enclosure, MIM.g for CINT's units, and the ptap ring with no transistor inside. All were found clean or within their rules.
     - none
     - None needed.
     - signoff's drc of fvc_caps and cint.
   * - A12
     - netgen might report the dummies as unmatched devices unless the schematic carries them.
     - low
     - None needed. signoff's lvs drops devices with both plates on one net, and matches the 13 devices of fvc_caps.
     - signoff's lvs of fvc_caps.
   * - A13
     - CINT has no dummies and no mesh, and its plates may hang on a gate alone during manufacture until VCNTL joins a diffusion.
     - low
     - Only CINT's whole value matters, and 9.006 to 11.000 pF over the corners is the plan's spread. The antenna question belongs to the block, where VCNTL meets the OTA's output.
     - ``cint_value`` at tt. signoff does not run antenna rules, so the block's antenna check is ``unbuilt:cell:cfc_loop``.
   * - A14
     - Magic's TopMetal1 to Metal5 fringe may count again what the model's perimeter term holds, about 2 fF a unit. That would move C1's whole value, and the trim code by about 2.5, not the ratio.
     - low
     - None needed. The trim margin takes it.
     - ``cfc_loop:spec:trim_margin``.

Phase generator and bias
------------------------

The phase generator's circuit, its rows and the block's bias distribution (doc/fvc_phases.md) were new to the plan. A helper with no part in them was given the specification, the plan, a note of the changed design, its schematic netlist and the sign-off bench, and worked cases to break them. It ran ngspice on the kit's HV models at the five corners, at 3.0, 3.3 and 3.6 V, with 20 mismatch seeds at sf_hot and fs_cold, and with stand-ins of its own for C1, C2, the switches and the steering pair. It ran nothing on a layout. Its cases follow, in our words, with what we did.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 26 27

   * - ID
     - Case
     - Severity
     - Fix, or reason for none
     - What covers it here
   * - P1
     - EN falling mid-ramp, in the first gap or in XFER let the transfer gate overlap RST by 0.29 to 0.96 ns, and mid-ramp it raised a spurious XFER. Through its stand-in switches VDD reached VSS through C2 and C1 with up to 310 uA. EN raised RST within one gate while XFER ended only through the delay cells' clear.
     - medium
     - EN gates the transfer pulse, and EN low raises RST only once XFER_B is high.
     - enfall_*.cir of benches/phases_design: 0 ns of overlap in all six cases on the schematic and the extracted cell at commit 4d6c900, against 0.49 to 0.72 ns on the netlist before the fix. The fvc issue's EN cases take it on to the drawn switches.
   * - P2
     - The bench stopped on a too-small time step at the IBIAS node in some runs at 3.6 V, at ff_cold and fs_cold, and for 2 of 20 mismatch seeds, always while a delay cell's X crossed its trip point. Such a run gives no figure.
     - medium
     - 1 pF of gate (XMbias_decouple) on the line, which the extracted cell needed for its ripple as well, and gear integration at reltol 1e-4 in the bench.
     - Every run of the sign-off run at commit 4d6c900 gave its figures, and so did the 40 runs of the same bench at 3.0 and 3.6 V on the extracted cell of that commit (doc/fvc_phases.md).
   * - P3
     - The bias copies that feed fvc_phases are not drawn. Scaling the share, every row held within about 15% of 0.5 uA, while at 0.7 times the watchdog read 1.506 us and at 0.02 times nothing expired, so a dead copy would take the watchdog with it. The copies add about 2 uA that the budget does not list.
     - low
     - Size the copies with the trim DAC, to within 15%, and add them to the budget.
     - Our rows ``bias_copy_phases`` and ``bias_copy_ota`` (within 10% at every corner) and their mismatch rows (within 15% in each of 40 samples at tt). The copies' currents are in doc/trim_dac.md and doc/fvc_phases.md.
   * - P4
     - EN rising while VCMP already runs gave no XFER or RST for two VD50 periods, and XFER and RST within 5% only 0.76 to 1.09 us after EN, while the IBIAS line settled from VDD.
     - low
     - fvc_phases no longer lifts the line while EN is low, so the line is ready when EN rises as long as the reference keeps sinking. Whether the trim DAC's copy keeps running while EN is low is the trim DAC's choice, against the fvc row on the current with EN low.
     - trim_dac stops its copies while EN is low, to meet the converter's row on the current with EN low, so fvc_phases's line settles again after EN rises. The fvc issue's EN cases take it on. The sign-off bench keeps its reference sinking through EN low.
   * - P5
     - The note's schematic figures came from a netlist before the snap PMOS moved.
     - low
     - The figures in doc/fvc_phases.md come from the committed netlists and name their runs.
     - doc/fvc_phases.md.
   * - P6
     - RAMP and RAMP_B cross at 1.36 to 1.86 V, near mid-swing, where the plan asks the steering gates to cross low. With its stand-in steering pair the mid-swing crossing kicked the source's drain by 0.40 V but left less VPK error after trim than a crossing 0.5 ns low.
     - low
     - None in fvc_phases, which gives matched edges. The steering driver of the trim DAC decides the crossing, with the real source.
     - trim_dac's NAND pair makes the gates cross low, and our rows ``steering_start_kick`` and ``steering_end_kick`` judge the source's drain at 12 MHz on the extracted cells. The low and mid-swing cases are in doc/trim_dac.md, and finding T4 below.
   * - P7
     - After VCMP stops and starts again, WATCHDOG falls only 0.7 to 0.8 ns before the first XFER, so a slow precharge driver could still hold C2 at VDD at the first transfer.
     - low
     - None in fvc_phases. The precharge driver in fvc must release before XFER, or XFER must wait for WATCHDOG low.
     - fvc drives the precharge from WATCHDOG through one inverter. No run of ours has yet looked at the first transfer after VCMP returns.

Checked and found sound by the helper, on the schematic netlist before the EN gating and the line's decoupling: RAMP's and RAMP_B's width errors within 0.08 ns, gaps of at least 1.15 ns, XFER 7.9 to 12.5 ns, RST 23 to 36 ns and at least 31 ns of spare at 12 MHz over 60 schematic runs at 3.0 to 3.6 V; duty 0.1 and 0.9; 16 MHz at sf_hot and 3.6 V with 10.9 ns of spare; a mismatch sigma of 0.10 ns on XFER and 7 ns on the watchdog; the watchdog silent while VCMP runs at 2 MHz and forcing 0.43 to 1.26 us after the last edge; VCMP stopping and starting; EN rising within a ns of a VCMP edge; the IBIAS_OTA port, since a current-mode share for cfc_ota needs one port more; and the bias's start-up, which has no self-biased loop.

The trim DAC
------------

trim_dac (doc/trim_dac.md) changes the plan in four places: the steering pair is the source's cascode, with its gates swinging between VCG and VDD; the step is 62.5 nA, a sixteenth of IBIAS, so IRP reaches 9.94 uA at code 63 rather than 10 uA; the block's diode is sixteen of the DAC's own units; and EN low stops the bias copies. A helper with no part in the design was given the specification, the plan's paragraphs on the ramp, the trim and the budgets, the design note and the schematic netlist, with fvc_phases's extracted netlist for RAMP's edges, and worked cases to break it. It made 51 ngspice runs on the kit's HV models: all five corners in DC, tt, ss_hot and ff_cold in transient with single runs at sf_hot and fs_cold, 3.0 and 3.6 V, and 80 mismatch samples at tt, ff_cold and ss_hot. Its stand-ins were a linear C1 with an NMOS reset, a transmission gate into a C2 of 0.3 C1, and fixed voltages on the copies' outputs. It ran nothing on a layout, and its netlist had the cascode bias at 1 uA and the copies' NMOS at 0.5 um x 5 um, as the cell stood then. Its cases follow, in our words, with what we did.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 26 27

   * - ID
     - Case
     - Severity
     - Fix, or reason for none
     - What covers it here
   * - T1
     - The array's gate, IBIAS, carries about 8 pF of unit gates and only the diode drives it. When SUM swings towards VDD and back, the units' drains pull it by 25 to 54 mV, and it recovers with a time constant near 0.6 us. After EN rises, the first ramps carry 28 to 45% too much charge, 5 to 6% still 1.7 to 2.1 us later. After VCMP stalls for 1.26 us with RAMP high, C1 reaches VDD, and the first ramps after the restart carry 21% too much, 1.2% still after 1.7 us. The note's claim that the array's gate stays put with EN low did not hold.
     - medium
     - Open. A low-impedance drive of the array's gate, or a clamp that keeps SUM near its level when the ramp side runs out of compliance. We corrected the note. Both cases err towards a high VPK, the direction in which the loop starts and recovers, and the closed-loop start bench will judge them.
     - ``miss:case:trim_en_settle`` on signoff/pending, from the EN-rising deck of benches/trim_design. The stall case has no deck of ours yet.
   * - T2
     - With mismatch the copies left the 15% band: at ff_cold, 20 samples, fvc_phases's copy reached +21.7% and cfc_ota's +19%, with sigmas of 4.4 and 5.3% and a systematic +3.7% from the drains' voltages.
     - medium
     - The copies' NMOS units grew to 1 um x 10 um at the same current density, which halves their mismatch and their output conductance.
     - Our mismatch rows ``bias_copy_phases_mismatch`` and ``bias_copy_ota_mismatch``, and the nominal rows at every corner.
   * - T3
     - The cell draws 12.2 uA at tt with the diode, against the budget's 10 plus 2 uA, and IRP with its dump is 10.44 uA at ff_cold against the 10 uA line. The copy feed had no line.
     - low
     - None in the circuit. With the cascode bias at 2 uA the cell draws 13.5 uA at tt (doc/trim_dac.md), which the supply row of the whole block judges.
     - ``cfc_loop:spec:supply_current``.
   * - T4
     - At sf_hot, 3.6 V and 12 MHz the steering gates cross at 2.45 to 2.6 V, above SUM's level less a threshold, so both sides are off for a moment and SUM moves by 34 mV against 21 mV at tt. The charge per ramp did not change (-0.27%). The NAND pair's outputs are 0.1 ns apart, so the inverters' thresholds set the crossing.
     - low
     - None. SUM carries 632 fF of wiring besides the units' drains on the extracted cell, so a moment with both sides off moves it by millivolts. Gates crossing at mid-swing move it by 10.7 and 12.2 mV there against 8.6 and 11.1 mV with the drawn driver (doc/trim_dac.md).
     - Our rows ``steering_start_kick`` and ``steering_end_kick`` at all five corners at 3.3 V. No run of ours at 3.6 V.
   * - T5
     - Changing TRIM in mid-ramp moves that ramp's charge by about one step beyond the time-weighted expectation, +6.3 fC from code 31 to 32 and -6.7 fC back.
     - low
     - None. TRIM is static in the converter. The transfer bench's code search sets a code between runs, never within a ramp.
     - The transfer issue's bench.

Checked and found sound by the helper: every step within 0.001 LSB of one LSB at all five corners and within 0.22 LSB over its 80 mismatch samples; IRP at codes 0 and 63 covering C1 from 0.79 to 1.18 pF, with the best codes at 52.1 and 13.7 for 1.1 and 0.9 pF; IRP within 0.003% over an output of 0 to 1.5 V at every corner and supply, and over VDD from 3.0 to 3.6 V; about 1 V across the units at every corner and supply; the ramp's charge at 6, 9.5 and 12 MHz within 0.07% after a trim at 9.5 MHz at tt, ss_hot and ff_cold; the gates' on-time within 0.11 ns of RAMP's width; VCG's ripple of 28 to 38 mV a falling edge; and at most 1.1 nA beyond the reference with EN low.

The converter cell
------------------

The review of the converter assembly found C1 to C4 before fvc was drawn. fvc (doc/fvc.md) covers them as follows. The drawn cell then had two reviews of its own, V1 to V6 and B1 to B6 below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - ID
     - Case
     - What covers it here
   * - C1
     - An operating point without a VD50 edge reads as an expired watchdog and precharges C2, and the divider may settle with RAMP high.
     - benches/fvc_watchdog.sp and benches/fvc_transfer.sp preset C1, C2, the divider's latches and the running watchdog timer with .ic. fvc_transfer reads the fourth VD50 period and gives no figure unless the third and fourth agree within 0.05%, and its stand-in tests hold that check just past the limit (doc/fvc_transfer.md). On the drawn cell the check refuses every corner, because IRP drifts for microseconds whatever the presets, so ``cfc_loop:spec:vpk_accuracy`` stays open. The twelve-period run at tt started with C2 10% off is ``miss:case:transfer_preset_c2``.
   * - C2
     - Bias lines driven from fixed voltages lose IBIAS's 5% and follow the PMOS threshold.
     - fvc's IBIAS port feeds trim_dac's diode, and fvc_watchdog and fvc_transfer draw 1 uA times ibias_scale out of the pin. No bias line of either bench is driven from a voltage. The check against loop_lock's code waits on ``cfc_loop:spec:trim_reach``.
   * - C3
     - The fvc benches take 8 to 13 CPU minutes, not 3.
     - The watchdog runs stop once VPK passes 1.5 V, and fvc_transfer takes its code from two search runs and a confirming pair. doc/runs.md gives both benches' CPU at tt and ff_cold against the plan's lines of 6 and 16 CPU minutes.
   * - C4
     - EN low with XFER left high closes a path from VDD to VSS through three switches.
     - fvc_phases holds XFER low with EN low, and our rows ``watchdog_en_vpk`` and ``watchdog_en_current`` hold VPK within 50 mV of VDD and IDD less IBIAS under 0.1 uA, with EN falling mid-XFER and mid-RST, met at all five corners in the sign-off run at 6854a18.

The drawn converter
^^^^^^^^^^^^^^^^^^^

fvc departs from the plan in four places. It adds no EN gate of its own, holds its delay cells expired rather than discharged while EN is low, drives the precharge from WATCHDOG through one inverter, and has the port IBIAS_OTA. A helper with no part in the cell was given the specification, the plan, doc/fvc.md, the cell's extracted netlist of ac689d5's layout and its schematic netlist, and worked cases to break the switches, EN, the watchdog and the bias. It made 50 ngspice runs on the kit's HV models at code 32, at the five corners and at 3.0 and 3.6 V for the watchdog, mostly on the extracted netlist. One run at ff_cold found no operating point and gives no figure, and a rerun with a nodeset stands in its place. It ran no mismatch and nothing at the loop level. Its decks stayed in a folder of its own and are not committed, and figures below that no deck of ours names are its own. Our decks in benches/fvc_design repeat V3 and V4. Its cases follow, in our words, with what we did.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - What covers it here
   * - V1
     - XFER's fall pulls VPK down by 23.2 mV at tt and 12 MHz, 19.2 to 25.4 mV over the corners, against 1.5 mV on the schematic. With the couplings of VPK and C1 to XFER, XFER_B and RST taken out of the extracted netlist the drop is 2.1 mV, so most of it is the 2.31 fF from VPK to XFER. With V2 it adds about 33 mV to VPK's fixed part, which is 1.45% of VPK at 6 MHz after a trim at 9.5 MHz.
     - high
     - VPK kept away from XFER's stub beside trim_bits, with a VSS line between them, to under 0.2 fF.
     - ``cfc_loop:spec:vpk_accuracy``. The coupling itself is in doc/fvc.md from benches/fvc_design's nets.log.
   * - V2
     - C1 starts each ramp 9.3 to 10.9 mV below VSS at 3.3 V, and 11.8 mV at ff_cold and 3.6 V. About 7.6 mV of it comes through the 2.72 fF from RST to C1, and the reset switch's own charge is not cancelled. Without the couplings it is -2.4 mV, on the schematic -3.65 mV.
     - medium
     - Shield C1 from RST, and cancel the switch's charge with a half-size dummy on the opposite phase.
     - ``cfc_loop:spec:vpk_accuracy``.
   * - V3
     - VCMP stalls high with VD50 high. C1 and SUM rise to VDD, the units' drains pull IBIAS down by about 50 mV, and when VCMP returns the first ramps carry too much charge. The helper read +54% on the first ramp at tt and +43 to +64% over the corners, still +4.4% 2.3 us later. With VD50 low the stall is clean.
     - medium
     - Keep SUM from following C1 up, and cut IBIAS's wiring beside SUM, COPY and BIAS_TOP (447, 361 and 374 fF).
     - The stall decks of benches/fvc_design read C1's slope on ramp 4 after the return 27.2% above the ramp before the stall at tt and 22.1% at ss_hot (doc/fvc.md). It stands as ``miss:case:stall_ramp_slope``.
   * - V4
     - EN rises after a long EN low. The IBIAS pin dips by 198 mV at tt and IBIAS_OTA sinks 10.4 uA 50 ns later, 2.3 uA at 1 us and 1.17 uA at 3 us. With VCMP running at 9.5 MHz the first two ramps merge without a reset, C1 reaches 3.26 V and the first XFER is 48.8 ns wide. Without IBIAS's wiring couplings the dip is 47 mV. No binding row fails, since VCMP is silent for about 9 us in the start bench.
     - medium
     - As V3, and keep SUM and COPY from floating to VDD while EN is low.
     - The EN-rising decks of benches/fvc_design read IBIAS_OTA 130% high 1 us after EN at tt and 132% at ss_hot (doc/fvc.md). It stands as ``miss:case:en_rise_ota_bias``, beside ``miss:case:trim_en_settle``.
   * - V5
     - A 1 ns dip of VCMP during XFER raises VD50 early. XFER ends early, overlaps the ramp for 2.8 ns and no RST follows, so the next ramp starts from C1 near VPK and VPK jumps by 529 mV. A glitch mid-ramp moves VPK by -208 mV and one mid-RST by -162 mV, and both recover at the loop's normal rate.
     - medium
     - None for now. The specification's VCMP has 1 ns edges and a duty of 20 to 80%, which excludes the dip. A later fix would let no ramp start before a reset has run.
     - No case of ours. The helper's runs were at tt only.
   * - V6
     - IBIAS_OTA moves by 11.8 mV peak to peak at tt and 12 MHz, with current spikes of about 1 uA, through 51 fF to VCG and 50 fF to BIAS_N. Its mean is 1.028 to 1.031 times IBIAS at every corner.
     - low
     - Shield IBIAS_OTA from VCG and BIAS_N when the block is drawn.
     - ``cfc_loop:spec:supply_current`` and the loop rows, once cfc_ota runs from the copy in the block.

Checked and found sound by the helper: at tt and 12 MHz, with EN falling mid-ramp, in a gap, before XFER and on a VD50 edge, XFER stayed under 0.15 V and VPK reached 3.300 V with C1 at 0 mV one microsecond later; XFER and RST were never both above 0.6 V, nor the precharge and XFER, in any run; the precharge released 2.0 to 2.9 ns before the first XFER after a watchdog, at five corners and 3.0, 3.3 and 3.6 V, a thin margin; the force time ranged from 0.816 us (fs_cold, 3.0 V) to 1.248 us (sf_hot, 3.6 V); XFER's 24.5 fF into WATCHDOG lifted it to at most 0.15 V; C1 was within 0.33 mV of VSS as RST fell, also after a watchdog from 3.6 V; C1's peak moved by at most 0.2 mV between duties of 20% and 80% at 6 and 12 MHz; a 1.4 V runt of 3 ns and a full pulse of 0.4 ns were ignored and the divider never went metastable.

The plan's review of the whole block
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The plan's design review, in its section on the whole block and the loop benches, ran the same extracted fvc of ac689d5 with a VCO model and found B1 to B6. We have not repeated its runs. What stands for each here:

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - ID
     - Case
     - What covers it here
   * - B1
     - VPK follows a/F - b with b near 81 mV. Trimmed at 9.5 MHz it reads +3.5% at 6 MHz and -2.5% at 12 MHz. The transient's best code is 49 at tt, and code 63 leaves ss_hot and sf_hot short.
     - ``cfc_loop:spec:vpk_accuracy``, ``cfc_loop:spec:trim_reach``, ``cfc_loop:spec:trim_margin`` and our ``cfc_loop:spec:transfer_code_margin``. V1 and V2 above are two of b's parts. benches/fvc_transfer.sp gives no figure yet, because IRP drifts for microseconds and no corner settles within four VD50 periods. Its runs of 24 periods and the decks of benches/transfer_design put b at 57 to 78 mV, most of it at the steering crossings and in the transfer (doc/fvc_transfer.md).
   * - B2
     - The merged fvc and the block cost 19 to 100 CPU s per simulated microsecond, so the plan's loop benches would take about 150 CPU minutes.
     - doc/runs.md gives fvc_watchdog's CPU at tt and ff_cold beside its budget line. The loop benches are not built.
   * - B3, B4, B5
     - loop_step's stop rule and final value, and loop_track's short form, as first planned, would misread the loop.
     - ``cfc_loop:spec:loop_overshoot``, ``unbuilt:stretch:loop_ugf`` and ``unbuilt:stretch:tracking``.
   * - B6
     - The whole block does not fit in fvc's 264 x 229 um.
     - ``unbuilt:cell:cfc_loop``.

Not covered yet
---------------

- The overshoot, start, trim and supply findings (R1, R2's start, R6, R7's trim codes, R9 to R11) have no bench in this project yet. Each stands as the pending row named above.
- No run of ours has repeated the reviewers' loop models. The Gm range in R1 is theirs.
