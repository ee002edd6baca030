# cfc_ota

The OTA of cfc_loop compares VPK (INP) with VFC (INN) and integrates the difference onto CINT through OUT. It is a folded cascode with a PMOS input pair in weak inversion, NMOS folding sinks, NMOS cascodes and a cascoded PMOS mirror load. OUT rises when INP rises above INN.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 3.3 V |
| INP | input | VPK, the non-inverting input |
| INN | input | VFC |
| OUT | output | VCNTL, into CINT |
| EN | input | high runs the OTA, low powers it down and holds OUT at VSS |
| IBIAS | input | the chip's reference sinks 1 uA out of this pin to VSS. XMibias_diode, a PMOS diode to VDD inside, receives it |

## Design

- The tail (XMtail, 1.0 uA) and the folding sinks (0.98 uA each) are mirrored from a constant-gm generator. XMgen_diode and XMgen_ratio (1:4) run in weak inversion with 93 kohm of rppd (XRgen_1 to XRgen_5) in the source of XMgen_ratio, so each branch carries n UT ln 4 / R, about 0.5 uA, and gm follows 1/R.
- Each input device gets 0.5 uA, and each side of the load carries the sink current less that, 0.48 uA.
- IBIAS is the drain and gate of XMibias_diode, a long PMOS (L = 20 um, two 10 um gates in series), so the IBIAS net sits 1.25 V below VDD and is itself the gate bias of the load cascodes. XMibias_ncasc mirrors 0.5 uA into XMbias_ncasc, a long NMOS diode whose 1.22 V sets the NMOS cascode gates (CASC_N). This leaves the sinks 0.49 V of drain voltage.
- Start-up. XMstart_pullup mirrors 0.25 uA from IBIAS onto START. While the generator carries no current, START rises and XMstart_kick pulls BIAS_P down. Once running, XMstart_sense (0.5 uA capacity) holds START at 33 mV and the kick device leaks 5 fA. Start-up therefore needs the IBIAS reference to be present.
- Power-down. EN_B comes from an HV inverter inside the cell. EN low pulls BIAS_P and IBIAS to VDD and BIAS_N, CASC_N and START to VSS, and XMoff_out holds OUT at VSS. While EN is low a reference that still sinks current draws it through XMoff_ibias.

| Branch | uA at tt, from op_tt.cir |
|---|---|
| tail and load (XMtail, XMload_a, XMload_b) | 1.97 |
| constant-gm generator | 0.99 |
| IBIAS diode, CASC_N branch and start-up pull-up | 1.75 |
| total IDD | 4.71 |

Each input device is 20 um x 0.7 um, or 14 um2 in 10 fingers. Its cgg at the tt operating point is 21.8 fF (op_tt.cir), and the extraction adds 7.8 fF of wiring on INP (see Layout), so the OTA puts about 30 fF on the C2 net.

## Device table

Finger width is W total / ng. Matched devices in a group share finger width and L, and ratios are set by finger count. An L written as 2 x 8u is a stack, so that no gate is longer than the kit's 10 um. Each finger is then two devices in series on one active area with one gate. The schematic draws finger c of XMsink_a as XMsink_a_c_1 at the source end and XMsink_a_c_2 at the drain end, joined at net SINK_A_c, and names the other stacks the same way. Each rppd segment is w = 0.5 um, b = 0, with its body on VSS. PMOS bulks are on VDD and NMOS bulks on VSS.

