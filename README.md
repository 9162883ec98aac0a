# attile-sram

An SRAM array compiler in Rust for the SkyWater sky130A open PDK: its own
netlister, bitcell, periphery and tiler, with every figure proven by ngspice,
KLayout DRC and Magic/netgen LVS.

On a fresh machine of this kind (ngspice, Magic, Netgen, KLayout, cargo and the
PDK at `$PDK_ROOT`):

```sh
make          # main job: the default 16x16 macro (SPICE, GDS, LEF, Verilog, Liberty per corner on its extracted layout) and its datasheet into build/ (hours on 2 cores, not yet measured to the end: docs/macro.md)
make test     # the tests CI runs (stages timed one by one; 40.6 and 48.5 min on 2 cores beside other work: docs/ci-time.md)
```

`JOBS=N` (default: `nproc`, the cores this shell may use) bounds how many
processes a step runs at once: ngspice runs (one thread each) in every
command, and the `make -j` of the check steps.

Each ngspice run reads a model library written into its run folder, the
kit's `sky130.lib.spice` sections with only the files of the two MOSFETs our
netlists use (`crates/ngspice/src/models.rs`): it loads in 0.2 s where the
whole file took 25-30 s, and a unit test requires the same 15-digit currents
from both at a plain and a mismatch section. The independent cross-check
(`benches/xcheck`) keeps the kit's whole file.

