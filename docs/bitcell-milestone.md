# Bitcell milestone (issue 3)

The first release is one 6T bitcell whose margins are measured at corners and
under seeded mismatch, and held by `make spec` against `spec/spec.toml` (the
one source of every specification row and its original figure).

Reproduce: `make spec` (short form, 40-run Monte Carlo, CI), `make bench`
(full corner grid), `make yield` (1000 runs), `make spec-fault` (the planted
cell-ratio-1 fault must fail the read SNM row), `make bitline-fault` (the
planted missing access device must fail the bitline row), `make block-ci`
(the column wire figures against the extraction). Reports:
`build/reports/bitcell_*.txt`, `spec.json`, plots `build/reports/*.png`.

## Sizing (`crates/cells/src/bitcell/sizing.rs`)

| device | W/L (um) | why |
|---|---|---|
| pull-down nfet_01v8 | 0.84 / 0.15 | cell ratio 2: read stability |
| access nfet_01v8 | 0.42 / 0.15 | near-minimum: read current and writability |
| pull-up pfet_01v8 | 0.42 / 0.35 | long channel: leakage (below) and a weak load eases writing |

Every device nf=1; cell ratio 2.0 and pull-up ratio 0.43 are computed from the
sizes. The layout drawn from the same struct is 2.69 x 3.17 um = 8.53 um2
(limit 10 um2, ordinary logic rules).