| Instance | Type | W total | L | ng | D | G | S | B | Group |
|---|---|---|---|---|---|---|---|---|---|
| XMen_inv_p | sg13_hv_pmos | 1u | 0.5u | 1 | EN_B | EN | VDD | VDD | switches |
| XMen_inv_n | sg13_hv_nmos | 0.5u | 0.5u | 1 | EN_B | EN | VSS | VSS | switches |
| XMoff_bias_p | sg13_hv_pmos | 0.5u | 0.5u | 1 | BIAS_P | EN | VDD | VDD | switches |
| XMoff_ibias | sg13_hv_pmos | 0.5u | 0.5u | 1 | IBIAS | EN | VDD | VDD | switches |
| XMoff_bias_n | sg13_hv_nmos | 0.5u | 0.5u | 1 | BIAS_N | EN_B | VSS | VSS | switches |
| XMoff_casc_n | sg13_hv_nmos | 0.5u | 0.5u | 1 | CASC_N | EN_B | VSS | VSS | switches |
| XMoff_start | sg13_hv_nmos | 0.5u | 0.5u | 1 | START | EN_B | VSS | VSS | switches |
| XMoff_out | sg13_hv_nmos | 0.5u | 0.5u | 1 | OUT | EN_B | VSS | VSS | switches |
| XMgen_diode | sg13_hv_pmos | 16u | 2u | 4 | BIAS_P | BIAS_P | VDD | VDD | bias_p |
| XMgen_ratio | sg13_hv_pmos | 64u | 2u | 16 | BIAS_N | BIAS_P | GEN_SOURCE | VDD | bias_p |
| XRgen_1 | rppd | 0.5u | 36u | 1 | VDD (plus) | | GEN_R1 (minus) | VSS | bias_resistor |
| XRgen_2 | rppd | 0.5u | 36u | 1 | GEN_R1 (plus) | | GEN_R2 (minus) | VSS | bias_resistor |
| XRgen_3 | rppd | 0.5u | 36u | 1 | GEN_R2 (plus) | | GEN_R3 (minus) | VSS | bias_resistor |
| XRgen_4 | rppd | 0.5u | 36u | 1 | GEN_R3 (plus) | | GEN_R4 (minus) | VSS | bias_resistor |
| XRgen_5 | rppd | 0.5u | 36u | 1 | GEN_R4 (plus) | | GEN_SOURCE (minus) | VSS | bias_resistor |
| XMgen_sink_diode | sg13_hv_nmos | 2u | 2 x 8u | 2 | BIAS_N | BIAS_N | VSS | VSS | sink |
| XMgen_sink | sg13_hv_nmos | 2u | 2 x 8u | 2 | BIAS_P | BIAS_N | VSS | VSS | sink |
| XMstart_pullup | sg13_hv_pmos | 1u | 2 x 10u | 1 | START | IBIAS | VDD | VDD | ibias_mirror |
| XMstart_sense | sg13_hv_nmos | 4u | 2 x 8u | 4 | START | BIAS_N | VSS | VSS | sink |
| XMstart_kick | sg13_hv_nmos | 0.5u | 4u | 1 | BIAS_P | START | VSS | VSS | startup |
| XMibias_diode | sg13_hv_pmos | 4u | 2 x 10u | 4 | IBIAS | IBIAS | VDD | VDD | ibias_mirror |
| XMibias_ncasc | sg13_hv_pmos | 2u | 2 x 10u | 2 | CASC_N | IBIAS | VDD | VDD | ibias_mirror |
| XMbias_ncasc | sg13_hv_nmos | 0.5u | 2 x 8u | 1 | CASC_N | CASC_N | VSS | VSS | bias_cascode |
| XMtail | sg13_hv_pmos | 32u | 2u | 8 | TAIL | BIAS_P | VDD | VDD | bias_p |
| XMinput_a | sg13_hv_pmos | 20u | 0.7u | 10 | FOLD_A | INP | TAIL | VDD | input_pair |
| XMinput_b | sg13_hv_pmos | 20u | 0.7u | 10 | FOLD_B | INN | TAIL | VDD | input_pair |
| XMsink_a | sg13_hv_nmos | 4u | 2 x 8u | 4 | FOLD_A | BIAS_N | VSS | VSS | sink |
| XMsink_b | sg13_hv_nmos | 4u | 2 x 8u | 4 | FOLD_B | BIAS_N | VSS | VSS | sink |
| XMload_a | sg13_hv_pmos | 8u | 4u | 4 | LOAD_A | LOAD_GATE | VDD | VDD | load_mirror |
| XMload_b | sg13_hv_pmos | 8u | 4u | 4 | LOAD_B | LOAD_GATE | VDD | VDD | load_mirror |
| XMload_casc_a | sg13_hv_pmos | 4u | 1u | 2 | LOAD_GATE | IBIAS | LOAD_A | VDD | load_cascode |
| XMload_casc_b | sg13_hv_pmos | 4u | 1u | 2 | OUT | IBIAS | LOAD_B | VDD | load_cascode |
| XMcasc_n_a | sg13_hv_nmos | 4u | 1u | 2 | LOAD_GATE | CASC_N | FOLD_A | VSS | cascode_n |
| XMcasc_n_b | sg13_hv_nmos | 4u | 1u | 2 | OUT | CASC_N | FOLD_B | VSS | cascode_n |

| Group | Finger | Ratios |
|---|---|---|
| input_pair | 2 um x 0.7 um | 10 : 10 |
| sink | 1 um x 2 x 8 um | sinks 4 : 4, generator 2 : 2, XMstart_sense 4 |
| cascode_n | 2 um x 1 um | 2 : 2 |
| load_mirror | 2 um x 4 um | 4 : 4 |
| load_cascode | 2 um x 1 um | 2 : 2 |
| bias_p | 4 um x 2 um | XMgen_diode 4, XMgen_ratio 16, XMtail 8 |
| ibias_mirror | 1 um x 2 x 10 um | XMibias_diode 4, XMibias_ncasc 2, XMstart_pullup 1 |
| bias_resistor | 0.5 um x 36 um | five equal segments in series |

