# The synchronous 1RW macro (issue 6, items 1, 3 and the Liberty/Verilog consumer tests)

`attile-sram macro --rows R --cols C --mux M --out DIR` writes `DIR/<name>.spice`
(the macro at transistor level, read back through the hygiene check with every
cell's declared pins); with `--liberty` also `DIR/<name>__<corner>.lib` for the
four standard corners (or those named by `--corner`), each measured by ngspice
on that netlist and read by OpenSTA before it lands, and, when `tt_025C_1v80` is
among them, `DIR/<name>.v` (behavioural Verilog, same ports) carrying that
Liberty's clk->dout (below). Without a tt characterization in the same compile
it writes no `.v` and prints one line saying so: a missing view, not an
optimistic one. `make macro` therefore gives no `.v`; `make macro-views` (the
main job) does.
Code: `crates/sram` (assembly, benches, characterization, OpenSTA check),
leaf cells `crates/cells/src/{dff,logic,ctrl,read_out}`, the array from the
tiler unchanged. Make targets in `mk/macro.mk`.

## Pins

`clk ce we addr[0..A-1] din[0..W-1] dout[0..W-1] vdd vss` in that order
(`views::MacroInterface`: words = rows x mux, W = cols / mux). Address bits
`0..log2(mux)-1` pick the column way, the rest the row.

## Architecture and timing

All timing comes from the clock's two edges; the only delay is an inverter
chain in the control cell (transistors, tracks the logic it guards).

| block | cell | what it does |
|---|---|---|
| input registers | `attile_dff` (one per `ce`, `we`, `addr[i]`, `din[j]`) | positive-edge TG master-slave flip-flop with C2MOS feedback and its own clock inverters |
| clock buffer, timing | `attile_ctrl` | `clkq` = buffered clock to the registers; `clkd` = `clkq` through 4 long-channel inverters; `wlen = clkq & clkd & ce_q` (word lines open after the registers and predecoders have settled, close at the falling edge); `wen = wlen & we_q`; `pchb = !(clkq OR clkd)` (bitline and data-line precharge starts at the delayed falling edge, after the word line closed); `rden = ce_q & !we_q` |
| row decoder | `attile_and2_x2` predecoders (2-bit groups, a lone odd bit uses the register's true/complement), `attile_and<k>_x1` per row (k = groups + `wlen`) | drives the tiler's `wlin[r]` into its word-line drivers |
| column select | `attile_and<k>_x4`: `sel[s] = (column bits == s) & ce_q` | the tiler's column mux |
| write | tiler's write drivers on `din_q[j]`, enabled by `wen` | |
| read path | `attile_read_out` per data bit | data-line precharge/equalize (the NMOS mux cannot pass a full high), two skewed inverters (1.68/0.42 um, trip point measured) on `dl` and `dlb`; whichever data line falls sets or resets a keeper latch through stacks gated by `rden`; two-stage output buffer to `dout`. Dual rail: `dout` changes once per read and holds through writes, idle cycles and precharge. No sense amplifier. |

Behaviour as the Verilog model: a write does not change `dout`; an idle cycle
(`ce=0`) holds it; a read shows the word after clk->dout.

The Verilog carries that latency (`crates/views/src/verilog.rs`): at a read edge
`dout` goes to X at once and shows the word read at that edge `CLK_TO_DOUT` ns
later, unless another read (or a cycle of unknown `ce`/`we`) came in between,
which keeps X until its own `CLK_TO_DOUT`; a write or idle cycle in between
does not cancel a pending read. `CLK_TO_DOUT` is a `parameter real` of the
module (overridable), written as the largest `cell_rise`/`cell_fall` of the tt
Liberty of the same compile over all its slews and loads, rounded up to 1 ps;
the file's header names that Liberty. On the extracted layout clk->dout at tt
(2.988 ns on the 8x8, 3.182 ns on the 16x16 at the first slew and load, see
"Measured") is longer than the minimum period: at that period the word
arrives a cycle later than a zero-delay model showed, and an RTL simulation
that samples too early now sees X.

## Read-path margin (no sense amplifier)

Every read of a vector run measures, on each data bit, the lowest level of the
data line that must stay high and the lowest level of the line that must fall,
over the clock-high phase; a lone read-path cell in the same deck has its
sense inverter's trip point swept (DC). The run fails if either margin is not
positive. Figures: see "Measured".

## Tests

- `make macro-vectors-ci` (CI): `tests/cases/macro/smoke_8x8.vec` on 8x8 at
  tt 25 C 1.8 V, ss -40 C 1.62 V, ff -40 C 1.98 V (in parallel), and
  `tests/cases/macro/short_16x16_m2.vec` on 16x16 mux 2 at tt. The same vector
  file runs on the behavioural Verilog under Icarus, on the transistor bench's
  clock; `--liberty` (here liberty-ci's `attile_sram_8x8_m1__tt_025C_1v80.lib`)
  gives the model's clk->dout L, and without it L is the time after the edge
  at which the transistor bench samples dout (3/4 period; the run's log line
  says which). Icarus samples every read twice: 1 ps before L (must be all X,
  else the run fails: the model gives the word too early) and at the transistor
  bench's sample time (L later than that is refused). The late samples must
  match the reference model, and each corner's transistor-level dout (sampled a quarter
  period after the falling edge, each bit below 20 % or above 80 % of VDD)
  must equal Icarus on every cycle where Icarus's dout is known.
- `make macro-vectors-fault`: bit 0's read path wired to its data lines the
  wrong way round; the vector test must fail.
- `make macro-vectors`: a generated pattern (every word written and read back,
  idle cycles with ignored writes, inverse data at the corner words) on 8x8
  mux 1 and 2 and 16x16 mux 2 at the three corners; each size's model carries
  the clk->dout of the main job's tt Liberty of that size in `build/macro`
  where it exists.
- `make liberty-ci` (CI): 8x8 through LVS and C-only extraction, its extracted
  netlist characterized at 1 slew (0.05 ns) x 2 loads, tt (four ngspice processes:
  delay, read constraints, write constraints, period; then the back-to-back
  period run beside read and write). `check_monotonic` must pass and OpenSTA must read each
  file, link it in a wrapper, report clk -> `u_mem/dout[0]` with the arrival
  growing with load, and a setup check at `u_mem/din[0]`.
- `make macro-views` (the main job's Liberty): the datasheet form (2 slews x 3
  loads) of the default macro on its C-only extraction, four corners;
  `make liberty`: the full form (4 x 4 tables, finer bisection), same netlist;
  `make liberty-pex LIBERTY_PEX=rc`: any form on the R+C extraction instead;
  `make liberty-schematic`: the datasheet form on the schematic, to compare.

## How each Liberty figure is measured

The netlist is the layout's where there is one: `make macro-views`,
`make liberty` and `make liberty-ci` run the macro's GDS through LVS
(`scripts/lvs/run.sh`, unique match required), extract it with capacitance
only (`PEX=c scripts/pex/run.sh`: Magic, the top cell flattened, every net
one node with its wire, coupling and substrate capacitance; coupling
capacitors under 0.1 fF and all capacitors to vss lumped into one to vss per
net, so each net keeps its total), and characterize that netlist in place of
the schematic's (`attile-sram macro --liberty --netlist FILE`; the extracted
`.subckt` must have the macro's name and ports in order). Wire resistance is
left out by default: the 8x8's R+C netlist has 24,796 resistors and its
8-cycle vector run took 18.7 CPU-min (`docs/macro-layout.md`), too slow for
the hundreds of bisection runs of a four-corner characterization.
`LIBERTY_PEX=rc` characterizes the R+C extraction instead; the two are
compared under "Measured" (Magic's R+C extraction also counts coupling
capacitance twice, so that comparison bounds what R adds from above).
The Liberty's `comment` names the netlist (an extraction with resistors in it
is the R+C one), and the datasheet quotes it.

The decks' time windows come from a first run per corner, the scout: one
read and one write with the clock high for 16 ns, which measures the
nominal clk->dout and clock-to-cell times. The clock high of every test that
does not bisect it is 1.5x the slower of the two, rounded up to 0.5 ns and
never under 4 ns (the fixed window every schematic corner fitted in). The
setup/hold range, the minimum-low bound and the wait after a minimum-high
test scale with it, and each bisection takes `ceil(log2(scale))` more steps,
so its resolution is never coarser than at 4 ns. The log line `liberty:
<corner> scout: read .. ns, write .. ns; the decks hold the clock high .. ns`
and the Liberty header give the window.

Memory is preset by `.ic` (word = all ones on odd address parity, else
zeros; the dout latches start at 0), so flipping one address bit flips the
read data. The layout labels the storage nodes and the latch nodes with their
schematic names (`docs/macro-layout.md`), so the same `.ic` lines reach the
extracted netlist.

Every transient except leakage's starts from that state with `uic`: the
operating point with the 16x16's 528 preset nodes took 45 s per run (3 s
without them), more than most transients after it. Nodes not preset start at
0 V and settle in about 0.1 ns (the supply node is preset to VDD: from 0 V it
coupled up to 0.84 V into the cells storing 0; preset, array cells move at
most 11 mV); crossings are counted from 1 ns on. clk->dout agrees within
0.3 % with the operating-point start (tt 16x16 schematic: 1.8031 against
1.8077 ns rise, 1.3895 against 1.3915 ns fall). Delay and transition runs take
at most 10 ps steps (5 ps gives 1.3674 / 0.0174 ns clk->dout fall / fall
transition, 10 ps 1.3685 / 0.0178 ns, 40 ps 1.3895 / 0.0455 ns, where the
transition even fell with load). The pass/fail runs (bisections, the
back-to-back run) let the step grow to 100 ps where nothing moves, with
ngspice's truncation-error tolerance `trtol` at 1 instead of 7 so the edges
keep short steps; the scout and the pin-charge runs keep 40 ps and `trtol`
7, under which they were first measured (`crates/sram/src/liberty/deck.rs`;
what this changed is under "Simulation throughput" below). Every macro deck
solves with ngspice's KLU solver (`.options klu`), which gives the same
figures as the default solver to every printed digit.