Why L = 0.35 for the pull-up: measured off-current at ff 85 C 1.98 V, W=0.42:
pfet 13.2 nA at L=0.15, 3.2 nA at 0.18, 91 pA at 0.25, 9.5 pA at 0.35 (the
short pfet's threshold rolls off); nfet 27 pA at L=0.15. A minimum pull-up
alone would break the 1 nA per-cell leakage limit 13 times over.

## Hand analysis: the model

An alpha-power law (Sakurai-Newton) fitted to the cell's own devices,
measured in every corner deck (`crates/benches/src/bitcell/hand.rs`):
Id,sat = K (Vgs - VT)^alpha from Id at Vgs = VDD, 0.75 VDD, 0.5 VDD
(Vds = VDD) gives VT, alpha, K; one linear point (Vds = 0.1 V) gives Vdsat.
Body effect and channel-length modulation are left out. The half-cell
transfer curves are solved from Kirchhoff's law at each input voltage and
reduced by the same largest-square code as the simulated curves; the write
trip is the bitline voltage at which the access device sinks the pull-up's
current with q at the other half's trip point. The tool prints these beside
the simulated figures (columns `hand:`). At tt 27 C 1.8 V:

| figure | hand | simulated |
|---|---|---|
| hold SNM | 772 mV | 679 mV |
| read SNM | 511 mV | 388 mV |
| write trip | 707 mV | 721 mV |

The hand read SNM is high by ~120 mV: with q at 0.1-0.3 V in a read, the
access device's source rises and the body effect (left out) weakens it less
than the pull-down's drain-induced barrier lowering strengthens the
pull-down's competitor; the square-law-like Vdsat also overstates the
pull-down's linear-region conductance. The hand model ranks sizings and
corners correctly (it is used for that, not for sign-off).

## What each row means, and where it is worst (measured)

Which section is which is measured, not read from its name: at 27 C 1.8 V the
access nfet and pull-up pfet saturation currents against tt are
`sf`: nfet 1.27x, pfet 0.67x, i.e. **`sf` is fast-n/slow-p**; `fs`: nfet
0.74x, pfet 1.31x, **slow-n/fast-p**; ss 0.76x/0.70x; ff 1.25x/1.29x. The tool
prints this table on every run.

- **VDD 1.62-1.98 V**: every row runs at 1.62, 1.8 and 1.98 V; the checker
  fails if any of the three supplies is missing.
- **Hold SNM >= 300 mV**: the noise a standby cell tolerates. Worst hot and
  at low supply on fast-n/slow-p (`sf` 85 C 1.62 V: 532 mV).
- **Read SNM** (>= 150 mV at tt, >= 80 mV at ss cold): the cell's stability
  while its word line is high and both bitlines sit at VDD. Worst on the
  fast-n/slow-p section at low supply (a strong access device against a
  weak pfet holding the high node), hot more than cold (`sf` 85 C 1.62 V:
  255 mV nominal; -40 C: 311 mV). The tt row holds at tt 1.62/1.8/1.98 V; the
  80 mV row holds at `ss`, `sf`, `fs` -40 C 1.62 V and at `sf` 85 C 1.62 V.
- **Write trip >= 300 mV**: bitline voltage at which a cell holding 1 flips
  with its word line high (bitline ramped over 40 ns, quasi-static). Worst
  with a slow nfet access and fast pfet (`fs`, cold, 1.62 V).
- **Bitline differential >= 100 mV at 2 ns, 16 rows** (`make spec`; bench in
  `crates/benches/src/bitcell/column.rs`): the column as the tiler builds
  it, the 16-row mux-4 array of one data bit (`tiler` 16x4 m4: word-line
  drivers, 64 cells, precharge, column mux, write driver) with the macro's
  read-path cell on `dl`/`dlb` (its data-line precharge on `pchb`, `rden`
  high). Bench sources drive only `pchb`, `wlin`, `sel`, `wen`, `din`,
  `rden` and the supplies. Row 0 of column 0 reads a 0 (bl falls); rows
  1-15 hold the opposite, so their access devices leak on br. The figure is
  br - bl 2 ns after `wl[0]` crosses VDD/2 (the macro has no sense
  amplifier yet), with the time from that midpoint to 100 mV (t100) at
  steps of 1 ps or finer: the parse fails if the widest step the solver took
  over the event is above t100/10.
  Wire, from the extracted 16x16 mux-4 block (`spec/column_wire.toml`, the
  largest net of each kind): bitline 1.53 fF per cell (bl[8] 24.40 fF / 16),
  data line 10.71 fF, word line 1.33 fF per cell. With the junctions the
  bitline carries 30.2-31.2 fF, 80 % of it wire (the old bench's bitline,
  16 junctions and a 0.1 fF/um estimate, moved 1820 mV by 2 ns at tt 1.8 V,
  with t100 4-27 ps taken at 25 ps steps). `make block-ci` re-measures the wire
  (`attile-sram column-wire`) and fails if a committed figure is more than
  2 % below the extraction (optimistic) or more than 10 % above it (stale; a
  10 % heavier wire lengthens t100 by about 8 %, the safe side).
  Measured at the row's corners (schematic cell):

  | corner | br - bl at 2 ns (mV) | t100 (ps) | charge estimate (ps) | ratio | C x 0.1 V / I(VDD) (ps) | C (fF) | I_read (uA) |
  |---|---|---|---|---|---|---|---|
  | tt 27 C 1.8 V | 1839 | 35.1 | 35.0 | 1.004 | 19.8 | 30.6 | 154 |
  | ss -40 C 1.62 V | 1646 | 73.9 | 74.0 | 1.000 | 32.7 | 31.0 | 95 |
  | ff 85 C 1.98 V | 2023 | 21.7 | 21.5 | 1.010 | 14.1 | 30.3 | 215 |
  | sf -40 C 1.62 V | 1650 | 38.0 | 37.9 | 1.001 | 16.4 | 30.2 | 184 |
  | fs -40 C 1.62 V | 1645 | 57.4 | 57.5 | 0.997 | 34.9 | 31.0 | 89 |

  Over all 16 points of the short form: 1604-2028 mV, t100 21.7-73.9 ps.
  The bitline reaches ground; br sits 30-50 mV above VDD after the
  precharge devices switch off and the word line rises (both couple into
  it), so at 1.98 V the difference exceeds the supply. The row passes by a
  wide margin: 2 ns is 27-92 times t100.
  Second method (charge): C is the charge the held bitline takes per volt
  while its source ramps 50 mV down and back at 100 mV/ns (precharge off,
  word lines low, br held too); the read current I(V_wl) is taken while
  `wl[0]` is forced up over 5 ns with bl held 50 mV below VDD. The estimate
  is the time the integral of I(V_wl(t)) along the transient's word line
  takes to reach C x 0.1 V. Transient over estimate: 0.991-1.010 at all
  16 points; 1.022-1.033 at tt with the extracted cell. The tolerance is
  0.90-1.11 (`column::BITLINE_T100`, `column::check`): a factor 2, the wrong
  side, or another corner's current (I_read spans 71-219 uA) fall far
  outside. The plain C x 0.1 V / I(VDD) is 1.5-2.3x short of the
  transient, because the word line is still rising while the bitline moves
  its first 100 mV (it is at 80-99 % of VDD by then). Both measurements are
  quasi-static transients on the same circuit, not DC/AC analyses: below
  about 0 C ngspice's operating point of this circuit falls back to gmin
  stepping, which drops the cells' nodesets and puts every cell on its
  metastable point (q = qb = 0.58 V at sf -40 C 1.62 V); a transient
  starts from the `.ic` states at every corner.
  Planted faults: with the read cell's bl-side access device left out (the
  cell netlist written under `build/faults` from the sizing; `make
  bitline-fault`, tt only) the row fails with 1.0 mV at 1.8 V (0.9 mV at
  1.62 V, 1.1 mV at 1.98 V). A bitline load ten times its own (`make
  bitline-load-fault`, every corner) does not fail it: 444 mV at the worst
  point (fs 85 C 1.62 V), 581 mV at ss -40 C 1.62 V, with t100 150-459 ps
  (ratio 0.994-0.998). The row catches a cell that does not read, not a
  slow bitline; t100 carries the speed, and no row limits it yet.
  Not in the bench: the word line spans the 4 columns of one mux group
  (a 16-column macro's is heavier and rises later), the data lines carry
  the array's wire but not the macro's routing to the read-path cell, and
  the wire is lumped to ground with no resistance.
- **Leakage <= 1 nA per cell at ff 85 C**: supply plus both precharged
  bitlines, word line low, both stored values (the larger is reported).
  Worst at ff / sf 85 C 1.98 V.
- **Area <= 10 um2**: the layout generated from the sizing.
- **Read SNM fall <= 30 % under droop and bounce**: the read butterfly with
  the array's supply 150 mV low and its ground 150 mV high. The word line
  droops with the cell, because the compiled block powers its word-line
  drivers from the same vdd/vss as the cells (the tiler places them beside
  the rows on the block's rails); the bitlines stay at the clean VDD, the
  charge they were precharged to before the event (the harsher case for the
  access device). The event lasts 1 ns; the storage
  nodes settle in tens of ps (1-2 fF against tens of uA), so the cell tracks
  the event quasi-statically and the DC butterfly at the bottom of the droop
  is its worst point. A transient bench also applies the 1 ns pulse during a
  read and checks the cell keeps its value (`bounce_peak_mv`, `bounce_held`).
  Worst at low supply, where 300 mV is the largest fraction of the rail.
- **Data retention voltage** (reported, no row): the supply at which the hold
  SNM falls to 25 mV (about kT/q), from hold butterflies at 0.3 down to 0.05 V.

## How the read SNM limit is applied to a memory

A memory fails if its weakest cell fails, so the limit applies to the tail of
the cell population, not to the nominal cell. The kit's `*_mm` sections draw
per-device mismatch (VT, tox, voff scaled by 1/sqrt(WL)); measured sigma of
the read SNM is 10-16 mV. The compiler targets arrays up to the Mbit class:
a 1 Mbit array at 99.9 % yield needs a per-cell failure rate near 1e-9, a
one-sided 6 sigma. So the read rows check **mean - 6 sigma95**, where
sigma95 is the 95 % upper confidence bound on sigma from the n seeded runs
(chi-square, Wilson-Hilferty: x1.23 for 40 runs, x1.04 for 1000): 40 runs
know sigma only to about +-11 %, and the check must not pass on a lucky draw.

Measured (40 runs, seed 1): the signed-off cell at `sf` -40 C 1.62 V has
mean 301.9 mV, sigma 11.3 mV; its mean - 6 sigma95 = 218 mV passes 80 mV.
The planted fault (pull-down narrowed to the access device's W/L, cell ratio
1, built from the sizing struct; `make spec-fault`) has there mean 174.9 mV,
sigma 15.9 mV: its mean passes both the 80 mV and the 150 mV figure, but its
mean - 6 sigma95 = 57 mV fails `read_snm_ss_cold`; at tt 27 C 1.8 V its mean
261.4 mV, sigma 15.5 mV give 147 mV and fail `read_snm_tt` (also at 1.62 and
1.98 V: 143 mV). The signed-off cell at tt: mean 378 mV, sigma 11.5 mV. The nominal read SNM cannot
catch a ratio-1 cell in this kit (VT is high against 1.8 V, so even ratio 1
keeps ~300 mV at tt); its mismatch tail can. No limit was revised.

## Measured (short form, `make spec`, schematic, seed 1)

```

```

(DRV is measured once per section deck, at its first point; after the
retention sweep was extended to 0.6 V the fast-n/slow-p section reads
351 mV at 27 C, where the table above still shows the earlier sweep's gap.)

```
Monte Carlo (per-device mismatch, *_mm sections), mV:
corner            seed figure     mean   sigma      min mean-3sigma mean-6sigma
ss:-40:1.62          1   hold    643.5   12.55    611.9       605.8       568.2   (n = 40)
ss:-40:1.62          1   read    393.4   10.54    367.5       361.8       330.2   (n = 40)
fs:-40:1.62          1   hold    701.3   10.98    674.2       668.3       635.4   (n = 40)
fs:-40:1.62          1   read    425.6    9.64    401.8       396.7       367.8   (n = 40)
sf:-40:1.62          1   hold    546.0   12.61    516.0       508.2       470.3   (n = 40)
sf:-40:1.62          1   read    301.5   11.29    273.9       267.6       233.7   (n = 40)
tt:27:1.8            1   hold    670.0   11.44    644.0       635.7       601.3   (n = 40)
tt:27:1.8            1   read    378.0   11.56    349.2       343.3       308.6   (n = 40)
tt:27:1.62           1   hold    620.2   11.82    593.2       584.7       549.3   (n = 40)
tt:27:1.62           1   read    349.0   11.47    320.7       314.6       280.2   (n = 40)
tt:27:1.98           1   hold    709.0   10.37    685.6       677.9       646.7   (n = 40)
tt:27:1.98           1   read    399.8   11.48    370.9       365.3       330.9   (n = 40)
```

1000 runs per corner (`make yield` form, one ngspice process per corner,
8.7 min for a one-point deck and 16 min for the three-point tt deck on the
loaded machine), read SNM: tt 27 C 1.8 V mean 379.1, sigma 10.01, min
336.8, mean - 6 sigma95 316.7 mV; sf -40 C 1.62 V mean 302.8, sigma 9.88,
min 262.3, mean - 6 sigma95 241.2 mV; ss -40 C 1.62 V 394.2 / 9.44 / 358.5;
fs -40 C 1.62 V 426.2 / 9.11 / 395.4. The 40-run sigmas agree within 15 %.

The same seed reproduces every cell exactly in a second process, seed 2 draws
different cells, and the cells of one run differ (sigma ~10 mV): the `_mm`
mismatch is drawn per instance. The short stage (5 corner decks + 5
transient decks + 6 Monte Carlo decks) took 6 min wall, 11.7 min CPU on this
8-core machine while other helpers' simulations loaded it (load ~50).

## Open findings

- The bounce row depends on where the word-line driver sits. With the word
  line on the block's own rails, as compiled, it passes everywhere; the
  tightest points (short form, schematic) are sf -40 C 1.62 V 27.7 % and
  ss -40 C 1.62 V 23.2 % (tt 1.8 V 15.0 %). An earlier form of the bench
  held the word line at the clean supply, which models a word-line driver on
  a different, quiet supply; that form failed at 1.62 V (tt 34.5 %, ss -40 C
  36.8 %, sf -40 C 42.1 %, sf 85 C 36.5 %, fs -40 C 34.2 %, ff 85 C 32.2 %)
  because the word line then overdrives the access device of a cell whose
  rails collapsed by 300 mV. The limit is not revised; the consequence is a
  design rule: word-line drivers must share the array's local supply, which
  the tiler guarantees. A user who drives word lines from another supply
  domain does not get this margin.

## Post-layout hook

Every bench takes the cell from a file: `attile-sram bench --bitcell-netlist
FILE` where FILE defines `.subckt attile_bitcell bl br wl vdd vss` (parasitic
R/C elements and extracted device names allowed) and keeps the storage nodes
named `q` and `qb` (the benches force and read them by hierarchical name).
`make bench-pex` runs on `build/pex/attile_bitcell_pex.spice` and
`attile-sram spec --post-layout FIGS.json` prints the post-layout column.
`make bench-netlist` exercises the hook now with the schematic written to a
file (identical figures). An extractor that names the storage nodes
otherwise is mapped with `--storage-nodes NAME_Q,NAME_QB`; on the Magic R+C
extraction of 02:41 (`a_110_132.n0,a_171_430.n0`, 4 min for the corner decks)
every corner row moved by a few percent (tt 1.8 V: hold 716 vs 678 mV, read
404 vs 388 mV, write trip 725 vs 721 mV, bounce fall 28.5 vs 26.9 %; note that
run still added the wire estimate on top of the extracted bitline C). The
column bench on the extracted cell takes the cell's own bitline wire (its
caps file, 0.80 fF) off the block's 1.53 fF per cell (`--cell-caps`, as
`make bench-pex` does): at tt 1.8 V 1768 mV, t100 43.2 ps (schematic 35.1),
C 30.3 fF, I_read 144 uA, ratio 1.027.