## Netlist

xschem/cfc_ota.sch is drawn with a label on every terminal. The symbol xschem/cfc_ota.sym and the schematic both carry the ports in the order VDD VSS INP INN OUT EN IBIAS. `make netlists` writes build/netlist/cfc_ota.spice as `.subckt cfc_ota VDD VSS INP INN OUT EN IBIAS` with xschem's `-n -s -q -x` and xschem/xschemrc.

- Without `set top_is_subckt 1` the .subckt line comes out commented.
- xschem wants a .xschem folder under HOME, so the Makefile gives it a HOME of its own under build/. CI runs with an empty HOME.
- xschem/xschemrc sets PDK to ihp-sg13g2 before it sources the kit's rc, which reads PDK from the environment. The environment here names another kit.

## Sign-off benches

`signoff run signoff/cfc_loop.toml` runs two benches on the extracted cell at the five corners of the specification, with IBIAS drawn out of the pin by a current source of 1 uA times ibias_scale.

| Bench | Set-up | Prints |
|---|---|---|
| benches/ota_dc.sp | unity-gain follower, INP at 0.842 V, CINT on OUT | offset_mv = v(OUT) - v(INP), and idd_ua |
| benches/ota_ac.sp | OUT held at vout by a servo on INN through a 1e18 H choke, gain read at 1 mHz. A second instance with OUT held by a source at vout, INP = INN = vcm | gain_db, gm_us (current pushed out of OUT per volt at INP, negative for an inverting cell), out_v |

- ota_dc has no seed of its own. signoff draws the 40 mismatch samples with its fixed seeds and the kit's mismatch libraries.
- Both decks start the operating point from guesses taken at tt. Without them it took over 1000 Newton iterations of gmin stepping. With the guesses and ngspice's default tolerance it stopped 0.05 mV short in offset and 0.2% in Gm, so both decks set reltol to 1e-5.
- Our own row ota_gm holds Gm at 12 to 14 uS at tt, the plan's range for the loop (R1).
- tests/test_benches.py runs both decks on stand-ins of known offset (+2 and -2 mV), gain (80 and 140 dB) and Gm (10 uS, and -10 uS with the inputs swapped). They read back within 0.001 mV, 0.05 dB and 0.1%. A stand-in under another name, or a gain run without vcm and vout, gives no figure.

Results of two sign-off runs. Before is commit aab354a, with single gates of 16 um and 20 um, which gives the same figures as commit 39be88f. After is commit e0e7fb6, with those devices as stacks of two and the cell folded (see Layout). Gain is the least of the nine vcm and vout points, at vcm 0.64 V and vout 0.9 V in every case. Gm is at vcm 0.842 V and vout 1.65 V, and the offset is over signoff's 40 fixed-seed samples. Start-up is the time from EN rising until OUT reaches 0.832 V in tran_en on the extracted netlist (see Design decks).

| Corner | Least gain dB | Gm uS | Offset sigma mV | Start-up us |
|---|---|---|---|---|
| | before / after | before / after | before / after | before / after |
| tt | 86.3 / 86.1 | 12.36 / 12.40 | 1.41 / 1.58 | 8.9 / 8.1 |
| ss_hot | 84.4 / 84.4 | 10.83 / 10.86 | 1.43 / 1.60 | 9.2 / 8.1 |
| ff_cold | 86.7 / 86.4 | 14.06 / 14.12 | 1.40 / 1.54 | 8.2 / 8.2 |
| sf_hot | 83.9 / 83.8 | 12.14 / 12.17 | 1.43 / 1.59 | 8.7 / 7.6 |
| fs_cold | 87.1 / 86.8 | 12.43 / 12.48 | 1.40 / 1.55 | 8.7 / 8.8 |

ota_gain (at least 60 dB) and ota_offset (sigma at most 3 mV) are met at all five corners in both runs, and ota_gm at tt.

Two kinds of figure move by more than 5%.

- Offset sigma rises by 10 to 12%. The 40 samples are drawn afresh whenever the extracted netlist lists its devices in another order, and the stacked cell has 73 devices against 34. The same stacks in the old floorplan (commit c375e72) gave 1.33 to 1.34 mV. Run with 300 samples (`signoff sim signoff/cfc_loop.toml ota_dc --corner tt --samples 300`, extracted) the sigma is 1.98 mV before and 1.91 mV after, within the 4% spread of a 300-sample figure. Two units of 1 um x 8 um in series match as one device of 1 um x 16 um does, so we expected no change. We design to the 300-sample figure, not to the 40-sample one.
- Start-up is 9 to 13% faster at tt, ss_hot and sf_hot. The folded floorplan puts less wiring on the bias nets (Layout gives the figures). On the schematic, where wiring plays no part, the stacks move the same time by -0.2% to +4.0%.