- clk->dout rise/fall and dout 20-80 % transition: one 2-cycle transient per
  (clock slew, dout load): read a word of ones, then a word of zeros; each
  table entry is the slowest of the dout bits (the Liberty has one table for
  the bus). The header declares the thresholds the decks use: delays 50 % to
  50 %, transitions (and every slew index) 20 % to 80 %, no slew derating.
- setup / hold of `addr` (top row bit), `ce`, `we` and `din[0]`: a bisection per pin slew on the pin's 50 % time relative to the
  clock's (range -0.6..1.0 ns, scaled with the clock-high window, 8 halvings
  at the 8x8's 5 ns window: 7.8 ps), for each edge of the pin on its own:
  `rise_constraint` is the pin rising, `fall_constraint` the pin falling
  (`crates/sram/src/liberty/constraints.rs`). Setup: the pin's new value must
  be captured; hold: its old one. A read passes when every dout bit has
  reached the word's data within 110 % of the nominal clk->dout of that data
  (10 % push-out; the nominal, from the scout, is the slowest bit's, reads of
  ones and of zeros measured apart), with the dout latches preset to the
  opposite data so every bit must move; a write when every cell of the word
  holds the new data after a clock high of 110 % of the minimum write high
  (a write must finish while the word line is open, so its push-out is
  judged on the clock high it needs; `we` and `din` run every case on that
  short clock, after the `high_write` run has measured it); a cycle that must do nothing
  (`ce` low) when dout is unchanged at the end of the clock-high window; and
  the words involved keep their data. `din[0]` is written into a word holding
  its opposite for setup (the new value must arrive) and holding the captured
  value itself for hold, while every other bit writes the opposite of what it
  holds: a glitch of the register toward the new value while the word line is
  open would flip the cell, with the columns beside it swinging fully. (With
  every din bit switching into a word holding the opposite, as first written,
  hold rise came out 0.297 ns; the cross-check's pattern, this one, needs
  more.) Each case is its own run, with every input register's slave latch
  preset (`.ic`) as an earlier edge would have left it: the switching pin's
  register holds the opposite of what the edge must capture (its slave must
  flip), every other one its input's level. That is the harder history: with
  the switching register holding the captured value instead, `addr` setup
  rise came out 16 ps less and `din` and `we` hold rise 16 ps less
  (-0.305 against -0.289 ns, 0.297 against 0.313 ns); left to settle from
  0 V, the registers came up in whichever state, and the first version of
  this change carried the easier one. (Until issue 14 one edge was bisected,
  judged on dout[0] or one cell, and its value written into both
  `rise_constraint` and `fall_constraint`: the other edge was worse, falling
  setup by about 0.09 ns and rising hold by about 0.09 ns.)
