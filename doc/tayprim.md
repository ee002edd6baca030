# tayprim

tayprim draws matched groups of the kit's 3.3 V devices and the wiring, taps and rings around them. It reads every design rule from the kit's sg13g2_tech.json (beside the SG13_dev PCell library) and every layer number from sg13g2.lyp, so no rule value is typed into the library.

## Modules

| Module | What it gives |
|---|---|
| pdk | the kit folder from `$PDK_ROOT`, the SG13_dev library, `rule(name)`, `layer(layout, name, purpose)` |
| pattern | pure-Python placement: `interdigitated`, `common_centroid`, `centred_array`, `centroid`, `ratio_counts` |
| devices | `mos` (one PCell with its gate joined and contacted, optionally a series stack), `matched_group`, `primitive`, and `group_block`, which draws a group from a table of devices with unit counts and checks the counts against its pattern |
| guard | `ring`, a closed p+ or n+ tap ring with contacts all round |
| diff_pair | a differential pair, ABBA or two-dimensional, dummies at both ends, at most 10 fingers a side |
| mirror | a current mirror of any integer ratio, interdigitated or two-dimensional, with dummies |
| cap_array | a ratioed array of cap_cmim units, centro-symmetric, with a dummy ring, a VSS shield mesh and TopMetal2 wiring |
| route | wires, via stacks, and the row placer and channel router |
| logic | `cell` (a logic cell from a device table of mixed sizes), `instance`, and `place_and_route` for rows of such cells |
| checks.guard_ring | the guard-ring check on a finished GDS |

## Drawing

- Every unit is one finger of nmosHV or pmosHV, placed the same way round (source left) so that every unit sees the same neighbours. A poly strap below the active area carries one contact and a Metal1 pad of at least 0.09 um2.
- A group's units sit in rows in the order that `pattern` gives. Dummies have gate, source and drain on the ring's supply, which signoff's LVS drops as shorted dummies.
- Metal2 buses run above each row for sources and drains and below it for gates, one bus per net. A net with buses in several rows is joined by a Metal3 strap at the right.
- One ThickGateOx shape covers a group, and for PMOS one NWell.
- No gate is longer than the kit's maxL (10 um), since the kit states no model validity beyond it. `mos` refuses a longer one and names the stack it needs.
- A longer device is a series stack. With `stack=N` each unit is one PCell of N gates, each L/N long, on one active area and one gate strap. Only the two outer strips are wired, and the diffusions between the gates take none, so a unit is one finger of N devices in series. Dummies wire their inner strips to the supply as well, so that LVS still drops them.
- `matched_group`, `mirror` and `diff_pair` take `stack` and place and match a stacked unit as one device. `Primitive.spice()` writes a stacked device as one chain per finger, with the chain's inner nodes named after it.
- The kit's PCell draws Metal1 on every strip. On a narrow finger an inner strip's Metal1 is under 0.09 um2, so `mos` extends it upwards to that area.
- `primitive` puts the group's instance into a cell of its own and draws the ring beside it, never inside the group instance. NMOS groups get a ptap ring at VSS and PMOS groups an ntap ring at VDD. The supply buses tie to the ring, and the ports are labelled on Metal2.
- Each group instance carries its record as GDS property 1 on the instance, `tayprim_group <name> <ptap|ntap> <net>`, which the guard-ring check reads.

## Routing

`route.place_and_route` takes rows of primitives, bottom row first, each with Metal2 terminals by net.

- A Metal3 stub rises from each block's terminal into the channel above its row.
- Each net has one Metal4 track in each channel that it needs.
- A net present in several channels joins them with one Metal5 trunk beside the rows.
- The router checks every shape's spacing to other nets and to the blocks' own upper metal first, and refuses a collision rather than drawing it.

## Logic cells

`logic.cell` draws a cell from a device table of rows `(name, kind, W, L, ng, (drain, gate, source))`, with a seventh entry for a stack. layout/hv_*.py and the bias of layout/fvc_phases.py use it. Bodies are on VSS and VDD.

- Every device is ng units of one finger of its own size, all the same way round. The NMOS units sit in a row in a ptap ring at VSS and the PMOS units in a row above in an ntap ring at VDD, each row in table order. We chose the orders in the tables by a search over swaps of units that shortened the buses and saved tracks. It ran outside the repository, and it took the flip-flop's buses from 130 um on 14 tracks to 102 um on 11.
- `rows` moves a device into a further row of its kind above the first, as the watchdog's 21 um stack. Two stacked rings of one supply are bridged in Metal1, since otherwise only the well joins them.
- Gate buses run below a row and source and drain buses above it, on Metal2. A bus is only as long as its pins need, and buses that do not overlap share a track.
- A net with buses in several channels is joined by one Metal4 joint, at the x that stretches its buses least. Only the joint's Metal3 step, one wire wide, stands where the stubs of the level above rise.
- Supply strips tie to their ring by Metal1. A Metal2 rail carries the supply, on the bottom side of a ptap ring and on the top side of an ntap ring.
- Every ring spans the cell. A narrow cell grows until its rails give each port a stub column, and a port's bus is at least three stub pitches long and reaches a place clear of the other nets' joints.
- Each ring carries its group record, so the guard-ring check judges it. The cell's terminals are its ports' buses and rails, and the cell labels its ports on Metal2 unless told not to.