## Sizing the input pair

The pair's gate capacitance loads C2 (R1), so we made it the least that the offset row allows. The study started from the deck of the first sample that `signoff sim signoff/cfc_loop.toml ota_dc --corner tt --schematic --samples 300` wrote for the first form of ota_dc (no starting guesses, default tolerance) at commit 1afded4. A shell loop changed only the input devices' W in the deck's netlist, kept L at 0.7 um and ran ngspice with seeds 1 to 300 for each W. That loop is not in the repository. Gm and cgg come from op_tt.cir on the same netlists.

| W per side | W x L um2 | Offset sigma mV | gm of one input device uS | cgg fF |
|---|---|---|---|---|
| 30 um | 21.0 | 1.69 | 12.99 | 30.2 |
| 20 um | 14.0 | 1.96 | 12.42 | 21.8 |
| 15 um | 10.5 | 2.20 | 11.94 | 17.5 |
| 12 um | 8.4 | 2.42 | 11.52 | 14.7 |

- A 40-sample sigma spreads by about 11% of the true one (1/sqrt(78)). For the signed-off figure to stay under 3 mV at two such spreads, the true sigma must stay under 2.45 mV.
- 15 um would still meet that, at 2.20 mV, but its Gm falls to 11.9 uS, below the 12 to 14 uS that the loop needs, since a smaller pair runs nearer moderate inversion.
- We took 20 um, ten fingers of 2 um. Against the 30 um pair it takes 8.4 fF off the C2 net and costs 0.27 mV of sigma.
- Sigma squared fits 0.89 mV2 + 41.5 mV2 um2 / (W L) over the four points, by least squares, within 0.002 mV at each. The second term is 2 x (4.56 mV um)2, near the kit's 4.5 mV um for each device.

## Cross-checks

We worked these from the op_tt.cir listing at commit 39be88f, before the stacks. The stacks move Gm by +0.3% and the 300-sample offset sigma by -3.4%, so the comparisons stand.

**Gm against ID/(n UT) (R8).** XMinput_a at tt from op_tt.cir: ID = 0.501 uA, source (TAIL) at 1.943 V with the body at VDD, so VSB = 1.357 V.

| Step | Value |
|---|---|
| Cox = 3.9 e0 / TOXO, TOXO = 6.945 nm from the kit's hv PMOS model | 4.97 fF/um2 |
| gamma = sqrt(2 q e_si NSUBO) / Cox, NSUBO = 4.23e23 m-3 | 0.753 V^0.5 |
| phiF = UT ln(NSUBO / ni), ni = 1e10 cm-3, UT = 25.86 mV | 0.454 V |
| n = 1 + gamma / (2 sqrt(2 phiF + VSB)) | 1.250 |
| ID / (n UT), the weak-inversion limit | 15.5 uS |
| inversion coefficient ID / (2 n UO Cox (W/L) UT2), UO = 0.0184 m2/Vs, W/L = 20/0.7 | 0.114 |
| gm = ID / (n UT) x 2 / (1 + sqrt(1 + 4 IC)) | 14.0 uS |
| simulated gm of XMinput_a, and Gm at OUT from gain_tt.cir | 12.42 and 12.36 uS |

The hand figure is 13% high. The hand n leaves out the pocket implant (NPCK is 1.9 times NSUBO), which raises the body factor of a 0.7 um device. With n from the listing's own gmb/gm (1.33) the same steps give 13.3 uS, 7% high. Gm at OUT is 0.5% under the device's gm, the share of the signal current lost in the folding node.

**Gain against Gm Rout.** From the op_tt.cir listing at vcm 0.842 V and vout 1.65 V, with gm, gmb and gds of each device on the OUT side.

| Step | Value |
|---|---|
| folding node: 1 / (gds of XMsink_b + gds of XMinput_b) = 1 / (18.88 + 50.31 nS) | 14.45 Mohm |
| looking down: ro + (1 + (gm + gmb) ro) x 14.45 Mohm, XMcasc_n_b with gm + gmb = 14.24 uS and ro = 11.10 Mohm | 2310 Mohm |
| looking up: ro + (1 + (gm + gmb) ro) x ro of XMload_b (224.4 Mohm), XMload_casc_b with gm + gmb = 10.91 uS and ro = 102.1 Mohm | 250 Gohm |
| Rout, both in parallel | 2289 Mohm |
| Gm Rout with Gm = 12.36 uS, in dB | 89.03 |
| simulated gain at the same point, gain_tt.cir | 89.03 |