- minimum clock high: the largest of four bisected high times (between the
  clock's 50 % points): a read of ones and a read of zeros reach every dout
  bit, a write of zeros and a write of ones flip every cell of the word.
- minimum clock low, both polarities, every bit: read ones, write ones into
  word 0 (full swing on `br`), read a word of zeros in the same columns after
  a low phase of x (every dout bit must fall, that word's cells stay 0); and
  read zeros, write zeros into a word of ones, read a word of ones after x.
  (Until issue 14 only the first, judged on dout[0]; the second needs 29 ps
  more on the extracted 8x8 at tt.)
- minimum period: confirmed by a back-to-back run (`back_to_back` in
  `crates/sram/src/liberty/back_to_back.rs`) with the clock high for the minimum high and
  low for the minimum low, inputs changing half a low phase before each edge,
  ten cycles on word 0 (A) and word `1 << (addr bits - 1)` (B), same columns:
  write A 55.., read B (preset ones), write B aa.., read A, read B, write A
  aa.., write B 55.., read A, read B, idle. Reads 3 and 7 follow a write of
  the opposite data into the same columns (bitline and data-line recovery in
  one low phase); reads 3-4 and 7-8 are back to back with opposite data.
  Each read's dout is sampled at 110 % of the slower clk->dout (first slew and
  load) after its edge, every bit must be a clean level (< 20 % or > 80 % of
  VDD) and equal to the word; at the end every cell of the array must hold
  what was written (or its preset). If anything fails, both phases grow 5 %
  and the run repeats (up to 20 times, then the characterization fails). The
  Liberty's `minimum_period` is the period that passed; its header comment
  and the log (`liberty: <corner> back-to-back run passes at ... ns; min high
  + min low = ... ns (+x %)`) give the difference from high + low. The run
  starts once the delay and clock-phase runs are done, beside the constraint
  runs.
  `attile-sram macro-period --high-ns H --low-ns L --sample-ns S` runs it once
  at a given clock; `make macro-period-fault` runs it at 0.2 + 0.2 ns on 8x8
  at tt, where it must fail (not part of `macro-ci`).
- pin capacitance: charge drawn from the pin's source over one full swing /
  VDD, rising and falling, with the clock held low and held high; the Liberty
  carries the largest and names the state that set it at the pin. With the
  clock low the registers' master latches are transparent and the input sees
  them: on the extracted 8x8 at tt `addr` 15.5 fF, `din` 16.9 fF, `ce` 14.3 fF,
  `we` 12.2 fF, each set with the clock low and the pin falling, against 8.9 and
  10.1 fF measured (clock high, rising) before issue 14. `clk`: its rising swing.
- transition limits: every input's `max_transition` is the largest slew
  characterized (beyond it the tables extrapolate); dout's is its own largest
  transition in the tables (at `max_capacitance`), rounded up to the
  picosecond; `default_max_transition` the larger of the two. OpenSTA times
  the macro in a wrapper with the clock at the largest characterized slew at
  the lightest and heaviest load and must report no pin over a transition or
  capacitance limit (`crates/sram/src/sta.rs`). (Until issue 14
  `default_max_transition` was the largest input slew, 0.05 ns in the CI form,
  below dout's own 0.11 ns: OpenSTA flagged dout in every design.)
- leakage: VDD x supply current, clock low, chip disabled, every register
  holding 0, from the operating point of that state (not `uic`: from 0 V the
  nodes behind off transistors took hundreds of ns, tt 16x16 gave 102 nW at
  80 ns against 79.5 nW settled by 10 ns). The registers' slave latches hold
  undriven while the clock is low, so a `.nodeset` on each one's `sn` steers
  the operating point to that state rather than to the latch's metastable
  point. The current is averaged over the last tenth of a 10 ns transient
  and accepted only when it differs by at most 0.5 % from the tenth before;
  otherwise the run doubles (20, 40, ... 640 ns, the longest time step
  growing with the run: nothing switches) and the characterization fails if
  the current still moves at 640 ns. The Liberty header states the window
  and the drift.
  Until this change the state was set by a clock pulse and the limit was
  3 %. On the extracted 8x8 at ss -40 C that run never settled: 183 nA at
  10 ns, then 66, 30, 15, 7.5, 4.3 and 2.7 nA at 640 ns, falling as 1/t. The
  nodes still moving were the middle nodes of off transistor stacks (each
  register's `FS_n`, the row-decoder NANDs' `MAs1/MAs2`), rising about
  17 mV per doubling of time: kicked by the clock pulse, they settle
  logarithmically through subthreshold current (nVt ln 2 at -40 C), slowed
  by the wire capacitance the extraction adds. From the operating point the
  same netlist draws 1.166 nA at 10 ns, 1.169 at 40 and 1.160 at 160 ns, and
  the pulse run's two last windows, fitted to L + A/t, head for 1.13 nA.
  A 1/t tail changes 12 % from tenth to tenth, so the old 3 % let such a
  tail be a quarter of the figure; 0.5 % bounds it to about 4 %.
- area: the macro layout's boundary (`docs/macro-layout.md`), from the same
  compile that characterizes it.

## Measured

Vector test (`make macro-vectors-ci`; 8 ns period, inputs change half a period
before the rising edge, 10 fF on every dout), 0 mismatches against Icarus at
every corner:

| run | corner | read-path trip point | line that must stay high, lowest | margin | line that must fall, lowest | margin | wall time |
|---|---|---|---|---|---|---|---|
| 8x8 mux 1, smoke_8x8.vec (8 cycles) | tt 25 C 1.8 V | 0.917 V | 1.374 V | 0.458 V | 0.000 V | 0.917 V | 5 min 19 s for the three corners side by side on a loaded machine (load 20-60) |
| | ss -40 C 1.62 V | 0.851 V | 1.389 V | 0.538 V | -0.001 V | 0.853 V | |
| | ff -40 C 1.98 V | 0.958 V | 1.608 V | 0.650 V | 0.000 V | 0.958 V | |
| 16x16 mux 2, short_16x16_m2.vec (8 cycles) | tt 27 C 1.8 V | 0.918 V | 1.566 V | 0.648 V | -0.001 V | 0.919 V | 1 min 50 s |

With the model's latency (this branch, tt, smoke_8x8.vec): without
`--liberty` L = 6.000 ns (the bench's sample time at 8 ns), and with the tt
Liberty of `macro --rows 8 --cols 8 --mux 1 --liberty --form ci --corner
tt_025C_1v80` on the schematic (cell_rise 1.69479 / 1.75027 ns, so L = 1.751
ns), Icarus showed X 1 ps before L on every read and the reference word at the
sample time, and the transistor run gave 0 mismatches against it, with the
read-path margins of the table above. liberty-ci's extracted 8x8 gives L =
2.988 ns (its table above).

The planted `swapped-sense` fault fails the same test with 6 mismatches
(`dout a4 want a5`, `3d want 3c`, ...: bit 0 inverted), `make macro-vectors-fault`.

The line that must stay high droops by up to 0.43 V at tt (8x8); the trip
point is still 0.46 V below it. Where that droop comes from (coupling through
the equalizer at the clock edge is the first suspect) is not yet analysed.

### Liberty against an independent cross-check (issue 14)

`make liberty-ci` then `make xcheck` (`benches/xcheck/README.md`: plain ngspice
decks that drive only the macro's ports and share no code with the
characterizer), 8x8 mux 1, C-only extraction, tt 25 C 1.8 V, slew 0.05 ns,
load 0.05 pF; tolerance 10 % or 25 ps, the larger (capacitance 10 %, leakage
20 %). Before: the Liberty of commit ad33cb0 (issue 13); after: this change.

| entry | before | after | independent | verdict (after) |
|---|---|---|---|---|
| setup addr / ce / we, rise | -0.281 | -0.289 | -0.265 / -0.288 / -0.264 | pass |
| setup addr / ce / we, fall | -0.281 (the rise value) | -0.211 | -0.206 / -0.195 / -0.205 | pass (before: optimistic by 0.075-0.086 ns) |
| hold addr / ce / we, rise | 0.225 (the fall value) | 0.312 | 0.300 / 0.323 / 0.299 | pass (before: optimistic by 0.074-0.098 ns) |
| hold addr / ce / we, fall | 0.225 | 0.227 | 0.242 / 0.230 / 0.241 | pass |
| setup din rise / fall | -0.169 / -0.169 | -0.289 / -0.211 | -0.298 / -0.194 | pass |
| hold din rise / fall | 0.338 / 0.338 | 0.312 / 0.227 | 0.334 / 0.229 | pass |
| capacitance addr / din / ce / we (fF) | 8.89 / 10.14 / 7.73 / 5.55 (clock high) | 17.50 / 16.87 / 14.30 / 12.23 (clock low) | 17.65 / 16.63 / 14.44 / 12.04 | pass (before: 0.47-0.62x) |
| capacitance clk (fF) | 3.30 | 3.33 | 3.32 | pass |
| min_pulse_width high / low | 1.395 / 1.297 | 1.351 / 1.293 | 1.344 / 1.310 | pass |
| minimum_period | 2.691 | 2.644 | 2.700 | pass |
| cell_rise / cell_fall (0.05 pF) | 3.032 / 2.410 | 3.096 / 2.449 | 3.102 / 2.453 | pass |
| rise / fall transition (0.05 pF) | 0.107 / 0.077 | 0.109 / 0.079 | 0.112 / 0.079 | pass |
| leakage (nW) | 47.07 | 47.07 | 48.32 | pass |
| default_max_transition (ns) | 0.05 (below dout's 0.11: OpenSTA flagged dout) | 0.11 (dout `max_transition` 0.11, inputs 0.05) | - | OpenSTA: no pin over a limit at 0.005 and 0.05 pF |

Before, 15 of 29 rows passed; after, 29 of 29, and `make xcheck-faults`
catches all five planted view faults on their own entries (cell_rise/cell_fall
swapped, clk capacitance halved, addr setup/hold swapped, addr setup_rising
renamed setup_falling, din hold rise/fall swapped). The cross-check ran 8 min
21 s at JOBS=8; the characterization (`make liberty-ci`) 6 min 1 s, 27 min
17 s of CPU (21 runs after the scout: delay, four clock-phase runs, sixteen
constraint runs; before this change five runs, 10 min 37 s of CPU).

The min_pulse_width low the issue reported optimistic (1.297 ns, judged on
dout[0] and one polarity) now covers both polarities and every bit at a finer
resolution: 1.293 ns, the polarity reading ones after a write of zeros being
the slower by 29 ps; the cross-check's 1.310 ns is within 17 ps of it. The
constraints still come out alike for every class: the registers decide them
(the same flip-flop behind every pin), not the paths behind the registers.

### Liberty: schematic against the C-only extraction

Headline figures at clock slew 0.05 ns and dout load 5 fF; setup and hold the
worst over the pin's slew index. The earlier figures of this section (the
8x8 at tt before the uic start, the ss/ff spot checks) are in the history of
this file.

| macro, netlist, form | corner | clk->dout rise / fall (ns) | setup addr / din / ce / we (ns) | hold addr / din / ce / we (ns) | min high / low (ns) | period, back to back (ns) | leakage (nW) | pin cap clk / addr / din (fF) |
|---|---|---|---|---|---|---|---|---|
| 8x8 m1, schematic, CI form (bisected to 25 ps, before the CI form went to 100 ps) | tt | 1.683 / 1.269 | -0.150 / -0.100 / -0.150 / -0.150 | 0.125 / 0.175 / 0.125 / 0.125 | 0.757 / 0.787 | 1.544 (first run) | 58.98 | 1.6 / 0.6 / 0.6 |
| 8x8 m1, C-only extraction, CI form (`make liberty-ci` in the 2-core CI run) | tt | 2.988 / 2.366 | -0.300 / -0.200 / -0.300 / -0.300 | 0.300 / 0.400 / 0.300 / 0.300 | 1.430 / 1.341 | 2.770 (first run) | 47.14 | 3.3 / 8.9 / 10.1 |
| 8x8 m1, C-only extraction, CI form, windows from the scout (`make liberty-pex` with the 8x8 and `--form ci`, commit "liberty: leakage from the operating point ...") | ss -40 C 1.62 V | 5.706 / 4.446 | -0.562 / -0.394 / -0.506 / -0.506 | 0.450 / 0.562 / 0.450 / 0.450 | 2.521 / 2.144 | 4.665 (first run) | 1.89 | 3.2 / 8.9 / 10.2 |
| | ss 125 C 1.62 V | 5.357 / 4.294 | -0.531 / -0.372 / -0.531 / -0.531 | 0.425 / 0.584 / 0.425 / 0.425 | 2.385 / 2.224 | 4.609 (first run) | 131.18 | 3.4 / 8.9 / 10.2 |
| 16x16 m2, C-only extraction, datasheet form: the main job (table below) | tt | 3.182 / 2.618 | -0.219 / -0.125 / -0.219 / -0.219 | 0.250 / 0.344 / 0.250 / 0.250 | 1.447 / 1.322 | 2.769 failed, 2.907 passed (+5 %) | 67.14 | 4.4 / 10.1 / 10.0 |

The CI form bisects constraints to 100 ps, the datasheet form to 25 ps (at a
4 ns window; a wider window adds steps to keep that resolution). On
two cores the schematic 8x8 row took 10 min 19 s, the extracted one 15 min
26 s before the small coupling capacitors were lumped (`make liberty-ci`).
The two 8x8 ss rows took 1365 s for both corners side by side, on a machine
also running the main job.

Post-layout the read is slower by 1.3 ns at tt (8x8) and about twice as slow
at ss, where clk->dout (5.4 ns on 8x8 at 125 C, 5.7 ns at -40 C; 5.7 and 6.2 ns on
16x16) exceeds the old fixed 4 ns clock-high window: the first cycle's read
landed after the second edge, and the minimum-low test (dout must fall
before the end of the next high phase) failed at every low time. The decks
now take their windows from the scout (above): 8.5 and 9 ns on the 8x8 at
ss, 9 and 9.5 ns on the 16x16, 5 ns at tt, 4 ns at ff. What is left is the
read path itself (below).

The R+C extraction against the C-only one, 8x8 at tt, CI form (1 slew x 2 loads): `make
liberty-pex MACRO_ROWS=8 MACRO_COLS=8 MACRO_MUX=1 LIBERTY_PEX=rc
LIBERTY_PEX_FLAGS="--form ci --corner tt_025C_1v80"` (the R+C extraction,
24,796 resistors) against `make liberty-ci` (the C-only extraction), same
commit's code, same layout:

| figure | C-only | R+C | R+C against C-only |
|---|---|---|---|
| scout: nominal read / write (ns) | 2.997 / 2.020 | 3.208 / 2.262 | +7.0 % / +12.0 % |
| clk->dout rise / fall (ns) | 2.979 / 2.366 | 3.208 / 2.687 | +7.7 % / +13.6 % |
| setup addr / din / ce / we (ns) | -0.281 / -0.169 / -0.281 / -0.281 | -0.312 / -0.250 / -0.250 / -0.312 | -0.03 to +0.08, one or two bisection steps (about 0.06 ns here) |
| hold addr / din / ce / we (ns) | 0.225 / 0.338 / 0.225 / 0.225 | 0.312 / 0.375 / 0.312 / 0.312 | +0.04 to +0.09, one or two steps |
| min high / low (ns) | 1.395 / 1.297 | 1.466 / 1.322 | +5.1 % / +1.9 % |
| period, back to back (ns) | 2.691 (first run) | 2.788 failed, 2.927 passed | +8.8 % |
| leakage (nW) | 47.07 | 47.14 | +0.1 % |
| pin cap clk / addr / din (fF) | 3.3 / 8.9 / 10.1 | 3.3 / 13.5 / 16.3 | addr and din +4.6 / +6.2 fF |

These differences are an upper bound on what resistance adds, not the
figure itself: Magic's R+C extraction counts coupling capacitance twice.
The totals per pin net are in the extractions' own reports
(`build/<dir>/pex/<cell>_caps_c.txt` and `_caps.txt`); split by a one-off sum
over the raw netlists (`build/<dir>/pex-run/<cell>_raw.spice`), din[0]
has 0.773 fF to the supplies and 8.806 fF of coupling in the C-only
extraction (9.579 fF), but 9.931 fF to the supplies and still 5.856 fF of
coupling in the R+C one (15.787 fF); addr[1] 10.211 against 16.828 fF.
extresist adds each coupling capacitor to both nodes' substrate capacitance
and ext2spice keeps part of the original coupling capacitors (Magic issue
#550, open: "`extresist` converts coupling capacitance to substrate
capacitance and can double-count preserved coupling caps"). So the R+C
netlist carries about 60 % more capacitance on the routed nets, which is
where the larger pin capacitances come from, and part of the +8-14 %
read. The C-only extraction keeps each net's total as extracted, which is
one more reason the main job characterizes it; a resistance-only figure
needs an R+C netlist whose capacitance equals the C-only one. The R+C
run took 5420 s wall for this one corner (four processes, the machine
shared with the 2-core CI run), against 242 s for `macro-ci` as a whole in
the final 8-core CI run, which is why the four-corner main job stays on the
C-only extraction.

Where the extra time goes, 8x8 at tt (a one-off diagnostic, not a make
target: the first transient of each `liberty-ci` delay deck, schematic and
unlumped C-only extraction, with `meas tran X when v(node)=0.9 td=2.9n`
added; times after the clock edge at 3 ns, the read of row 4):

| node | schematic (ns) | C-only extraction (ns) | extra (ns) |
|---|---|---|---|
| `clkq` (buffered clock) | 0.124 | 0.206 | 0.082 |
| `clkd` (end of the long-channel delay chain) | 0.724 | 1.212 | 0.488 |
| `wlen` | 0.868 | 1.548 | 0.680 |
| `wlin[4]` (decoder out) | 0.944 | 1.706 | 0.762 |
| `wl[4]` | 1.020 | 1.825 | 0.805 |
| `br[0]` falls to 0.9 V | 1.064 | 1.926 | 0.862 |
| `dlb[0]` falls to 0.9 V | 1.115 | 2.052 | 0.937 |
| `dout[0]` rises to 0.9 V | 1.683 | 2.984 | 1.301 |

So the bitline and data-line discharge adds little (wl to dlb: 0.095 ns
schematic, 0.227 ns extracted); the delay chain adds 0.41 ns
(`clkq` to `clkd`: 0.600 -> 1.006 ns), the word-line enable gate 0.19 ns
(`clkd` to `wlen`: 0.144 -> 0.336 ns), and the read latch to the dout pin
0.36 ns (`dlb` to `dout`: 0.568 -> 0.932 ns; the dout route carries 10-14 fF
of wire beside the 5 fF load). Wire capacitance per net in the same
extraction: `pchb` 46.7 fF, `wlen` 43.3, `rden` 41.3, `clkq` 39.3, data lines
15-20 fF; the schematic has none on any net.

Caveats: the minimum clock high is limited by the word-line delay chain (below
it the word line never opens); with it, the read completes after the falling
edge (dout is checked 2 ns later), so clk->dout exceeds the minimum high.
The Liberty's `min_pulse_width` figures stay the separately bisected limits;
when the back-to-back run needs a longer period it grows both phases, so a
clock that uses the minimum high with a longer low (or the reverse) at that
period has not itself been run.
Setup is negative and hold positive because the registers see the clock
through the control cell's buffer and their own clock inverters.

### The main job's Liberty: 16x16 mux 2, four corners, datasheet form, C-only extraction

After issue 14 (per-edge constraints in sixteen runs a corner, every bus
bit's capacitance, four minimum-high cases and two minimum-low polarities)
the main job was not measured to the end: a clean clone of commit 0a7c1ca,
`JOBS=6 taskset -c 2-7 make` (beside the 2-core CI run for its first 35
min), had finished 36 of the 84 ngspice runs after the scouts of its four corners 47 minutes
after it started; single 16x16 runs took 10-40 minutes at ss. The figures
below are from before issue 14. Issue 17 brought the runs down; where the main job stands on two cores is under "Simulation throughput" above.

`make` on a clean clone of commit "liberty: leakage from the operating point
..." (17:36-18:30 UTC, 8 cores, beside the 8x8 ss run above for its first
23 min): 53 min 52 s wall, exit 0. It wrote every view and
`make datasheet DATASHEET_FLAGS=--require-all` wrote the datasheet with every
section measured; its timing section quotes each file's comment, the C-only
extraction. LVS of the 16x16 macro: unique match, 26 pins, no property
errors; C-only extraction 4 s. The four Liberty files landed 51 min 43 s
after the start; the slowest deck (ss -40 C read constraints) took 2873 s
after its corner's scout. OpenSTA read each file and timed clk ->
`u_mem/dout[0]`: 3.167 / 6.153 / 5.700 / 1.948 ns at 1 ns input delay.

| corner | clock-high window (scout read / write, ns) | clk->dout rise / fall (ns) | setup addr / din / ce / we (ns), first slew | hold addr / din / ce / we (ns), first slew | min high / low (ns) | period, back to back (ns) | leakage (nW) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 5.0 (3.183 / 2.194) | 3.182 / 2.618 | -0.328 / -0.234 / -0.328 / -0.328 | 0.250 / 0.344 / 0.250 / 0.250 | 1.447 / 1.322 | 2.769 failed (21 errors, first: cycle 1 read dout[1] 0), 2.907 passed (+5 %) | 67.14 |
| ss_n40C_1v62 | 9.5 (6.245 / 4.056) | 6.178 / 4.988 | -0.609 / -0.445 / -0.609 / -0.609 | 0.460 / 0.623 / 0.460 / 0.460 | 2.695 / 2.150 | 4.845 failed, 5.088 passed (+5 %) | 5.06 |
| ss_125C_1v62 | 9.0 (5.708 / 3.867) | 5.723 / 4.754 | -0.562 / -0.408 / -0.562 / -0.562 | 0.422 / 0.577 / 0.422 / 0.422 | 2.521 / 2.222 | 4.744 and 4.981 failed, 5.230 passed (+10.3 %) | 188.63 |
| ff_n40C_1v98 | 4.0 (1.956 / 1.359) | 1.955 / 1.603 | -0.200 / -0.125 / -0.200 / -0.200 | 0.150 / 0.225 / 0.150 / 0.150 | 0.879 / 0.880 | 1.759 failed (2 errors, cycle 8 read dout[7] 1), 1.847 passed (+5 %) | 123.75 |

Every leakage run settled in its first 10 ns window (drift 0.00 % at ss
-40 C), from the operating point. Against the schematic (below), the
extraction is 1.8x slower at tt and 1.9x at ss -40 C in clk->dout, and its
minimum period is 1.7-1.9x longer. clk->dout is longer than the minimum
period at every corner: at the minimum period a read's data is valid only
after the next rising edge (the back-to-back run samples it at 110 % of
clk->dout; dout keeps it until the next read's data arrives). Pin capacitance:
clk 4.3-4.5 fF, addr 10.1-10.2 fF, din 9.9-10.0 fF (the schematic's 1.6 /
0.6 / 0.6 fF plus the routes to the pins).

### Simulation throughput (issue 17): what changed, and what it did to the figures

Three changes make a characterization faster; each was run against what came
before on the 8x8's C-only extraction at tt (`make liberty-ci`, 2026-12-17).
A fourth (4. below) was withdrawn: the figures of this section were measured
with it.

1. **The model library, trimmed.** ngspice took 25-30 s of every run to read
   the kit's `sky130.lib.spice`; our netlists use two of its devices. Each
   run folder now gets `sky130_models.lib.spice`, the kit's sections with
   only the `nfet_01v8`/`pfet_01v8` files and the parameter files they read,
   included from the kit by path (`crates/ngspice/src/models.rs`); it loads
   in 0.2 s. A unit test runs a two-device deck at three bins through both
   files at `ff` and `sf_mm` (seeded mismatch) and requires the same 15-digit
   currents. The Liberty before this change and after it are not compared
   separately: the decks are unchanged and the test covers the library.
2. **KLU.** The 8x8's delay deck gave the same 122 figures with KLU and with
   ngspice's default solver (on the 8x8 it saves about 5 %; on the 16x16 it
   is part of the 2.4x below).
3. **Pass/fail numerics.** `trtol` 1 and 100 ps steps in place of `trtol` 7
   and 40 ps (above).
4. **Withdrawn: the cells (and, where nothing may be read, dout) judged
   0.5 ns after the window's clock fall** (scaled with the window) instead of
   2 ns. On the 8x8 at tt the bisections came out the same with either (ce
   hold rise, run with the old numerics and each wait), and the 16x16's tt
   Liberty passed the cross-check with it (below); but in the main job's
   benchmark the 16x16's ss -40 C ce setup fall failed at its upper bound:
   dout bits 5 and 7 stood high 1.19 ns after the clock fell in a cycle that
   had captured ce = 0 (`liberty_ss_n40C_1v62_setup_ce_fall`), where the
   2 ns wait had passed. The wait is 2 ns again; why dout moves after the
   fall of a disabled cycle at ss -40 C has not been looked into.

The 8x8 tt Liberty with the trimmed library alone (`JOBS=4`, 4 cores: 684 s)
against all four changes (`JOBS=4`, 4 cores: 381 s; `JOBS=2`, 2 cores:
700 s, the same file), every number of the file:

| entry | before | after | 10 ps, trtol 1 (reference) |
|---|---|---|---|
| ce setup rise (pin rising) | -0.289 | -0.281 | -0.281 |
| ce hold rise | 0.3125 | 0.3047 | 0.3047 |
| min pulse width low (ones) | 1.293 | 1.307 | 1.293 |
| minimum period (high + low, confirmed back to back) | 2.644 | 2.658 | - |
| leakage (nW) | 47.069 | 47.097 | - |
| every other number of the file (46 of 52) | | the same to the printed digit | |

The reference column reran the three changed decks by hand with 10 ps steps
at `trtol` 1: two now equal it where the old numerics were a bisection step
off (one of them to the optimistic side), and the low moved a step (14 ps) to
the safe side of it. Leakage moves in its fourth digit with KLU. On the
16x16 at ss 125 C (deck of the main job's `setup_ce_rise`, two slews, run by
hand on one core each) the old numerics took 555 s and the new 229 s (with
KLU and the withdrawn 0.5 ns wait, 4. above), with the same two figures
(-0.541 and -0.408 ns).

**The main job on two cores** (`make bench-main BENCH_CORES=2,3`: a clean
clone of commit 4b1dc59, which had all four changes, 17:31-20:33 UTC, with
other runs on the other six cores). `cargo build` 108 s, `compile` 0 s, then
`macro-views` failed after 10769 s (2 h 59 min): its Liberty step had
finished 97 of its 98 runs when the ss -40 C corner stopped on the ce setup
fall above. The main job was not measured to the end after the wait was
restored. Before this issue (commit 82aee83, a clean clone, `make` pinned to
two other cores, 16:35-18:20 UTC), the Liberty step had finished its four
scouts and 17 of its 88 runs after 105 min and was stopped there.

**The cross-check of the main job's tt Liberty.** The main job's form at tt
alone (`make liberty-pex LIBERTY_PEX_FLAGS="--form datasheet --corner
tt_025C_1v80"`, 16x16 mux 2, a new C-only extraction, `JOBS=2` on two cores:
2693 s) passed the independent cross-check, `make xcheck` on that netlist and
Liberty (`JOBS=4`, 2464 s), 29 of 29 rows: clk->dout rise 3.257 against
3.372 ns, fall 2.662 against 2.681, setup -0.312 to -0.227 against -0.321 to
-0.221, hold 0.250 to 0.336 against 0.251 to 0.352, min high 1.437 against
1.484, low 1.365 against 1.383, period 2.803 against 2.870, leakage 67.19
against 68.97 nW. It ran with the withdrawn 0.5 ns wait.

### Before: the main job's Liberty on the schematic

`make` on a clean clone (commit "make: the main job's Liberty on the schematic
again ...", 13:55-15:01 UTC, `taskset -c 2-7`, the 2-core CI run on the
other two cores for the first 45 min): 65 min 44 s wall, 339 CPU-min, exit 0;
`make datasheet DATASHEET_FLAGS=--require-all` wrote
`build/datasheet/attile_sram_16x16_m2_datasheet.md` with every section
measured. The Liberty step (`make macro-views`, 16 ngspice processes on six
cores) took 61 min; its decks finished after 2098-3459 s, the ff delay deck
last (its leakage run settles at 80 ns). OpenSTA read each file and timed
clk -> `u_mem/dout[0]`.

| corner | clk->dout rise / fall (ns) | setup addr / din / ce / we (ns), first slew | hold addr / din / ce / we (ns), first slew | min high / low (ns) | period, back to back (ns) | leakage (nW) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.789 / 1.369 | -0.150 / -0.100 / -0.150 / -0.150 | 0.125 / 0.175 / 0.125 / 0.125 | 0.787 / 0.834 | 1.621 (first run) | 79.55 |
| ss_n40C_1v62 | 3.253 / 2.403 | -0.275 / -0.200 / -0.275 / -0.275 | 0.225 / 0.300 / 0.225 / 0.225 | 1.338 / 1.341 | 2.679 (first run) | 4.70 |
| ss_125C_1v62 | 3.181 / 2.454 | -0.275 / -0.225 / -0.275 / -0.275 | 0.250 / 0.300 / 0.250 / 0.250 | 1.399 / 1.341 | 2.740 failed, 2.877 passed (+5 %) | 263.16 |
| ff_n40C_1v98 | 1.109 / 0.846 | -0.075 / -0.050 / -0.075 / -0.075 | 0.075 / 0.100 / 0.075 / 0.075 | 0.512 / 0.511 | 1.023 failed (reads in cycle 1 gave 0), 1.074 passed (+5 %) | 143.93 |

The datasheet's timing table gives the worst setup and hold over the two
slews (the 0.4 ns slew's are larger). These are schematic figures: the
post-layout ones are above, and at tt they are 1.8x slower.

## LEF

`views::abstraction::from_layout(library, top, pin_kinds)` builds the LEF
abstract of any layout top cell; `views::lef::write` writes it with lef21.
Today `attile-sram compile` writes `DIR/<name>.lef` for the array block (pin
directions from `sram::array_pin_kinds`: data lines `dl`/`dlb` inout, supplies
power/ground, the rest input); the macro command does the same with
`MacroInterface::pins()` once the macro has a layout.

- CLASS BLOCK, ORIGIN 0 0, FOREIGN, SYMMETRY X Y; SIZE = the top cell's
  abutment box, which must start at the origin.
- Pins: the top cell's pin shapes, on li1/met1..met4 only (any other layer is
  refused); every pin needs a direction/use in the map and every map entry a pin.
- OBS, per routing layer with drawn metal: a layer with no pin is blocked
  whole; on a pin layer, the drawn metal minus the pin rectangles, in
  horizontal bands (bands with the same x-runs merged), gaps narrower than
  width + 2 x spacing (`tech::rules`) blocked too. No obstruction overlaps a pin.
  Metal drawn past the abutment box (half rails at the edge) stays in the OBS.
- Before the file lands, lef21 reads it back equal to what was meant (size,
  pins, obstructions) and its pin rectangles must equal the pin shapes read back
  from the GDS written in the same run (`layout::gds::read_pin_shapes`).

Size, `attile-sram compile` (whole command, GDS and LEF included): 8x8 mux 2:
26 pins, 196 OBS rectangles, 14 kB, 0.11 s; 16x16 mux 2: 46 pins, 515
rectangles, 33 kB, 0.15 s; 64x64 mux 4: 120 pins, 5345 rectangles, 288 kB,
0.43 s, 30 MB peak.

`make lef-check` (`crates/cli/tests/lef.rs`, also part of `make unit`; about
1 s): the abstract of 8x8/16x16/64-column blocks keeps the layout's pins, no
obstruction overlaps a pin, every drawn routing shape is blocked or a pin; the
compiled 8x8 LEF read by OpenROAD (`scripts/lef/openroad_read.tcl`) with
`sky130_fd_sc_hd__nom.tlef` must report our size, pin count, pin rectangles
and obstruction count with no warning or error. OpenROAD only *warns*
(`[WARNING ODB-0176] error: undefined layer (met9)`) and drops a shape on a
layer the tech LEF lacks, so the check fails on any warning and compares the
pin-rectangle count; the test moves the first pin to `met9` and the check
must refuse it.

## Datasheet

`make datasheet` (part of `make`) writes `build/datasheet/<name>_datasheet.md`
and `build/datasheet/plots/` for the MACRO_ROWS x MACRO_COLS (mux MACRO_MUX)
macro. `attile-sram datasheet --rows R --cols C --mux M --out DIR [--lef F]
[--liberty-dir D] [--require-all]` reads only files earlier targets wrote:

| section | source | target |
|---|---|---|
| configuration, pins | `MacroInterface` of the flags | `make macro` |
| area, area per bit | SIZE of the macro's LEF (`build/macro/<name>.lef`) | `make macro` |
| specification: limit, original, measured, margin per corner, pre- and post-layout | `build/reports/spec_post_layout.json` when its schematic column equals `spec.json`'s (else it is stale and the post-layout column says so), else `spec.json` | `make bench-pex`, `make spec` |
| Monte Carlo | figures with statistics in `build/reports/bitcell_schematic_figures.json` | `make spec` |
| timing per corner: clk->dout, worst setup/hold, min high/low/period, leakage, and the netlist each file was characterized on (its `comment`) | `build/macro/<name>__<corner>.lib` (`views::liberty_summary`) | `make macro-views` (or `make liberty`, `make liberty-pex`) |
| plots | the bench's `butterfly/ncurve/bitline_schematic.png` (copied), and clk->dout vs load per corner drawn from the Liberty files | `make spec`, `make liberty` |

A missing source gives `not measured: run make X` in its section (never a
number); with `--require-all` (`make datasheet DATASHEET_FLAGS=--require-all`)
the run fails and writes nothing. A source that exists but does not parse, or a
LEF of another cell, is an error. Tests: `crates/views/tests/datasheet.rs` and
`crates/cli/tests/datasheet.rs` on `tests/cases/datasheet/`.

The main job's run of it is under "The main job's Liberty" above.

## Left to do

- The delay chain, the word-line enable gate and the read latch's output
  stage sized for the wire they see post-layout: together 1.3 ns of the
  8x8's tt read (the node table above); clk->dout is 1.8-1.9x the
  schematic's at every corner.
- What wire resistance alone adds: an R+C netlist whose capacitance equals
  the C-only one (Magic's extresist double-counts coupling, above).
- A sense amplifier with offset benches (the read path here is full-swing).