While ngspice runs wait or run, a command prints a line a minute on stderr:
`ngspice: 12 of 22 runs done, 2 running (liberty_tt_025C_1v80_delay 4m10s,
liberty_tt_025C_1v80_high0 3m02s), 8 waiting; 9m41s so far` (the runs of that
process, the longest-running three by their folder's name, then `+N more`);
`make xcheck` prints `xcheck: 2 running (write 6m10s, clock 5m55s), 1 of 4
done; 6m12s so far`.

`SIM_LAUNCHER` hands the ngspice runs to a batch scheduler: a command prefix,
split on whitespace, put in front of `ngspice -b deck.sp`, which runs in its
run folder `build/sim/<name>/` with the same environment, e.g.
`SIM_LAUNCHER="srun -n1 -c1" JOBS=64 make liberty`. A run folder holds the
deck, `.spiceinit` and a model library that includes the kit's files by
absolute path: the kit must sit at the same `$PDK_ROOT` on the nodes, and the
build folder on a file system they see at the same path. `JOBS` then bounds
the jobs in flight (a place is held until the launched command returns); it
still sizes the local `make -j` steps too. Unset or empty, ngspice runs here;
a prefix whose program cannot start is an error naming `SIM_LAUNCHER`.
`make xcheck` honours it as well.

Further flow targets: `make spec` (bitcell benches and the specification
table, every row beside its second method; the 16-row bitline bench runs on
the tiler's column with the wire of `spec/column_wire.toml`, which
`make block-ci` re-measures on the extracted 16x16 block), `make bench-pex` (post-layout column), `make yield` (1000-run Monte
Carlo), `make drc`, `make lvs`, `make pex`, `make signoff` (8x8 and 16x16 DRC,
LVS, PEX and pattern tests), `make pattern`, `make liberty` (full Liberty
tables on the macro's C-only extraction), `make liberty-pex LIBERTY_PEX=rc`
(on its R+C extraction), `make liberty-schematic` (pre-layout), `make spec-fault` (the cell-ratio-1
fault at seeds 1-3), `make bitline-fault` (a read cell without its access
device must fail the bitline row), `make bitline-load-fault` (the bitlines
loaded tenfold: reported, not required to fail), `make faults`
(every planted fault, the specification's and the flow's own, one table), `make perf`, `make datasheet`,
`make lef-check`, `make logic-check`, `make macro-check` (DRC and LVS of whole
macros), `make macro-vectors-pex` (the vector test on the extracted macro),
`make deps` (tools checked, Debian packages installed), `make unmet` (the
unmet list), `make release` (refused while the unmet list holds a row). `make xcheck` (an independent ngspice cross-check of a
macro's Liberty on its extraction, the 8x8 by default, any size within the decks' limits named by
`XCHECK_NETLIST`: one table, Liberty against measured, fails on any row out of
tolerance; `XCHECK_NETLIST`, `XCHECK_LIB`, `XCHECK_CORNER`), `make xcheck-faults` (view faults
planted in a copy of that Liberty must each fail on their own entry), `make xcheck-test` (their unit
tests); see `benches/xcheck/README.md`. CI runs the three in the stage `xcheck-ci` on the 8x8 tt
post-layout Liberty that the `macro-ci` stage characterizes. `make bench-main` and `make bench-ci`
(benchmarks, not tests: `mk/throughput.mk`) time the main job step by step and `.ci/run` stage by
stage on a clean clone of HEAD pinned to `BENCH_CORES` (default 0,1); `bench-main` then
cross-checks the tt Liberty it wrote.

CI (`.ci/run`) runs `make deps` (checks the machine's tools and installs the
Debian packages the flow uses that the machine notes do not list), `cargo fetch
--locked`, then `make test`, and ends, pass or fail, with the unmet list. It
passes with an empty `HOME`: cargo here is a rustup proxy, so the Makefile and
`.ci/run` set `RUSTUP_HOME=/root/.rustup` where it is unset and `$HOME/.rustup`
does not exist. The stages run in level order: unit and netlist (`unit`,
`probe`), leaf cells (`spec`, `bench-pex-ci`, `drc`, `logic-check`,
`lvs-selftest`, `lvs`, `pex`, `periphery-ci`), arrays (`pattern-ci`,
`block-ci`), macro (`macro-ci`, `macro-check-ci`, `xcheck-ci`), faults (`faults`, every
planted fault in one table).

### The unmet list

`spec/unmet.toml` is the one place where anything may stand unmet: a row for
every figure the project set itself and has not met (`kind = "figure"`), and
for every row, cell and fault of the brief not yet built (`kind = "brief"`:
the sense amplifier, its offset benches, 64x64 tiles signed off, the
dual-port variant), each with its target, what stands today and the make
target that measures it (a test fails if that target does not exist).
`make unmet` prints it under the heading `==== unmet list`, together with
any goal row of `spec/spec.toml` (`goal = true`, the project's own, with the
`make` target that measures it) that the checker found unmet in this build:
such a row goes on the list instead of failing the run, while a brief row
that fails still fails it. `make release` refuses while the list holds a
row; once it is empty it runs the main job and packs its views and datasheet
into `build/release/`.

Every `attile-sram` subcommand, and the DRC/LVS/PEX scripts (through
`scripts/kit_check.sh`), first checks the kit: `PDK` must be `sky130A` and
`$PDK_ROOT/$PDK` must hold the files they read; otherwise they stop, naming
the variable and the path looked for, before anything is written. A `--name`
(or a config file's `name`) may not be a kit name (`sky130_*`) or one of the
compiler's own cell names. The same input gives byte-identical files: GDS
dates are `SOURCE_DATE_EPOCH` when set, else 1970-01-01 00:00:00 UTC.

The lef21 crate (3.0.0-pre.2) writes `MACRO <name> ;`, which its own reader
rejects; `views::lef::write` drops that semicolon where the text is produced.

## Layout of the repository

| path | what |
|---|---|
| `crates/units` | lengths on the 5 nm grid; unitless microns only |
| `crates/tech` | device models and legal sizes, corners, kit paths; sky130 layers (`layers.rs`, checked against the kit's `sky130A.lyp`) and the layout rules with their kit names (`rules.rs`, checked against the KLayout deck) |
| `crates/layout` | layout as code: rectangles on the 5 nm grid, cells with mirrored instances, pins (pin-purpose shape + label), GDS via gds21 |
| `crates/netlist` | circuit model, SPICE writer (computes ad/as/pd/ps/nrd/nrs), reader, hygiene checks |
| `crates/ngspice` | batch ngspice runner that turns quiet failures into errors; at most `JOBS` runs at once, one thread each |
| `crates/cells` | leaf cells, one folder each (`bitcell/{mod,sizing,schematic,layout}.rs`, `tap/`, `array2x2/` the smallest tiled block) |
| `crates/benches` | ngspice benches generated from the compiler's netlists |
| `crates/cli` | the `attile-sram` binary |
| `crates/spec`, `spec/spec.toml` | the specification table (every row with its original figure) and its checker |
| `crates/benches/src/bitcell`, `mk/bench.mk` | bitcell benches at corners and seeded Monte Carlo: `make spec`, `make bench`, `make yield`, `make spec-fault`, `make bench-pex`; see `docs/bitcell-milestone.md` |
| `crates/tiler` | array configuration (rows, cols powers of two 2..64; mux 1, 2 or 4; cols divisible by mux), floorplan of named slots, array schematic; every net named (`wl[r]`, `bl[c]`, `br[c]`, `sel[s]`, `dl[g]`, ...) |
| `crates/benches/src/pattern`, `mk/pattern.mk` | `make compile ROWS= COLS= MUX=`, `make pattern` (corner-word write/read transient, 8x8 and 16x16 at tt/ss/ff, flat and 150 mV bounce), `make pattern-ci`, `make pattern-faults`, `make perf` |
| `tests/cases` | hand-written inputs the tests use |
| `crates/sram`, `crates/cells/src/{dff,logic,ctrl,read_out}`, `mk/macro.mk` | the synchronous 1RW macro (registers, decoders, clock-edge timing, full-swing read path around the tiler's array): `make macro` (`.spice`, `.gds`, `.lef`), `make macro-views` (+ Liberty at four corners on the C-only extraction of its layout, and the `.v` carrying the tt Liberty's clk->dout; no tt Liberty, no `.v`), `make liberty` / `make liberty-ci` (ngspice per corner, read by OpenSTA), `make macro-vectors` / `macro-vectors-ci` (vector file at transistor level vs Icarus), `make macro-vectors-fault`, `make macro-period-fault` (the back-to-back minimum-period check must refuse a 0.4 ns clock); see `docs/macro.md` |
| `crates/views/src/{abstraction,lef,datasheet,liberty_summary}.rs`, `scripts/lef`, `mk/views.mk` | LEF abstract of any layout top cell (written by `compile` beside the GDS, read back by lef21 and checked against the GDS pins; `make lef-check` reads it in OpenROAD with the kit's tech LEF) and `make datasheet` (`build/datasheet/<name>_datasheet.md` from the LEF, spec reports and Liberty files); see `docs/macro.md` |
| `crates/sram/src/layout.rs`, `crates/route`, `crates/cells/src/stick` | the macro's layout: array, logic rows, decoder stacks, supply straps, pins; a met3/met4 maze router with negotiated congestion and spacing kept by construction; one generator for every logic cell; `make macro-check`, `make macro-pex`, `make macro-vectors-pex`, `make logic-check`; see `docs/macro-layout.md`, `docs/logic-cells.md` |
| `tests/fixtures` | lines taken from the course seed by `make fixtures` (`scripts/fixtures.sh`) |
| `scripts/drc`, `mk/drc.mk` | `make drc` (the kit's full KLayout deck `sky130A_mr.drc` with feol/beol/offgrid and floating_met (metal on no via or contact, m1.x .. m5.x) on bitcell, tap and the 2x2 block; every other cell and block the flow checks runs the same `scripts/drc/drc.sh`; fails on any violation, on zero rule categories or on a report without the floating-metal checks; Magic `drc(full)` count beside it, table in `build/reports/drc.txt`), `make drc-faults` (incl. `drc-fault-floating-met`: a met1 square joined to nothing must fail on m1.x), `make layout-png` |
| `crates/tiler/src/{layout,taprule}.rs`, `scripts/signoff`, `mk/signoff.mk` | the block's layout and its latch-up tap rule; `make signoff`, `make signoff-ci`, `make fault-no-taps` |
| `scripts/lvs`, `scripts/pex`, `mk/lvs.mk` | `make lvs` (Magic extraction, netgen with the kit setup, own cells flattened, pass only on a unique match with pins and no property errors), `make pex` (R+C netlist `build/pex/<cell>_pex.spice`, schematic pin order), `make lvs-faults` |
| `benches/xcheck`, `mk/xcheck.mk` | `make xcheck`: plain ngspice decks (templates filled with netlist, corner and one index point) that drive only the macro's ports, their runner and a Liberty parser of their own, sharing no code with `crates/sram`; `make xcheck-faults`, `make xcheck-test` |

Everything generated (netlists, simulation decks and logs, reports) goes under `build/`.

## Layout

`attile-sram gds --cell bitcell|tap|array2x2 --out build/gds` writes
`build/gds/<cell>.gds` (top cell = subckt name); `attile-sram netlist --cell ...
--out build/views` writes the matching reference netlist. The layouts are drawn
from the same sizing as the schematics (`cells::bitcell::BitcellSizing`):
change a W or L and both views change. Every run reads the ports back from the
written GDS and refuses a file whose ports differ from the `.subckt` pin list.
The bitcell's area is printed and written to `build/reports/area.txt` (limit
10 um2). `--plant-fault poly-spacing|bl-br-short|open-net|missized-pulldown|floating-met`
plants a layout fault for the fault tests; use it only with an output dir under
`build/`.

A lone bitcell has no taps: its n-well and substrate are named `vdd`/`vss` by
body pins so the leaf can be checked by LVS, and Magic reports its latch-up
tap-distance rules (LU.2, LU.3, nwell.4), which `make drc` lists but does not
fail on for that cell alone. The 2x2 block tiles the cell without body pins
between two tap columns, so its LVS match proves the taps strap the wells, and it
must be clean in both KLayout and Magic.

### Periphery and whole blocks

The periphery leaf cells are drawn from their own sizing (`crates/cells/src/<cell>/layout.rs`,
shared primitives in `crates/cells/src/draw.rs`), with pins from the cell's one
declared list (checked against the layout by a unit test and on every `gds` run),
pitch-matched to the bitcell (2.69 x 3.17 um):

| cell | size (um) | pitch | taps |
|---|---|---|---|
| `attile_wl_driver` | 2.845 x 3.17 | bitcell row, mirrored with it | the row's tap column (body pins on the lone cell) |
| `attile_precharge` | 2.69 x 2.975 | one column | own n-tap |
| `attile_col_mux1/2/4` | 2.69 / 5.38 / 10.76 x 4.10 / 4.56 / 5.48 | 1/2/4 columns | own p-tap |
| `attile_write_driver` | 2.69 x 6.025 | one column, one per group | own n- and p-tap |

`attile-sram compile` writes `DIR/<name>.gds` and its LEF abstract `DIR/<name>.lef`
beside `DIR/<name>.spice` (`crates/tiler/src/layout.rs`; LEF in `docs/macro.md`): word-line drivers left of the rows, a tap column
before every 8 bitcell columns and after the last, and under the columns the
precharge, column-mux and write-driver rows, whose rails and wells run on across
the tap columns and whose supplies the taps' met2 straps join. Before anything
is written the block passes the compiler's latch-up rule
(`crates/tiler/src/taprule.rs`): every diffusion within 15 um of a tap of its
type, sky130 LU.2 (n-diff to p-tap) and LU.3 (p-diff to n-tap), the value read
from the kit's Magic deck by a test (`tech::rules::LATCHUP_*`). `--plant-fault
no-taps` (output under `build/` only) drops the tap columns; the compile must
then fail naming LU.2/LU.3 and write nothing (`make fault-no-taps`).

`mk/signoff.mk`: `make periphery-check` (each periphery leaf: KLayout full deck,
Magic drc(full), LVS), `make block-check SIGNOFF_SIZES="16:16:4 ..."` (compile,
then DRC and LVS of the whole block, own cells flattened), `make block-pex`,
`make signoff` (leaves, 8x8 mux 2 and 16x16 mux 4 DRC+LVS+PEX, the pattern
tests, the no-taps fault), `make signoff-ci` (the CI stages `periphery-ci`, the leaves, and `block-ci`,
the 16x16; the no-taps fault runs in the `faults` stage). Step times go to `build/reports/signoff_times.txt`.
`mk/logic.mk`: `make logic-check` (the macro's logic cells, all drawn by one
generator: DRC, LVS, and an abutted row; see docs/logic-cells.md).
The block names the nets the benches probe with non-port labels (`x<bit>.q`,
`x<bit>.qb` on li1, `bl[c]`/`br[c]` on met2, `wl[r]` on met1), so the extracted
netlist is probed exactly as the schematic: `make pattern-pex` runs the pattern
test on the R+C netlists from `make block-pex` (8x8 at tt/ss/ff flat and bounce,
16x16 short at tt).

## Netlist hygiene

`attile-sram check FILE...` and every netlist the compiler writes abort on: an
invented `net<N>` name, `IS MISSING`, a non-port net with one connection
(floating gate), a subcircuit pin order that differs from the cell's declared
pins, an undefined subcircuit or unknown model, a unit suffix on W/L, or a size
outside the kit's model bins.