The NMOS side sets the output resistance. The PMOS side is about a hundred times higher, from the load mirror's 224 Mohm and the PMOS cascode's intrinsic gain of 1100 against the NMOS cascode's 160.

**Offset sigma against Pelgrom.** The kit's mismatch library gives each device a threshold sigma of A / sqrt(W L) with A = 4.5 mV um (hv PMOS) and 7 mV um (hv NMOS), a current-factor sigma of 0.004 and 0.005 over sqrt(W L), and 3 nm of L. A pair's difference has sqrt(2) times each. Referred to the input by the devices' gm ratios from op_tt.cir:

| Source | Input-referred sigma mV |
|---|---|
| input pair, threshold, 14 um2 | 1.70 |
| sinks, threshold, 64 um2, times gm 5.98 / 12.42 | 0.60 |
| load mirror, threshold, 32 um2, times gm 5.87 / 12.42 | 0.53 |
| input pair, 3 nm of L on 0.7 um, times ID/gm = 40 mV | 0.24 |
| current factors of pair, sinks and load | 0.06, 0.07, 0.04 |
| root sum of squares | 1.90 |

The 300-sample runs give 1.96 mV on the schematic and 1.98 mV extracted, 3% and 4% above the estimate. The cascodes and the tail add little, since their mismatch moves both sides together or is divided by the cascode gain.

## Design decks

The tables below come from `benches/ota_design/make_decks.sh RUNDIR` after netlisting. Before is its run at commit 39be88f, or at aab354a where the start-up corners are shown, with single long gates. After is its run at commit 175b536, with the stacks. The script writes each deck into RUNDIR and runs at most six at once with ngspice 45, each on one thread, with PDK=ihp-sg13g2 and the kit's .spiceinit. The corners are `.lib cornerMOShv.lib mos_tt|mos_ss|mos_ff|mos_sf|mos_fs` and `.lib cornerRES.lib res_typ|res_wcs|res_bcs`. The gain decks hold OUT at vout as ota_ac does, and read gain from v(OUT)/v(INP) at 1 mHz with CINT = 10 pF on OUT. Gm comes from a second instance whose OUT is held by a voltage source at vout, with INN = INP = vcm.

Operating point before, op_tt.cir (tt, 27 C, IBIAS 1 uA, vcm 0.842 V, vout 1.65 V). The margin is vds minus vdsat from the model.

| Device | ID uA | vds V | vdsat V | margin V | gm uS |
|---|---|---|---|---|---|
| XMinput_a, XMinput_b | 0.501 | 1.45 | 0.106 | 1.34 | 12.42 |
| XMtail | 1.002 | 1.36 | 0.114 | 1.24 | 18.2 |
| XMsink_a, XMsink_b | 0.983 | 0.49 | 0.273 | 0.22 | 5.98 |
| XMcasc_n_a / XMcasc_n_b | 0.482 | 2.05 / 1.16 | 0.111 | 1.94 / 1.05 | 11.6 / 11.5 |
| XMload_a, XMload_b | 0.482 | 0.39 | 0.139 | 0.25 | 5.87 |
| XMload_casc_a / XMload_casc_b | 0.482 | 0.37 / 1.26 | 0.124 | 0.24 / 1.14 | 7.67 |
| XMgen_diode / XMgen_ratio | 0.499 / 0.494 | 0.66 / 2.36 | 0.114 / 0.105 | 0.55 / 2.26 | 9.05 / 11.3 |
| XMgen_sink_diode / XMgen_sink | 0.494 / 0.498 | 0.89 / 2.64 | 0.273 | 0.62 / 2.37 | 3.0 |
| XMibias_diode / XMibias_ncasc | 1.000 / 0.500 | 1.25 / 2.08 | 0.390 | 0.86 / 1.69 | 3.3 / 1.65 |
| XMbias_ncasc | 0.500 | 1.22 | 0.474 | 0.74 | 1.68 |
| XMstart_pullup | 0.250 | 3.27 | 0.390 | 2.88 | 0.83 |

Every bias and signal device is saturated. XMstart_sense is in triode on purpose, since it holds START low. The switches are off and each leaks under 1 pA.

After, the stacked devices at the same point. Each chain carries the device's current divided by its finger count.

| Device | ID per chain uA | vds across the stack V | source-end unit vds V | drain-end unit vdsat V | drain-end unit margin V |
|---|---|---|---|---|---|
| XMsink_a, XMsink_b | 0.246 | 0.48 | 0.073 | 0.214 | 0.19 |
| XMgen_sink_diode / XMgen_sink | 0.247 / 0.250 | 0.89 / 2.64 | 0.073 / 0.074 | 0.213 | 0.60 / 2.35 |
| XMibias_diode / XMibias_ncasc | 0.250 | 1.25 / 2.10 | 0.118 | 0.294 | 0.84 / 1.69 |
| XMbias_ncasc | 0.500 | 1.20 | 0.132 | 0.352 | 0.71 |
| XMstart_pullup | 0.250 | 3.27 | 0.118 | 0.294 | 2.86 |

