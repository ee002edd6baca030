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
     - ``cfc_loop:spec:start_lock`` and ``cfc_loop:spec:watchdog``.
   * - R3
     - One input finger 20% wider among more than 20 a side moves the merged width by under signoff's 1% LVS tolerance, so the planted fault would pass.
     - medium
     - At most 10 fingers a side.
     - ``test_pair_refuses_more_than_ten_fingers_per_side`` and ``test_widened_finger_moves_the_merged_width_by_two_percent`` in tests/test_diff_pair.py, ``test_input_pair_keeps_a_widened_finger_visible_to_lvs`` in tests/test_cfc_ota_layout.py, and the fault ``input_finger_wide``, which fails ``lvs:cfc_ota``.
   * - R4
     - Reading each top plate with the other at AC ground measures (C1 + C12)/(C2 + C12), and 2.2 fF of C1-C2 coupling takes the whole 0.5% window.
     - medium
     - Drive both plates from one AC source, print c12_ff apart, keep the buses 10 um apart or shielded.
     - ``cfc_loop:spec:c_ratio`` and ``unbuilt:cell:fvc_caps``.
   * - R5
     - Top-plate wiring that is not shared out per unit, 2 fF of it, moves the ratio by 0.5%.
     - medium
     - Every piece of top-plate wiring lives in the unit cell. Wiring outside stays under 1.5 fF on C2 and 5 fF on C1.
     - ``unbuilt:primitive:cap_array`` and ``cfc_loop:spec:c_ratio``.
   * - R6
     - The closed-loop benches alone need about 65 CPU minutes, which 2 cores cannot fit in the hour.
     - medium
     - A CI time table, .ic presets, two VD50 periods per trim step, closed-loop rows at the bounding corners, short bench forms.
     - doc/runs.md holds the CPU time of each bench built so far and of the whole CI run on 2 cores. The closed-loop benches are not built yet.
   * - R7
     - An effective C1 of 1.026 pF at tt plus 30 to 45 fF of wiring leaves the best trim code 2 to 4 steps from the end at ss_hot.
     - low
     - Size the unit so that the whole C1 net is 1.00 pF at tt.
     - ``cfc_loop:spec:trim_margin`` and ``unbuilt:cell:fvc_caps``.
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
     - ``unbuilt:cell:trim_dac`` and ``cfc_loop:spec:vpk_accuracy``.
   * - R11
     - HV logic at 12 MHz draws 14 uA, not 3, the spare time at 12 MHz is 34 ns and a 0.3 ns skew costs 0.1% after trim.
     - low
     - The plan's budget tables were corrected.
     - ``cfc_loop:spec:supply_current`` and ``unbuilt:cell:fvc``. cfc_ota draws 4.71 uA at tt in op_tt.cir against the 6 uA that the budget gives the OTA, its cascode bias and the constant-gm generator.
   * - R12
     - "1 uA sunk" reads both ways. A chip designer who connects the reference with the other polarity drives the pin to a rail, and the block gets no bias.
     - medium
     - State that the chip's reference sinks 1 uA out of the pin to VSS and that a PMOS diode to VDD inside receives it.
     - cfc_ota was built that way (XMibias_diode), its port table in doc/cfc_ota.md says so, and ota_dc and ota_ac draw IBIAS out of the pin with a current source to VSS. ``test_offset_bench_sinks_ibias_out_of_the_pin`` holds the bench to that direction. The design deck ibias_in.cir shows the failing case at tt: with the source reversed IBIAS rises to 3.83 V and the OTA stops following.

Not covered yet
---------------

- The overshoot, start, watchdog, ratio, trim and supply findings (R1, R2, R4 to R7, R9 to R11) have no bench in this project yet. Each stands as the pending row named above.
- No run of ours has repeated the reviewers' loop models. The Gm range in R1 is theirs.
