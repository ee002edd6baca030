# fvc_caps and cint

fvc_caps holds the converter's C1 (ten units) and C2 (three units) in one common-centroid array of cap_cmim units. C1 takes the ramp current for one VCMP period, and a transfer pulse then shares its charge with C2, so the converter's gain follows C1 and the charge sharing follows C1:C2. cint is the loop's 10 pF integrating capacitor. Both are drawn by `tayprim.cap_array`.

## Ports

| Cell | Port | Use |
|---|---|---|
| fvc_caps | C1 | top plate of C1, on TopMetal2 at the array's bottom edge |
| fvc_caps | C2 | top plate of C2, on TopMetal2 at the array's top edge, VPK in the block |
| fvc_caps | VSS | bottom plates, shield mesh, dummies and substrate tie, on Metal5 |
| cint | VCNTL | top plate, on TopMetal2 at the top edge |
| cint | VSS | bottom plate and substrate tie, on Metal5 |

## fvc_caps design

- Units. Each unit is the kit's cmim PCell, 7.795 um a side, which the kit's model gives as 92.39 fF at tt (1.5 fF/um2 of area and 0.04 fF/um of edge). A TopVia2 and a 2 um TopMetal2 pad sit at the centre of each active plate.
- Pattern. `pattern.centred_array` places the units in 3 rows of 5, with every device point-symmetric about the centre, and a ring of dummy units around them. The smaller device takes the centre column, and the two spare cells of the 3 x 5 grid become dummies at opposite corners. Both centroids fall on the centre cell.

```
D D D D D D D
D A A B A D D
D A A B A A D
D D A B A A D
D D D D D D D
```

  A is C1, B is C2, D a dummy with both plates at VSS.
- Bottom plate. One Metal5 sheet at VSS lies under every unit. A ptap ring around the array, tied to the sheet by via stacks, holds the substrate at VSS.
- Shield. A TopMetal1 mesh at VSS surrounds every active plate at 1.525 um from its MIM edge and covers the dummy units, whose plates it ties to VSS. TopVia1 cuts join it to the Metal5 sheet where its lines cross. Without the mesh, plates at TopMetal1's least space would couple about 0.62 fF per facing edge (by hand from the kit's Magic sidewall rule for TopMetal1, 162.172 aF/um over a spacing plus 0.343 um, along a 7.56 um plate). An edge facing a dummy adds that to VSS, while an edge facing the other device carries no current in caps_ac. In this pattern C1 faces dummies on 14 edges and C2 on 2, which would read C1:C2 about 0.5% high. With the mesh every active plate sees VSS on four sides at the same distance, and the unit pitch grows from 9.205 to 12.485 um.
- Top-plate wiring. TopMetal2 links join neighbouring units of one device, along columns first, so that each device's columns become its buses. The parts of a device join on a strap over the ring row, C2 at the top and C1 at the bottom, and each strap carries the device's pin to the array's edge. The C1 and C2 column buses run 10.485 um apart with a mesh line between them. The C1 strap passes under C2's lowest unit with a mesh line between them.
- Size. 88.6 x 63.7 um with the tap ring (5639 um2 in the CI sign-off run of 7141e13), against the plan's estimate of 70 x 50 um. The mesh sets the pitch.

### Unit size

The plan asks for the whole C1 net to be 1.00 pF at tt, so that the trim code sits near mid-scale. The converter's switch junctions are not drawn yet, and layout/fvc_caps.py takes them as 26 fF, which leaves 974 fF for the units and their wiring. At 7.795 um the extracted C1 reads 974.03 fF at tt in the CI sign-off run of 7141e13.

## cint design

Four units of 40.7 um in 2 x 2, since one cap_cmim stops at 8 pF. There are no dummies and no mesh, since a 10% spread of CINT with the cap corner is in the plan. TopMetal2 links join the four plates and carry VCNTL to the top edge. A ptap ring ties the substrate to VSS. The cell is 85.1 x 85.1 um (7247 um2 in the same run), as the plan estimated.

## Sign-off benches

| Bench | What it does | Figures |
|---|---|---|
| caps_ac | One AC source at 0.842 V drives both top plates through one ammeter each, so C1-C2 coupling carries no current. A second instance drives C1 alone with C2 held at AC ground | c1_ff, c2_ff, c1_c2_ratio, c12_ff |
| cint_ac | drives VCNTL at 1.65 V through an ammeter | cint_pf |

The kit's cap_cmim has no voltage coefficient, so the bias points only keep the decks alike with the circuit. Both read capacitance as Im(I)/(2 pi f) at 1 MHz. tests/test_benches.py holds both to stand-ins of plain capacitors, with C1 and C2 in both orders, a dropped unit, and a wrong cell name that must give no figure.

Rows: the locked c_ratio (3.316667 to 3.35, 10:3 within 0.5%) at all five corners, and our own cint_value (9.8 to 10.2 pF at tt).

### Results

Sign-off run in CI on a fresh clone of commit 7141e13, extracted netlists. cint_ac runs at tt only, as its row asks.

| Corner | c1_ff | c2_ff | c1_c2_ratio | error against 10:3 | c12_ff |
|---|---|---|---|---|---|
| tt | 974.03 | 292.20 | 3.333476 | +0.0043% | 0.129 |
| ss_hot | 1065.55 | 319.65 | 3.333463 | +0.0039% | 0.129 |
| ff_cold | 882.69 | 264.80 | 3.333490 | +0.0047% | 0.129 |
| sf_hot | 1065.55 | 319.65 | 3.333463 | +0.0039% | 0.129 |
| fs_cold | 882.69 | 264.80 | 3.333490 | +0.0047% | 0.129 |