The source-end unit of each stack is in triode, as the source end of one long channel would be, and the drain-end unit is saturated. The sinks' margin falls from 0.22 V to 0.19 V. The other devices' currents and gm move by under 1%.

DC gain and Gm, gain_*.cir, on the schematic. The gain is the least of the nine vcm and vout points, and Gm is read at vcm 0.842 V and vout 1.65 V.

| Deck | Corner | Least gain dB, before / after | Gm uS, before / after | Gm over vcm 0.64 to 1.34 V, before / after |
|---|---|---|---|---|
| gain_tt.cir | tt, 27 C, res_typ, IBIAS 1 uA | 86.3 / 86.1 | 12.36 / 12.40 | 12.19 to 12.41 / 12.23 to 12.45 |
| gain_ss_hot.cir | ss, 125 C, res_wcs, IBIAS 0.95 uA | 84.4 / 84.4 | 10.83 / 10.86 | 10.66 to 10.89 / 10.68 to 10.91 |
| gain_ff_cold.cir | ff, -40 C, res_bcs, IBIAS 1.05 uA | 86.7 / 86.4 | 14.06 / 14.12 | 13.91 to 14.11 / 13.97 to 14.16 |
| gain_tt_m40.cir | tt, -40 C, res_typ | 87.0 / 86.7 | 12.48 / 12.53 | |
| gain_tt_125.cir | tt, 125 C, res_typ | 84.0 / 83.9 | 12.08 / 12.11 | |

The least gain is at vcm 0.64 V and vout 0.9 V in every deck.

At tt the constant-gm bias moves Gm by +1.0% at -40 C and -2.2% at 125 C. The corner spread of -12% and +14% comes mostly from rppd moving by 10% (rsh_rppd 286 and 234 ohm against 260 ohm).

Power-down and start-up before, tran_*.cir at tt. The OTA runs as a follower into CINT with INP at 0.842 V.

