# Logic cells: one generator (`crates/cells/src/stick`)

The macro's cells that are not array periphery -- `attile_dff`, `attile_ctrl`,
`attile_read_out` and the gates `attile_inv_x<d>`, `attile_buf_x<d>`,
`attile_nand<k>_x<d>`, `attile_and<k>_x<d>` -- have no layout code of their
own: `stick::layout(&Subckt)` draws each from its schematic
(`cells::macro_cell_layout`). `attile-sram gds --cell <name>` and
`attile-sram netlist --cell <name>` take any of them (`cells::macro_cell`
parses the gate names; `cells::MACRO_CELL_LAYOUTS` lists the ones the macro
uses for 8x8 mux 1/2, 16x16 mux 2/4 and 64x64 mux 4, plus inv_x1, nand2_x1 and
and4_x4).

## Style: one row, channel-routed

- Every transistor is a horizontal diffusion with vertical gates: nmos in a
  bottom band (top-aligned at the band's top), pmos in a top band
  (bottom-aligned). Devices follow one another along x, and no two terminals
  of different nets share an x column. Two exceptions make cells narrower:
  a complementary pair (an inverter: same gate net, fingers and L, one side
  on its supply, the other on one signal) is stacked on the same columns, so
  each column is either that signal (one vertical joins both) or vss below and
  vdd above (verticals to opposite rails); and consecutive devices of one band
  with the same finger width share a source/drain column and one diffusion
  where a net allows it (series stacks, parallel pull-ups). The placements
  are tried densest first (both, stacking only, sharing only, schematic
  order); the first whose nets fit the tracks is drawn (all cells below take
  the densest).
- A device wider than its band (nmos 0.84 um, pmos 1.68 um) is split into equal
  fingers, on the 5 nm grid, a multiple of its schematic `nf`; netgen merges
  the parallel fingers and LVS sees no property error.
- Each source/drain column and each gate (poly contact outside the diffusion,
  on the channel side; one npc band for all of them) has a private met1
  vertical: to the vss/vdd rail for a supply terminal, otherwise to its net's
  met2 track with a via1. Tracks are horizontal, one per net, packed by the
  left-edge algorithm into the 9 track positions between the rails. Columns
  sit at 0.40 um pitch (0.26 um verticals, m1.2 between them).
- Rails: met1, 0.53 um, along the bottom (vss) and top (vdd) edges, inside
  the boundary, full width, over the cell's own p-tap and n-tap rows; every
  cell meets LU.2/LU.3 alone. N-well, psdm/nsdm bands, npc and rails run full
  width; every other shape keeps at least 0.18 um from the left/right edges
  (half of difftap.3/m3.2, and nwell enclosure of p-diff/n-tap for a lone
  cell), so any two generated cells abut R0 or MY.
- Ports: vdd/vss are met1 pins on the rails. Every other port is a met3 pad,
  0.33 um wide, spanning all track positions (so all pads of all cells share
  one y range, 0.665 to 4.355 um), on a via2 to its net's track. Pads sit at
  their own x ranges at least m3.2 (0.30 um) apart. No other met3, no met4.
- Refused with a named error: a non-MOS instance, a body terminal not on
  vss (nmos) / vdd (pmos), a cell without vdd/vss ports, `mult` > 1, a port on
  no device, a finger width that does not split on the grid, more tracks than
  the frame has.

All rule values come from `crates/tech/src/rules.rs`; the frame (`stick::FRAME`,
`stick::HEIGHT`) is computed from them at compile time.

## Sizes (measured from the generated GDS, prBoundary)

Height `stick::HEIGHT` = 5.375 um for every cell.

| cell | W x H (um) |
|---|---|
| attile_inv_x1 | 1.70 x 5.375 |
| attile_inv_x2 | 1.70 x 5.375 |
| attile_buf_x4 | 3.61 x 5.375 |
| attile_nand2_x1 | 4.25 x 5.375 |
| attile_and2_x2 | 5.63 x 5.375 |
| attile_and2_x4 | 6.41 x 5.375 |
| attile_and3_x1 | 10.19 x 5.375 |
| attile_and3_x4 | 10.97 x 5.375 |
| attile_and4_x1 | 12.59 x 5.375 |
| attile_and4_x4 | 13.37 x 5.375 |
| attile_dff | 16.09 x 5.375 |
| attile_read_out | 21.69 x 5.375 |
| attile_ctrl | 38.51 x 5.375 |

The style trades width for robustness: apart from stacked inverter pairs, n
and p devices sit side by side rather than over each other, so a NAND stage
is about the sum of its n and p device widths.

## What was checked

`make logic-check` (`mk/logic.mk`), table in `build/reports/logic.txt`:

- each cell above: the kit's full KLayout deck (`-rd feol=1 -rd beol=1 -rd
  offgrid=1 -rd floating_met=1`, 241 rule categories, m1.x .. m5.x among them): 0 violations; Magic `drc(full)`: 0 errors
  (tap rules included); LVS (Magic extraction, netgen with the kit setup,
  `scripts/lvs/check.py`): unique match, all pins matched, no property errors.
- abutment (`make logic-row`, `scripts/logic/row.py`): all 13 cells twice in
  one row, every other one mirrored MY (293.42 x 5.375 um): 0 KLayout
  violations.
- unit tests: `cargo test -p cells stick` (pins equal the declared list in
  order, one height, pads m3.2 apart at one y, nothing but full-width layers
  near the edges, met3 only in pads, no met4; refusals; finger split keeps W;
  left-edge packing; stacking and sharing narrow the inverter, nand2 and dff;
  only true complements stack; a placement that overflows the tracks is refused);
  `cargo test -p tiler --test logic_taps` (the compiler's LU.2/LU.3 check on
  every cell, and failing once its taps are removed).

`make logic-check` took 3 min 4 s with `-j6` here (3.5 min of CPU), so it
is not a CI stage.
