# The macro's layout

`attile-sram macro --rows R --cols C --mux M --out DIR` writes `DIR/<name>.gds`
beside the netlist and the Verilog: the whole synchronous macro, drawn from the
same leaf cells for every size. Code: `crates/sram/src/layout.rs` (floorplan,
pin access, supply), `crates/route` (the router), `crates/cells/src/stick` (the
logic cells, see `docs/logic-cells.md`).

## Floorplan

```text
  vss vdd                                                       vss vdd
  |  |   [decoder stack 0][decoder stack 1]   [ array (tiler block) ]   |  |
  |  |    one AND gate per row, beside its word line                    |  |
  |  |   [ logic rows: read path, registers, control, selects, ... ]    |  |
  |  |   [ pins along the bottom edge: clk ce we addr din dout (met3) ] |  |
```

- **Array**: the tiler's block unchanged (`crates/tiler/src/layout.rs`).
- **Row decoder**: gate `rowdec<r>` sits in stack `r % 2`, level `r / 2`,
  starting level with word line 0; a logic cell is 5.375 um tall and a bitcell
  row 3.17 um, so two stacks keep pace with the rows.
- **Logic rows** under the array, mirrored in pairs so neighbours share a
  rail and a well; first fit, nearest the array first the cells that talk to
  it (read path, then the registers, then control and the rest).
- **Supply**: every cell row's met1 rails run on to two met2 straps (vss,
  vdd) on the left and, below the array, to two on the right, with via1 where
  a rail meets its own strap; the array's vdd/vss rails run to the right
  straps. The macro's `vdd`/`vss` pins are the right-hand straps.
- **Pins**: every signal port is a met3 pin on the bottom edge, placed under
  the x of its net's nearest cell pin, 1 um apart.

## Pin access and routing

Every array port (`wlin[r]`, `pchb`, `wen`, `sel[s]`, `din[g]`, `dl[g]`,
`dlb[g]`) gets a via stack up to a 0.5 um met3 pad: the first point along the
pin where the met1/met2 pads keep their spacing from the array's own metal and
the met3 pad from the pads placed before (pins with the least room go first;
a vertical met2 pin may be reached below its end through a stub). The logic
cells' pins are already met3 pads.

All signal nets are then routed by `route::route` on met3 (vertical) and met4
(horizontal): a grid with one track through every pin plus regular tracks at
0.7 um; every occupied node remembers its net and the half extent of its metal
(wire, via pad or pin pad), so the spacing rule is checked against other nets
as nodes are taken; nets negotiate for room (PathFinder: crowding costs more
every round, contested nodes get dearer) until no two nets are too close.
Before anything is written the assembly checks every pair of met3/met4 shapes
of different nets against m3.2/m4.2 (`route::spacing_violations`), fills the
notches between shapes of one net that the kit's spacing check would flag
(`route::fill_notches`), and compares the top cell's pins with the netlist's
ports in order; the GDS lands only if its ports, read back from the file, are
the macro's.

## Measured

`make macro-check` (KLayout full deck with feol/beol/offgrid, Magic
drc(full), Magic extraction + netgen with our cells flattened). The deck now
also runs floating_met (metal on no via or contact, m1.x .. m5.x): 8x8 mux 1
and 16x16 mux 2 re-checked with it give 0 violations and the same LVS result;
64x64 was not re-run.

| macro | size (um) | area per bit | route time | KLayout | Magic DRC | LVS |
|---|---|---|---|---|---|---|
| 8x8 mux 1 | 65.9 x 100.2 | 103 um2 | 3.2 s | 0 | 0 | unique match, 24 pins, no property errors |
| 16x16 mux 2 | 88.3 x 115.3 | 39.8 um2 | 2.3 s | 0 | 0 | unique match, 26 pins, no property errors |
| 64x64 mux 4 | 227.2 x 252.2 | 14.0 um2 | 5.7 s | 0 | 0 | unique match, 45 pins, no property errors |

The three sizes were re-run after the logic cells gained internal-net labels
(below): `make macro-check MACRO_CHECK="8:8:1 16:16:2 64:64:4"`, 6 min 10 s
on two cores; 64x64: KLayout 77 s, extraction + LVS 217 s.

## Post-layout vector test

The layout labels the nets the vector bench probes with their schematic
names: each array pin's met3 pad carries the macro-level net (`dl[g]`,
`dlb[g]`, `wlin[r]`, ...), and each storage node the schematic's hierarchical
name (`xarray.xbit_r<r>_c<c>.q`/`.qb`). The logic cells from the stick
generator label each internal net on its met2 track, and the macro repeats
the label under the instance's schematic name (`xrd0.q`, `xctrl.clkd`), so
the Liberty decks' `.ic` on the read latches finds them too. The extracted netlist therefore
answers to the same `.ic` lines and probes, and `attile-sram macro-vectors
--netlist FILE` swaps the macro's subcircuit for it (same name, same ports in
order, through the hygiene check).

`make macro-vectors-pex` (8x8 mux 1, `tests/cases/macro/smoke_8x8.vec`, tt
25 C 1.8 V, on the R+C netlist from `make macro-pex`: 12,935 capacitors and
24,796 resistors): 0 mismatches against Icarus; read-path trip point 0.917 V,
the line that must stay high fell to 1.418 V (margin 0.502 V), the line that
must fall reached 0.004 V (margin 0.912 V). The schematic run at the same
corner: 1.374 V and 0.000 V. It took 18.7 CPU-minutes (61 min wall on a
machine loaded 30-80), so it is a sign-off target, not a CI stage.