| Deck | Case | Result |
|---|---|---|
| tran_en.cir | EN low for 2 us | OUT 2.5 nV. IDD 1.000013 uA, of which 1.000 uA is the bench's IBIAS source drawn through XMoff_ibias, so the cell's own current is about 13 pA |
| tran_en.cir | EN rises at 2 us | BIAS_P within 10 mV of its final value by 3.4 us and BIAS_N by 3.9 us. Slew from 0.2 V to 0.7 V is 0.149 V/us. OUT reaches 0.832 V at 8.4 us, and IDD is then 4.71 uA |
| tran_zero.cir | all nodes at 0 V, VDD, EN and IBIAS ramped together over 5 us | BIAS_P settles by 5.0 us, and OUT reaches 0.832 V at 9.9 us and ends at 0.842 V |
| tran_stuck.cir | BIAS_P at VDD and BIAS_N at VSS at t = 0 with EN high (the generator's zero-current state) | the start-up kicks and BIAS_P settles by 1.3 us, ending at the same operating point as the other two cases |

None of the rows above fails.

Start-up at the five sign-off corners, tran_en, tran_zero and tran_stuck with the corner's process, resistor corner, temperature and IBIAS, at aab354a (before) and 175b536 (after). The time is until OUT reaches 0.832 V, counted from EN rising for tran_en. The extracted netlist comes from `signoff extract signoff/cfc_loop.toml cfc_ota`, at aab354a before and at e0e7fb6 after.

| Corner | Deck | Schematic us, before / after | Extracted us, before / after |
|---|---|---|---|
| tt | tran_en | 6.38 / 6.48 | 8.89 / 8.08 |
| tt | tran_zero | 9.94 / 9.97 | 9.28 / 9.37 |
| tt | tran_stuck | 3.53 / 5.57 | 5.99 / 7.14 |
| ss_hot | tran_en | 6.23 / 6.23 | 9.22 / 8.08 |
| ss_hot | tran_zero | 9.99 / 10.00 | 9.93 / 10.07 |
| ss_hot | tran_stuck | 3.72 / 5.33 | 5.71 / 6.69 |
| ff_cold | tran_en | 6.41 / 6.66 | 8.17 / 8.19 |
| ff_cold | tran_zero | 10.06 / 10.16 | 8.08 / 8.24 |
| ff_cold | tran_stuck | 3.23 / 5.71 | 6.03 / 7.38 |
| sf_hot | tran_en | 5.78 / 5.76 | 8.66 / 7.56 |
| sf_hot | tran_zero | 9.27 / 9.30 | 9.27 / 9.45 |
| sf_hot | tran_stuck | 3.07 / 4.55 | 4.82 / 5.74 |
| fs_cold | tran_en | 6.99 / 7.27 | 8.74 / 8.84 |
| fs_cold | tran_zero | 10.91 / 11.03 | 8.32 / 8.44 |
| fs_cold | tran_stuck | 4.09 / 6.79 | 7.27 / 8.72 |

Every deck ends with OUT at 0.842 V. IDD at the end, after, is 4.71 uA at tt, 5.12 at ss_hot, 4.49 at ff_cold, 5.50 at sf_hot and 4.19 at fs_cold, each 0.004 uA above its figure before.

- tran_stuck is slower after, by 17 to 77%. The deck starts with `uic`, so every node without an initial condition starts at 0 V, and the stacks add 24 inner nodes. Before, OUT jumped to 0.38 V in the first 50 ns at tt, and after only to 0.13 V. From there it slews as in tran_en. BIAS_P settles within 10 mV by 1.33 us before and 1.36 us after on the schematic, so the start-up kick itself is unchanged.
- In extracted tran_en at tt, ff_cold and fs_cold, ngspice's gmin and source stepping fail at the EN-low operating point, and its transient operating point then succeeds. This was so before as well.

IBIAS direction, ibias_*.cir. The same follower at tt, with the bench's 1 uA source either way round.

| Deck | Source | IBIAS V | CASC_N V | OUT V | IDD uA |
|---|---|---|---|---|---|
| ibias_out.cir | sinks 1 uA out of the pin, as the port table says | 2.05 | 1.22 | 0.842 | 4.71 |
| ibias_in.cir | pushes 1 uA into the pin | 3.83 | 0.25 | 0.804 | 0.995 |

Pushed the wrong way, the current finds no path through the diode-connected PMOS, so IBIAS rises 0.53 V above VDD until the drain junctions conduct into the well. The load cascodes and the CASC_N branch then have no bias and the OTA no longer follows.

## Layout

layout/cfc_ota.py draws the cell with tayprim from a device table of its own, and LVS holds that table to the schematic. Every group sits in its own tap ring and carries its group record. Rows run from the bottom.

| Row | Blocks |
|---|---|
| 0 | sink (8 rows of 4, common centroid, a dummy at each row end), bias_p (4 rows of 9, common centroid) |
| 1 | input_pair (ABBA, 10 fingers a side, a dummy at each end), bias_resistor (five rppd segments in series), bias_cascode |
| 2 | load_mirror (2 rows), switches_n, cascode_n, startup, load_cascode, switches_p |
| 3 | ibias_mirror (3 rows of 5) |

- Every gate is within the kit's 10 um. The sinks, XMbias_ncasc and the IBIAS mirror are stacks of two (see Device table), each unit one PCell of two gates on one active area.
- ibias_mirror's three rows of five give XMibias_diode, XMibias_ncasc and XMstart_pullup one centroid, the middle cell. The two rows of six before left XMstart_pullup half a pitch off.
- The input pair's two gate buses run 2 um apart. In `signoff extract signoff/cfc_loop.toml cfc_ota` at commit e0e7fb6 they couple INP to INN by 1.7 fF (9.0 fF at the rules' spacing in an earlier trial). INP carries 7.9 fF of wiring in all, which adds to the 21.8 fF of the input device on the C2 net.

### Area

The cell is 116.5 um x 83.6 um, 9742 um2 in signoff's figures at commit e0e7fb6, against 10190 um2 (136.5 um x 74.7 um) before. Our aim was under 6000 um2, and we have not reached it. The blocks alone, each in its tap ring, add up to 6000 um2 in the GDS of the same commit, and the channels and trunks of the router take the other 3742 um2.

| Block | Size um | Area um2 | Gate area um2, dummies included |
|---|---|---|---|
| sink | 73.0 x 30.7 | 2238 | 512 |
| ibias_mirror | 109.5 x 12.3 | 1352 | 300 |
| bias_p | 30.4 x 32.6 | 991 | 288 |
| load_mirror | 33.1 x 11.0 | 365 | 96 |
| input_pair | 38.5 x 8.9 | 341 | 31 |
| bias_resistor | 39.0 x 8.5 | 332 | |
| load_cascode, cascode_n, bias_cascode, switches_n, switches_p, startup | | 381 | 36 |
| all blocks | | 6000 | 1263 |