`logic.generator` gives a layout script its `block`, `build` and `main` from the cell's name, table and ports, so each layout/hv_*.py holds only its table. `devices.ring_rail` draws the Metal2 rail along a ring's side, for primitives, logic cells and cfc_ota's resistor chain alike.

`logic.instance` keys a cell's terminals by the nets of the level above. Where two of its ports meet on one net, as a transmission gate's C on VDD and CB on VSS or the divider's D on QN, it places the cell in a wrapper of the instance's name with a strap between them, since the router takes one terminal for each block and net. The strap rises on Metal4 inside the cell or beside it. It takes no place that would leave the router without a stub for one of the block's nets, which it tries in the router's own order.

`logic.place_and_route` calls the router for rows of such blocks and joins each supply along a row. The router sets a row on one bottom line, so the ptap rails of neighbours lie at one height, and a Metal2 strap bridges each gap, with a jog for the VDD rails at the cells' tops. Only the first block of a run keeps the supply's terminal. In builds of fvc_phases made while it was drawn, before and after the straps and not kept, the router's supply wiring fell from 1340 um with 57 stubs to 340 um with 9, beside 190 um of straps.

fvc_phases builds each cell once, without labels, and places its 28 instances in four rows and its bias in a fifth. Labels in the cells would put a second name on a net there, for example C on VDD.

| Refused | Where |
|---|---|
| an empty table, an unknown kind, a repeated device name, a W or L that is not a positive number, an ng that is not a positive integer, nets that are not three names | `read_table` |
| a size that the kit's PCell can't draw, such as a finger under minW or a gate past maxL | `read_table`, through `devices.check_mos` |
| a port that no device uses, a body without its port, a net that reaches one pin and is no port, a pin on the other row's supply | `cell` |
| rows that name no device or leave a row empty | `cell` |
| nets that do not match the cell's ports | `instance` |

## Capacitor arrays

`cap_array.cap_array` takes unit counts, a net for each device, the grid's rows and columns and the unit's side.

- `pattern.centred_array` gives the placement. Every device is point-symmetric about the centre cell, the smallest device takes the centre column, spare cells become dummies, and a ring of dummies surrounds the grid. A device with an odd count needs a centre cell, and only one such device fits, so other counts are refused with the reason.
- Units sit on one Metal5 sheet at the supply. A TopMetal1 mesh at the supply keeps every active plate at the same distance from VSS on four sides and ties the dummies' plates.
- Top plates join on TopMetal2 over their own units, along columns first. The parts of a device meet on a strap along the top or bottom ring row, and the strap carries the pin to the edge. A part that cannot reach its row, or two straps that would cross, are refused.
- A ptap ring with via stacks to the sheet ties the substrate to the supply.
- Arrays carry no group record, so the guard-ring check is run only on cells with matched transistor groups (`GUARDED` in the Makefile).

doc/fvc_caps.md gives the reasons with figures.

## Guard-ring check

`python -m tayprim.checks.guard_ring FILE.gds ...` prints one line per group and a last line `guard ring check: N groups, M failed`, and exits 0 only when M is 0 and N is at least 1. A group passes when all of these hold.

| Condition | How it is judged |
|---|---|
| type | a ptap is Activ under pSD outside NWell, an ntap is Activ in NWell without pSD, and the ring is of the type that the record names |
| closed | the merged tap of that type has a hole that holds the group's Activ and GatPoly; a slit of one 5 nm grid step opens it |
| contacted | every straight side of 1 um or more has a Cont of its own, and no stretch of the ring's inner edge longer than 5 um is without one |
| net | the Metal1 over every contact of the ring, followed through vias up to TopMetal2 and never through the tap diffusion, reaches a pin text equal to the record's net and no other. A ring whose Metal1 is split between nets fails with the count and place of the contacts on each wrong net |

A file that is missing or not GDS, a GDS with no group, a record that does not parse, or a missing kit layer table each fail with a line of their own.

The planted fault ring_metal_split cuts the Metal1 of the input pair's ring in cfc_ota at two places, so that a piece of it reaches no supply while the tap stays closed. In the CI run of 29e278c the check failed it with `ring Metal1 split, 65 of 263 contacts on an unlabelled net`. The check as it stood at commit aab354a, which followed one contact and let the tap diffusion join the pieces, passed the same GDS.