cint_pf reads 10.002 at tt. `signoff sim signoff/cfc_loop.toml cint_ac --corner tt,ss_hot,ff_cold,sf_hot,fs_cold` at commit 07228e7 gives 11.000 pF with cap wcs and 9.006 pF with cap bcs.

The worst ratio error is +0.0047% at ff_cold, against our aim of 0.25%. The cap corners scale only the MIM's area term, by 0.9 and 1.1, and leave the extracted wiring as it is, which is why the error moves at all. In the same run the planted fault c1_unit_dropped reads 3.0059 to 3.0071 over the corners and fails c_ratio.

## Cross-checks

Hand sum at tt. The extracted netlist holds the 35 kit capacitors and three wiring capacitors (C1 to VSS 50.126 fF, C2 to VSS 15.025 fF, C1 to C2 0.129 fF).

| | C1 | C2 |
|---|---|---|
| units, 92.39 fF each from the kit's model | 923.90 | 277.17 |
| wiring to VSS from the extraction | 50.13 | 15.03 |
| hand sum | 974.03 | 292.20 |
| caps_ac at tt | 974.03 | 292.20 |

Mismatch. The kit gives each cap_cmim a random area term of 1% / sqrt(area in um2), 0.128% for this unit. With the units' share of each net (92.39 of 97.40 fF), the hand estimate of the ratio's sigma is 0.080%. `benches/caps_design/mismatch.sh` ran caps_ac on the extracted fvc_caps of 7141e13 with the kit's cap_typ_mismatch library and seeds 1 to 200, and read a sigma of 0.092% about a mean of 3.33346. Three sigma is 0.27%, inside the row's 0.5%. c_ratio itself is judged without mismatch.

## Wiring outside the unit cells

We extracted, at commit 07228e7, a variant in which every active unit is a net of its own, with no links, straps or pins (`tests/cases/cap_array/variants.py units`). The GDS was flattened with KLayout, as signoff does, and extracted with the kit's magicrc (`extract all`, `ext2spice cthresh 0`). The same steps on the real array give signoff's wiring figures to the last digit shown. Each unit alone carries 3.81 fF to VSS, its plate's edges to the mesh and its fringe.

| | C1 | C2 |
|---|---|---|
| wiring to VSS, whole array | 50.126 | 15.025 |
| the units alone | 38.130 | 11.436 |
| links, straps and pin | 11.996 | 3.589 |
| per unit | 1.1996 | 1.1963 |
| not shared out equally, C1 - (10/3) C2 | 0.033 | |

Drawn, the links, straps and pins lie outside the unit cells and carry 12.0 fF on C1 and 3.6 fF on C2, more than the plan's 5 fF and 1.5 fF read as drawn wiring. Their shares per unit agree to 0.003 fF, since the C2 pin's run over the top ring balances the C1 strap. The plan's figures guard against wiring that is not shared out per unit, and that part is 0.033 fF here.

## Coupling case

`tests/cases/cap_array/variants.py` draws two variants of fvc_caps in which each pin continues into a TopMetal2 line, and the two lines run side by side for 50 um below the array. In `coupled` they are 2 um apart (TopMetal2's least space), in `apart` 12 um. Both carry the same length of wiring, so the pair differs only in its spacing. We extracted each once with `signoff sim tests/cases/cap_array/variants.toml caps_ac -D variant=NAME --corner tt` at commit 07228e7.

| Variant | c1_ff | c2_ff | c1_c2_ratio | c12_ff | C1 to VSS wiring | C2 to VSS wiring |
|---|---|---|---|---|---|---|
| apart | 978.35 | 308.05 | 3.17590 | 0.129 | 54.45 | 30.88 |
| coupled | 976.86 | 305.88 | 3.19363 | 3.168 | 52.96 | 28.71 |

- The added lines move both variants far from 10:3, which is what they are built to show no more than.
- The case misses. The coupled pair reads 0.56% above the apart pair, against the 0.05% the plan asks. The shift does not come through C12. Deleting the C1 to C2 capacitor from the coupled netlist and running caps_ac again gives the same ratio to seven digits. It comes from the capacitance to VSS that each line gives up to its neighbour in Magic's fringe model, 1.49 fF on C1 and 2.18 fF on C2, which the circuit sees as well.
- Reading each plate with the other at AC ground, (C1 + C12)/(C2 + C12), the coupled pair reads 3.1711 and the apart pair 3.1750.
- So caps_ac does keep C12 out, but a bus pair at least space still moves the ratio. The array keeps its buses 10.485 um apart with the mesh between them, and the extracted C12 of the real array is 0.13 fF.

## Design review

The mesh, the TopMetal2 wiring and the shared-out wiring depart from the plan, so they had a design review of their own. Its cases A1 to A14 are in doc/design_review.rst. None broke the cells as drawn. The ones that reach beyond them are below.

## Not yet done

- The converter's transfer gate, reset and ramp switches are not drawn, so C1's 26 fF of junctions is an assumption, and the block-level wiring to C1 and C2 is not extracted with the array.
- The coupling case misses its 0.05% (see above). It is a study, not a CI test.
- The ratio's mismatch is a study, run once at tt.
- Nothing keeps TopMetal2 signals or fill off the arrays yet (A8). The kit's nofill purpose cannot be drawn in the cells, since the kit's Magic reads 126/23 and 134/23 as obstructions on the metals' own planes, and fvc_caps' extracted wiring then fell from 50.1 fF to 1.2 fF on C1. The block must keep the arrays clear.
- C1's pin leaves at the bottom and C2's at the top. The converter's cell should bring C2 out on the switches' side (A9), which cap_array allows by swapping the sides.