- What sets the size is the one-finger unit of 1 um width in the long groups. Each row of units carries its own Metal2 buses, up to six above and one below, so a sink row is 3.8 um tall for 1 um of channel width, and the long gates make every unit 17 to 22 um wide.
- Folding trades width for dummies. In eight rows of four the sinks need 16 dummies against 8 in four rows of six, and the group grew from 2133 to 2238 um2. The IBIAS mirror gained three dummies.
- The stacks in the old floorplan came to 10361 um2 (signoff's figure at c375e72). The other arrangements, built in memory from layout/cfc_ota.py at c375e72 with only its patterns and FLOORPLAN changed and measured by bounding box, came to 10177, 10561, 10804, 10927, 11003, 11103 and 12144 um2. The script that changed them is not in the repository, and none of them went through DRC or LVS.
- Going further would take a change to the devices, for example fingers of 2 um in the sinks and the IBIAS mirror at half the count, which halves the rows and their buses. That changes the schematic's sizes and the generator's 1:1 pair, which then has one unit a side and no common centroid. We have not tried it.

Layout runs at commit e0e7fb6, each from a clean build on this machine.

| Run | Result |
|---|---|
| `make gds` | writes build/gds/cfc_ota.gds (its time is in doc/runs.md) |
| `signoff run signoff/cfc_loop.toml` | drc no violation, lvs 73 devices and 7 ports match, pex passes, all three faults caught |
| `make guard` | 12 groups, 0 failed |

The extracted netlist works as the schematic does. We ran `benches/ota_design/make_decks.sh RUNDIR NETLIST` on the netlist of `signoff extract signoff/cfc_loop.toml cfc_ota` at e0e7fb6, beside the schematic's run at 175b536. The op_tt deck does not run on the extracted netlist, whose device names differ.

| Figure at tt | Schematic | Extracted |
|---|---|---|
| least gain over the nine vcm and vout points, dB | 86.1 | 86.1 |
| Gm at vcm 0.842 V and vout 1.65 V, uS | 12.40 | 12.40 |
| least gain at ss_hot and ff_cold, dB | 84.4 and 86.4 | 84.4 and 86.4 |
| tran_en, BIAS_P within 10 mV after EN rises at 2 us | 3.3 us | 6.3 us |
| tran_en, OUT reaches 0.832 V | 8.5 us | 10.1 us |
| tran_en, slew from 0.2 V to 0.7 V | 0.145 V/us | 0.145 V/us |
| tran_zero, OUT reaches 0.832 V | 10.0 us | 9.4 us |
| tran_stuck, OUT reaches 0.832 V | 5.6 us | 7.1 us |
| tran_zero and tran_stuck, final OUT and IDD | 0.842 V and 4.71 uA | 0.842 V and 4.71 uA |

The slower bias start on the extracted netlist comes from the wiring on the bias lines. The fold shortened most of it, which is why start-up from EN got faster (see Sign-off benches). Wiring by net, from the extractions at aab354a and e0e7fb6:

| Net | Wiring fF, before / after |
|---|---|
| BIAS_N | 359 / 348 |
| BIAS_P | 296 / 272 |
| CASC_N | 223 / 185 |
| START | 367 / 274 |
| LOAD_GATE | 143 / 72 |
| FOLD_A, FOLD_B | 222, 302 / 186, 222 |

In tran_zero the supply ramps over 5 us, which hides it.

## Not yet done

- Supply voltages of 3.0 and 3.6 V are not run yet. The sign-off benches hold 3.3 V, as the specification does.
- The ibias and op decks run at tt only.
- signoff's 40 fixed seeds give 1.54 to 1.60 mV of offset sigma, below the 1.91 mV of 300 samples. A netlist that orders its devices differently draws the 40 samples afresh, so the signed-off figure can move by about 11% either way of 1.91 mV.
- The extremes of Gm/CINT over the corners follow rppd. Taking cap wcs and bcs at 10%, they are about 0.80 (ss_hot) and 1.27 (ff_cold) times nominal in the sign-off run at e0e7fb6, a little wider than the 0.81 and 1.25 that the plan's sampled-loop model assumed. Gm is 12.40 uS at tt, near the foot of the 12 to 14 uS range, so a loop that overshoots at ff_cold would need a change other than a lower Gm.
- The smallest saturation margins are on the sinks' drain-end units (0.19 V) and the load mirror (0.25 V) at tt. We have not listed them at the other corners. The gain, which would fall first, stays at 83.9 dB or more at every corner and point of the sign-off run.
- A chip reference that keeps sinking IBIAS while EN is low draws its current through XMoff_ibias.
- The rppd body is tied to VSS in the schematic. Signoff's LVS passes it, but it does not compare resistor bodies, so that pass says nothing about the body.
- The cell is 9742 um2, over our aim of 6000 um2 and about three times the plan's 60 um x 50 um estimate. Area gives what sets it.
