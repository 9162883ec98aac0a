# attile-sram

An SRAM array compiler in Rust for the SkyWater sky130A open PDK: its own
netlister, bitcell, periphery and tiler, with every figure proven by ngspice,
KLayout DRC and Magic/netgen LVS.

On a fresh machine of this kind (ngspice, Magic, Netgen, KLayout, cargo and the
PDK at `$PDK_ROOT`):

```sh
make          # main job: build the compiler, write the default views and reports into build/
make test     # the tests CI runs
```

## Layout of the repository

| path | what |
|---|---|
| `crates/units` | lengths on the 5 nm grid; unitless microns only |
| `crates/tech` | device models and legal sizes, corners, kit paths |
| `crates/netlist` | circuit model, SPICE writer (computes ad/as/pd/ps/nrd/nrs), reader, hygiene checks |
| `crates/ngspice` | batch ngspice runner that turns quiet failures into errors |
| `crates/cells` | leaf cells, one folder each (`bitcell/{mod,sizing,schematic}.rs`) |
| `crates/benches` | ngspice benches generated from the compiler's netlists |
| `crates/cli` | the `attile-sram` binary |
| `tests/cases` | hand-written inputs the tests use |
| `tests/fixtures` | lines taken from the course seed by `make fixtures` (`scripts/fixtures.sh`) |
| `scripts/lvs`, `scripts/pex`, `mk/lvs.mk` | `make lvs` (Magic extraction, netgen with the kit setup, own cells flattened, pass only on a unique match with pins and no property errors), `make pex` (R+C netlist `build/pex/<cell>_pex.spice`, schematic pin order), `make lvs-faults` |

Everything generated (netlists, simulation decks and logs, reports) goes under `build/`.

## Netlist hygiene

`attile-sram check FILE...` and every netlist the compiler writes abort on: an
invented `net<N>` name, `IS MISSING`, a non-port net with one connection
(floating gate), a subcircuit pin order that differs from the cell's declared
pins, an undefined subcircuit or unknown model, a unit suffix on W/L, or a size
outside the kit's model bins.
