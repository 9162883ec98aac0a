# Periphery, tiler and the pattern test

## Leaf cells (schematic; sizes in `crates/cells/src/<cell>/sizing.rs`, L = 0.15 um throughout)

| cell | pins | devices |
|---|---|---|
| `attile_wl_driver` | a wl vdd vss | two-stage buffer: P 0.84 / N 0.42, then P 2.52 / N 1.26 (nf = 2) |
| `attile_precharge` | bl br pchb vdd | P 0.84 bl->vdd, P 0.84 br->vdd, P 0.42 equalize bl-br, gate pchb (active low) |
| `attile_write_driver` | din wen dl dlb vdd vss | inverter P 0.84 / N 0.42 for dinb; two-high N 1.68 stacks: (dinb, wen) pull dl, (din, wen) pull dlb |
| `attile_col_mux{1,2,4}` | bl0 br0 .. sel0 .. dl dlb vss | per way N 1.26 pass gates bl<i>->dl, br<i>->dlb on sel<i> |

## Array (crates/tiler)

Supported: rows and cols powers of two from 2 to 64, mux 1, 2 or 4, cols divisible
by mux; anything else is refused naming the field. One word line driver per row,
one precharge per column, one mux and one write driver per column group
(data bit). Ports: `wlin[r] pchb wen sel[s] din[g] dl[g] dlb[g] vdd vss`;
internal nets `wl[r] bl[c] br[c]`. Column `c = g*mux + s`.

## Pattern test (crates/benches/src/pattern)

Per corner word (row 0 and the last row, crossed with mux select 0 and the last;
the short form keeps the two diagonal words): write data, read, write its
inverse, read. Word k carries an alternating pattern shifted by k. Cells start
in a checkerboard set by `.ic` on every `q`/`qb`. Cycle 4 ns: precharge 1.5 ns,
word line 2 ns; sense 1 ns after the word-line input rises.

Pass: every read bit's `v(bl)-v(br)` at sense time has the stored bit's sign
and at least 100 mV; every cell never written keeps its value over the whole run
(`q` never crosses mid-supply); every written cell ends with its last write.
Bounce variant: vdd droops 150 mV and vss rises 150 mV for 1 ns (100 ps edges)
from the word-line rise of every read and write; the drivers stay on the quiet ground.

Measured (`make pattern`; smallest bitline differential in the stored direction at sense time):

| array | corner | flat | bounce | upsets |
|---|---|---|---|---|
| 8x8 mux 2 | tt 27 C 1.8 V | 1969 mV | 1884 mV | 0 |
| 8x8 mux 2 | ss -40 C 1.62 V | 1743 mV | 1668 mV | 0 |
| 8x8 mux 2 | ff 125 C 1.98 V | 2061 mV | 1904 mV | 0 |
| 16x16 mux 4 | tt | 1916 mV | 1871 mV | 0 |
| 16x16 mux 4 | ss -40 C 1.62 V | 1700 mV | 1488 mV | 0 |
| 16x16 mux 4 | ff 125 C 1.98 V | 2063 mV | 1935 mV | 0 |

The bitlines of these short arrays swing fully within 1 ns, so the differential
is near the supply; the floating bitline rises above vdd by the word-line and
precharge-gate coupling (up to about 2.03 V at tt), which is why it can exceed 1.8 V.

Run times (one ngspice process each, ~15 s of it loading the models): 8x8 full
pattern 23-25 s, 16x16 short 36-45 s on an unloaded core. `make pattern-ci`
runs its 10 processes at most `JOBS` at once: `scripts/pattern/parallel.sh`
gives its three commands min(JOBS, 3) lanes and splits JOBS between them, and
each command's runs queue on the ngspice limiter (`ngspice::run`). With
`JOBS=2` (2026-12-17, on the shared 8-core machine, load 2-12), two lanes of
one process took 130 and 135 s, the three commands one after another at two
each 139 and 152 s; `JOBS=2 make pattern-ci` then took 147 s with at most 2
ngspice processes at any time (`pgrep -x ngspice`, sampled every second).

## Compile cost (`make perf`)

`scripts/pattern/perf.sh` compiles 8x8 to 64x64 (mux 2, netlist and GDS) and
fails when the instructions executed (`valgrind --tool=callgrind`, a count
that the machine's load does not move) grow more than 24x from 16x16 to
64x64, 16x the cells: the cost may grow at most 1.5x faster than the cells.
Wall time and peak RSS are printed beside it, not checked. Measured
(2026-12-17, `JOBS=2 make perf`, 16 s in all):

| size | cells | instructions | wall (ms) | peak RSS (KB) |
|---|---|---|---|---|
| 8x8 | 64 | 25,786,609 | 51 | 6016 |
| 16x16 | 256 | 65,276,923 | 70 | 7148 |
| 32x32 | 1024 | 214,848,234 | 207 | 12360 |
| 64x64 | 4096 | 800,161,614 | 710 | 30812 |

64x64 / 16x16: 12.26x the instructions (limit 24), 10.1x the wall time.
Repeated runs differ in the count by up to 0.3 %.

Planted faults (`make pattern-faults`, 4x4 array): `flip-cell` (a cell outside
the tested words stored inverted) is reported as `cell row 2 col 1: ends at ...`;
`wrong-write` (first write drives bit 0 inverted) as `read (op 1) row 0 col 0:
expected 0, bitline differential <positive> mV`.

## The whole sign-off, one run

`make signoff` on a clean clone of commit f970b5f (2026-12-16, 05:55 to 08:48
UTC, on 6 cores of a machine loaded 20 to 90 by other jobs) passed every step:
the six periphery leaves (KLayout 0, LVS unique match) and their PEX; 8x8 mux 2
and 16x16 mux 4 blocks DRC (KLayout 0, Magic 0), LVS (26 and 36 pins, no
property errors) and PEX; the no-taps fault; the schematic pattern tests (8x8
and 16x16 at tt/ss/ff, flat and 150 mV bounce, 0 wrong reads, 0 cells changed,
smallest differential 1238 mV) and the extracted ones: 8x8 at tt/ss/ff flat and
bounce (smallest differential 655 mV, ss -40 C bounce) and 16x16 short at tt
(1318 mV), 0 wrong reads and 0 cells changed in each. Step times:
`build/reports/signoff_times.txt` of that run (the extracted 16x16 run alone
took 4650 s).
