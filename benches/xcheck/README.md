# xcheck: an independent ngspice cross-check of the macro's Liberty

A digital user closes timing on the Liberty alone, so its figures are checked here by decks that
share nothing with the characterizer (`crates/sram`): other stimuli, other pass tests, another
search, their own Liberty parser. The decks drive only the macro's ports and never name an internal
node, so they run on any netlist of the macro (schematic or extraction); memory starts unknown and
is established by real write cycles (no `.ic`). The macro's width is read from its `.subckt` line:
the same templates serve every size within the limits below (Limits).

```sh
make liberty-ci       # (in the flow) the 8x8 C-only extraction and its Liberty at tt
make xcheck           # the decks on XCHECK_NETLIST at XCHECK_CORNER, compared with XCHECK_LIB
make xcheck-faults    # view faults planted in a copy of the Liberty must each fail on their entry
make xcheck-test      # unit tests of the parser, compare, faults, ports, written files and runner (seconds, no simulation)
```

Defaults (`mk/xcheck.mk`): `XCHECK_NETLIST=build/macro_ci/pex/attile_sram_8x8_m1_pex_c.spice`,
`XCHECK_LIB=build/macro_ci/attile_sram_8x8_m1__tt_025C_1v80.lib`, `XCHECK_CORNER=tt_025C_1v80`,
output in `build/xcheck/`. `JOBS` (default `nproc`) bounds the ngspice processes; each runs one
thread (`.spiceinit` = the kit's `spinit` + `set num_threads=1`, `OMP_NUM_THREADS=1`).
`SIM_LAUNCHER` (e.g. `"srun -n1 -c1"`, split with `shlex.split`) is put in front of `ngspice -b
deck.sp` in each deck's folder, as for the compiler's runs (top README): `JOBS` then bounds the jobs
in flight, and the deck folders, the netlist and the kit must be at the same paths on the nodes; a
prefix whose program cannot start is an error naming `SIM_LAUNCHER`. While decks run, the runner
prints a line a minute: `xcheck: 2 running (write 6m10s, clock 5m55s), 1 of 4 done; 6m12s so far`.

## Files

| file | what |
|---|---|
| `static.sp`, `read.sp`, `write.sp`, `clock.sp` | the four deck templates |
| `caps.ctl` | the capacitance runs (read deck) |
| `engine.ctl`, `cyc.ctl`, `init.ctl` | the cycle engine: ngspice control code the decks include (`.include` inside `.control` is textual; ngspice has no procedures) |
| `nominal.ctl`, `xdout.ctl`, `joint.ctl`, `bisect.ctl`, `differ.ctl` | nominal read, slowest-bit crossing, the searches |
| `xcheck.py` | runner, result reader, Liberty parser, compare, view faults (python3, standard library); writes the three files below per macro |
| `dut.inc` (written) | the macro, its supplies, one PWL source per input (`vp0` ce, `vp1` we, `vp2..` addr[0..A-1], then din[0..W-1]), one load per dout bit |
| `meters.inc` (written) | a charge meter on every pin source and on the clock (read deck) |
| `macro.ctl` (written) | the widths the decks loop over (A, W, 2^A words, 2 + A + W pin sources) and the data words they write |
| `test_xcheck.py`, `fixtures/small.lib` | unit tests on a small Liberty in the layout attile-sram writes |
| `fixtures/dut_8x8.inc`, `fixtures/meters_8x8.inc` | the hand-written files the decks ran with for the 8x8 before they were written per macro: the 8x8's written text must equal them (unit test) |

The macro is the netlist's top `.subckt` (the one no other `.subckt` of the file instantiates: the
compiler's netlist defines its leaf cells first, an extraction holds only the macro). Its ports must
be exactly `clk ce we addr[0..A-1] din[0..W-1] dout[0..W-1] vdd vss` with A >= 2 and W >= 1; A and W
are read from them (8x8 mux 1: A = 3, W = 8; 16x16 mux 2: A = 5, W = 8). The Liberty must hold a
`cell` of the same name, and where it gives the width of its `addr`, `din`, `dout` buses (`bus_type`
and its `type` group) they must be A, W, W; otherwise the error names both sides.
`xcheck.py` fills each template with the netlist path, the corner (library section, temperature,
supply from the corner name) and one index point, and nothing else, into `build/xcheck/<deck>/`,
beside `dut.inc`, `meters.inc` and `macro.ctl` written from A, W and the cell name (for the 8x8 the
first two are, to the byte, the files the decks ran with when they were hand-written; the
templates' `.control` parts include `macro.ctl` and loop over its widths); it refuses a netlist
whose ports are not of that form, a macro outside the decks' limits (Limits), a corner name it
cannot read, and a Liberty whose `nom_temperature` / `nom_voltage` differ from the corner or whose
thresholds are not the decks' (50 % delay, 20-80 % slew, no slew derating; absent means the Liberty
defaults, which are these). The index point is the Liberty's own: the first slew and the largest
load of the dout delay tables (ci form: 0.05 ns, 0.05 pF); constraint tables are read at the same
slew. No value is interpolated: a table without that point is an error. The decks read the slew as the 20-80 % time (ramps 0-100 % in slew/0.6).

## How a deck runs: the cycle engine

Each pass/fail deck is one transient, paused once per *round* (`stop when time`, `alter`, `resume`):
a round is a list of clock cycles (`cyc.ctl`: clock high and low, ce, we, address, data, and at most
one *tested* pin whose edge sits at a given time from the rising edge). `engine.ctl` turns the round
into PWL waveforms (inputs change at the falling edge before their cycle; the tested pin holds its
old value until its edge), runs it, and judges dout after every checked cycle from four samples per
bit: before the change, at 110 % of the nominal clk->dout for falling bits, at 110 % for rising bits,
and late (125 %). A bit that must change must be past 50 % of its new value at its deadline and
stay; a bit that must not change must never be on the wrong side. A candidate word "-1" means dout
must not change (a write, an idle cycle). Between rounds the deck decides the next round (bisection
steps, and rewriting words a failed test may have spoiled) from what it saw. Times are kept on a
1 ps grid and each deck's transient under 1 us, where ngspice's 6-digit `$&` substitution is exact.
A round ends with `stop when time = t` (the simulator lands on t) and, behind it, `stop when time >
t`: in the first run on the 16x16 schematic the write deck's fifth round stepped over its t (time
points 39 ps before and 125 ps after it) and, with the first stop alone, ran on to the end of the
transient, after which every read failed; with the second it stopped 28 ps after t, and the next
round starts there (`XC note` in the log). On the 8x8 every stop lands on its t.

Every pass/fail deck first runs a *scout*: the deck's words written and three reads with the clock
high 5 ns and low 4 ns; the slower clk->dout T0 (slowest bit) sets the test clock (high 0.9 T0,
low 0.6 T0), at which two more reads give the nominal clk->dout rise and fall (slowest of the W
dout bits) that all read deadlines are 110 % of. Search ranges scale with T = the slower nominal.

Numerics: `.option trtol=1` (with the default 7 and 50 ps steps a dout transition came out 115 ps
against 108 ps at 10 ps steps; trtol=1 with 100 ps steps gives 109 ps), steps at most 100 ps,
default `reltol` 1e-3. On the read deck, `reltol` 5e-4 moved the eight constraint
results by at most 6 ps, 2e-3 by up to 21 ps (with 30 % fewer steps), so the default stays there.
The write deck runs at `reltol` 2e-4: at 1e-3 two extractions of the same layout (Magic numbers
the devices and capacitors differently from run to run) gave din hold rise 0.300 and 0.335 ns,
din setup rise -0.265 and -0.299 ns, we setup rise -0.265 and -0.276 ns; at 2e-4 both extractions
give the same figures (0.334, -0.298, -0.264 ns), in about 9 minutes instead of 5.5. The clock deck runs at `reltol` 2e-3: its figures have 25 ps
resolution (period: 2 %) and tolerances near 130 and 270 ps.
The decks use ngspice's default solver (Sparse 1.3). With `.options klu` in all four, on the 8x8
C-only extraction at tt (`JOBS=2`, cores 0 and 1, the other cores busy with other work), the decks
took 633 / 423 / 224 / 76 s (write / clock / read / static) against 867 / 433 / 278 / 87 s without
(710 s against 868 s wall; a later run without KLU under a lighter load took 663 / 316 / 269 / 94 s,
so the saving is within what the load moves), but not every value stayed: the 16 setup/hold figures came out the same,
clock low 1.310 against 1.334 ns (1.31 ns passed with KLU and failed without: one bisection step),
period 2.730 against 2.700 ns (one 2 % step), cell_rise 3.1036 against 3.1016 ns, the capacitances
within 0.2 %, leakage within 0.01 %. So KLU is not used.

## What each deck measures, and its pass definitions

The decks name their data words by the 8-bit form they had on the 8x8; at W bits (`macro.ctl`,
`data_words` in `xcheck.py`) ff is every bit, 55 / aa the even / odd bits, 0f / f0 the low / high
half, 33 the low half of each half, 3c the middle half and c3 the outer quarters (16 bits: 33 =
0f0f, 0f = 00ff). The read, write and clock decks use words 0..7 only, whatever the address width.

**static** (`static.sp`): every word written (all 2^A of them: no cell left at its start-up state),
then reads of word 0 (00), word 1 (ff: every bit rises), word 0 (every bit falls) with the clock
high 5 ns, then an idle cycle (every input 0) and 3.2 us with the clock low.
- `cell_rise`, `cell_fall`: clk 50 % to dout 50 %, each of the W bits; the entry is the slowest bit.
- `rise_transition`, `fall_transition`: dout 20-80 %, each bit; the slowest.
- `cell_leakage_power`: supply current x vdd, clock low, ce = we = 0, every input 0, registers
  holding 0: averaged over 1.6-3.2 us after the clock fell (time steps up to 2 ns in this deck;
  against 100 ps steps clk->dout moves by at most 2 ps and the transitions by 2 %). The nodes the
  last clock edge left floating relax slowly (at tt the average fell 57.5, 53.5, 50.9, 49.3,
  48.3 nW over windows 0.1-0.2, 0.2-0.4, ... 1.6-3.2 us, heading for about 47 nW); a change over
  3 % from the 0.8-1.6 us window counts as not settled (an error, not a verdict).

**read** (`read.sp`): setup and hold of `addr[1]` and `ce`, rise and fall (rise = the pin rising),
on read cycles; then the input capacitances (`caps.ctl`, here because this deck keeps 100 ps
steps). Words 0 = 00, 2 = ff (addr[1] rising reads 0 -> 2), 3 = 0f, 1 = f0 (falling: 3 -> 1),
5 = 33 (ce). A round is four test cycles, one per pin edge; what each leaves on dout differs from
both words the next test may read in W/2 bits (4 at 8 bits), so every outcome is a timed transition.
- Outcomes: *new* (the new pin value was captured: dout shows the new word within the deadlines,
  for ce rising: the read happens; for ce falling: dout does not change), *old* (the old value),
  *neither*. A read passes when every dout bit reaches 50 % of the right value within 110 % of the
  nominal clk->dout and nothing else changed.
- Setup passes when the new value is captured, hold when the old one is. One test informs both: a
  joint bisection per pin edge keeps the setup bracket (pass, fail) and the hold bracket (fail, pass)
  and tries the middle of the wider, from 0.05 T before to 0.19 T after the clock edge, until both
  are 12 ps or less (at tt the capture points lie 0.2-0.33 ns after the edge, 0.07-0.1 T).
- After a *neither* (an address glitch may open two word lines, which can flip a cell) words 0..3
  are rewritten before the next round. Each bracket end must have been seen, not assumed, and no
  outcome may contradict an earlier one; otherwise the deck reports an error for those rows.
- Confirmation: each setup one resolution step earlier and each hold one step later is tried again,
  and words 0, 2, 1, 3 are read back unchanged. Near the capture point the outcome varies by 10-20 ps
  with what the cycles before left behind, so a point whose outcome does not repeat moves out one
  more step and is tried again (after a read that puts a word W/2 bits away on dout), at most 4 times,
  then an error. The figures are these confirmed points: setup = minus the confirmed setup edge
  time, hold = the confirmed hold edge time (one or more 12 ps steps on the safe side of the
  bisection's bracket).
- `capacitance` of every input pin: after an idle cycle, with the clock low, then with it high, each
  pin rises 0 -> vdd alone; the charge its source delivers from 0.1 ns before to 1 ns after the ramp,
  over vdd. The charge is read from a current-controlled source copying the pin current into 1 nF
  (`meters.inc`): the integral of the sampled source current is not the delivered charge (the
  current steps at every ramp corner; with 2 ns steps even the meters scattered by 20 %, at 100 ps
  steps two solvers agree to 0.01 % in the clock-low state). The clock: one rise, chip disabled. A
  class's entry is its largest pin in its larger clock state (addr: A pins, din: W). The pins rise
  2 ns apart, so each clock state takes 2 ns per pin source plus 4 ns (30 ns for the 8x8's 13).

**write** (`write.sp`): setup and hold of `din[0]` and `we`, rise and fall, on write cycles.
- A write must finish while the word line is open, and the word line closes at the clock's falling
  edge; the deck cannot see a cell (no internal names), so the write deadline is set by the clock:
  first the smallest clock high at which word 4 takes its inverse (aa and 55 in turn, so every bit
  flips, half each way; read back) is bisected to 20 ps between 0.35 T and 0.6 T; test cycles then
  hold the clock high for 110 % of it. A write passes when the addressed cells hold the new data
  when read back, and dout did not change during the write.
- din[0] rising: a word whose bit 0 is 0 is written with every bit inverted; *new* = the read-back
  shows bit 0 = 1 (and the other W-1 bits inverted), *old* = bit 0 still 0 with the others inverted
  (the write happened with the old value). Falling: the same on a word whose bit 0 is 1. Words 4 and
  5 take either role; a word is rewritten only when neither has the bit 0 a test needs.
- we rising: the test cycle reads or writes word 6 (data = its inverse). *new* = a write (dout
  unchanged, read-back inverted), *old* = a read (dout shows the word by its deadline, read-back
  unchanged: the word that must not be written is not). we falling on word 7 the other way round.
  Reads at the short test clock high are slower than nominal: the deck measures clk->dout at that
  clock (two reads) and the read deadlines of the test cycles are 110 % of it.
- Same joint search (a converged search sits out later rounds), 12 ps, and confirmation (setup
  points, then hold points).

**clock** (`clock.sp`):
- `min_pulse_width` high: word 0 written 55 over aa, read, written aa over 55, read, all four
  cycles with the clock high for the tried time: every bit, both polarities, reads and writes.
  Passes when both reads show the written word within their deadlines and the writes leave dout
  alone. Bisected from 0.3 T (assumed to fail, must be seen failing) to 0.55 T, to 25 ps.
- `min_pulse_width` low: after lows of the tried time: write 55 into word 0, read word 2 (aa: right
  after a write of the opposite data in the same columns), read word 0 (55: right after a read of
  opposite data), read word 2, write aa into word 0, read word 1 (55), read word 0 (aa); then word 2
  and word 1 read again: the words read right after the write must not have been written. Every
  read within its deadline. Bisected from 0.25 T to 0.5 T, to 25 ps (at tt both minima sit near
  0.43 T).
- `minimum_period`: back to back at period P with high and low in the ratio of the two minima:
  write word 0 inverted, then for i = 1..7 write word i inverted and read word i-1 (the opposite
  data in the same columns, and after the next write: a write must not leak into the word before),
  then read word 7. Every word read, every cell checked, dout flips at every read (words start aa /
  55 by address parity). P = min high + min low first: if it passes it is the figure (a shorter
  period shortens a phase below its minimum); otherwise it grows 2 % a try (at most 12) and the
  first period that passes is the figure.

## Compare and tolerances

One table (`build/xcheck/xcheck.txt`): entry, index, Liberty, independent, ratio, verdict; the
measured values go to `build/xcheck/measured.json` (with each deck's run time and messages). A row
fails when the Liberty lacks the entry (named), the deck reported an error for it, or:
- times: |Liberty - independent| > max(10 % of |independent|, 25 ps);
- capacitance: > 10 % of the independent value;
- leakage: > 20 %. Leakage is set by the state of nodes nothing drives: the two methods reach the
  quiescent state differently (the characterizer from an operating point with nodesets and preset
  cells, this deck by clocking and waiting), and the tail above is still a few % above its limit
  at 3.2 us at tt (more at cold corners); 20 % still catches a wrong state or a missing leakage path.
The verdict says whether a failing Liberty value is optimistic (smaller than measured: for every
entry here smaller is the optimistic side) or pessimistic. Exit status 1 on any failing row.

Resolutions: constraints 12 ps (tolerance at least 25 ps), pulse widths 25 ps and period 2 %
(tolerance about 130 ps and 270 ps at tt).

## View faults (`make xcheck-faults`)

From `measured.json` and the Liberty (no simulation), each fault is planted in a copy of the text
and the compare must fail on the fault's own entry and nowhere else (a row already failing before
does not count). Faults go where the unfaulted row passes, when there is such a place:
`cell_rise`/`cell_fall` swapped; one pin's capacitance halved; one pin's `setup_rising` and
`hold_rising` swapped; one pin's `setup_rising` renamed `setup_falling` (the entry is then missing);
the rise and fall constraints of the pin and type whose measured rise and fall differ most, swapped
(if the Liberty's two values are within tolerance of each other the swap cannot show: reported as not
caught). The unfaulted Liberty must pass in the same run. Table in `build/xcheck/xcheck_faults.txt`.

## Measured: the old Liberty (`make liberty-ci` before the characterizer's fix), 8x8, tt

`JOBS=2 time make xcheck` on the 8x8 C-only extraction against
`build/macro_ci/attile_sram_8x8_m1__tt_025C_1v80.lib`: 7 min 44 s wall, 13.4 CPU-min (decks: write
291 s, clock 288 s, read 175 s, static 60 s; six ngspice runs of another job shared the 8 cores for
the first half). The same decks on an otherwise idle machine (against the fixed Liberty, below):
8 min 12 s wall, 14.6 CPU-min (write 307 s, clock 319 s, read 184 s, static 73 s) and the same
measured values to the last digit. With JOBS=2 the critical path is write + read. Exit 1, 15 of 29
rows pass:

| entry | Liberty | independent | verdict |
|---|---|---|---|
| dout cell_rise / cell_fall (0.05 ns, 0.05 pF) | 3.032 / 2.410 ns | 3.102 / 2.453 ns | pass / pass |
| dout rise / fall_transition | 0.107 / 0.077 ns | 0.112 / 0.079 ns | pass / pass |
| addr setup_rising rise / fall | -0.281 / -0.281 ns | -0.265 / -0.206 ns | pass / FAIL optimistic |
| addr hold_rising rise / fall | 0.225 / 0.225 ns | 0.300 / 0.242 ns | FAIL optimistic / pass |
| ce setup_rising rise / fall | -0.281 / -0.281 ns | -0.288 / -0.195 ns | pass / FAIL optimistic |
| ce hold_rising rise / fall | 0.225 / 0.225 ns | 0.323 / 0.230 ns | FAIL optimistic / pass |
| we setup_rising rise / fall | -0.281 / -0.281 ns | -0.265 / -0.206 ns | pass / FAIL optimistic |
| we hold_rising rise / fall | 0.225 / 0.225 ns | 0.300 / 0.242 ns | FAIL optimistic / pass |
| din setup_rising rise / fall | -0.169 / -0.169 ns | -0.265 / -0.195 ns | FAIL pessimistic / FAIL pessimistic |
| din hold_rising rise / fall | 0.338 / 0.338 ns | 0.300 / 0.230 ns | FAIL pessimistic / FAIL pessimistic |
| clk min_pulse_width high / low | 1.395 / 1.297 ns | 1.344 / 1.310 ns | pass / pass |
| clk minimum_period | 2.691 ns | 2.700 ns | pass |
| capacitance clk / addr / din / ce / we | 3.30 / 8.89 / 10.14 / 7.73 / 5.55 fF | 3.32 / 17.26 / 17.03 / 14.44 / 12.12 fF | pass / FAIL optimistic x4 |
| cell_leakage_power | 47.07 nW | 48.32 nW (drift 2.1 %) | pass |

The capacitances are the clock-low ones; with the clock high the same pins measure 5.7-10.4 fF
(1.6-2.1x less). The Liberty's one value per pin for both edges shows where the data edges differ:
every register captures a rising input about 0.27-0.3 ns after the clock edge and a falling one
about 0.2-0.24 ns after it. din: the Liberty asks for more than this check needs (it judges the
write by the cell's own flip time, which this check cannot see; see Limits).

Repeatability: near a capture point the outcome depends on the cycles before by 10-20 ps, so the
confirmed setup/hold figures move by a step (12 ps) between runs (din hold rising: 0.300 and
0.312 ns in two runs). The clock deck at `reltol` 2e-3 against 1e-3: min high 1.344 / 1.356 ns,
min low 1.310 / 1.310 ns, period 2.700 (2.65 failed) / 2.670 ns (passed at the sum).

`make xcheck-faults` on the same files: exit 1. The unfaulted Liberty fails (above); of the faults,
cell_rise/cell_fall swapped, clk capacitance halved, addr setup/hold swapped and addr
`setup_rising` -> `setup_falling` are caught on their own rows; ce hold_rising rise/fall swapped is
not (the Liberty's two values are equal). On a copy of this Liberty carrying the measured
constraints and capacitances (a stand-in for a fixed file, `build/xcheck/selfcheck.lib`, not
committed) the unfaulted file passes and all five faults are caught on their own rows.

## The fixed characterizer's Liberty

The Liberty of issue 14's characterizer (per-edge constraints from runs with the switching register
holding the opposite of what it must capture, `we`/`din` at 110 % of the minimum write high,
capacitance of every bus bit at the worst clock state, thresholds and transition limits in the
header), in CI's `xcheck-ci` stage on a clean clone (2 cores): all 29 rows pass, exit 0. The closest
rows: we and addr setup_rising rise (-0.289 against -0.264 / -0.265 ns, 25 / 24 ps, the Liberty on
the safe side, tolerance 26.4 / 26.5 ps), din hold_rising rise (0.312 against 0.334 ns, 22 ps of
33 ps) and minimum_period (2.644 against 2.700 ns, 2 %). `make xcheck-faults` with it: the
unfaulted file passes and all five view faults are caught on their own rows (rise/fall swapped on
din hold_rising, whose measured edges differ most). The full table is in `docs/macro.md`.
Measured on two cores in CI: 535 s for the stage (write deck 470 s at `reltol` 2e-4).

## The decks written per macro

Since the decks take the macro's widths from its `.subckt`, the 8x8 runs what it ran before: the
written `dut.inc` and `meters.inc` are the old hand-written files to the byte, and the templates'
loops over `macro.ctl`'s widths repeat the same commands. On the 8x8 C-only extraction against its
fixed tt Liberty (`JOBS=2`, cores 0 and 1, the other cores busy with other work) the hand-written
decks and the written ones (with the second stop of each round above) gave every value of
`measured.json` to the last digit, and the same deck logs but for the progress lines: 29 of 29 rows
pass. Deck times vary with the machine's load: 875 / 463 / 344 / 112 s (write / clock / read /
static, 921 s wall) for the hand-written decks, 867 / 433 / 278 / 87 s (868 s) and 663 / 316 / 269 /
94 s (681 s) in two runs of the written ones.

First run on another size: the 16x16 mux 2 (`attile_sram_16x16_m2`: A = 5, W = 8, 15 pin sources,
32 words) on its schematic netlist (`attile-sram macro --rows 16 --cols 16 --mux 2`, no Liberty
yet), at tt with the 8x8's index point (0.05 ns, 0.05 pF), with `xcheck.py`'s own functions to write,
run and read the decks (no compare: there is no Liberty to compare with). Every entry was measured,
no deck reported an error; the write deck's one `XC note` is the stop above. In ns, fF and nW:

| entry | 16x16 schematic |
|---|---|
| dout cell_rise / cell_fall | 1.861 / 1.424 |
| dout rise / fall_transition | 0.086 / 0.060 |
| addr setup_rising rise / fall, hold_rising rise / fall | -0.125 / -0.111, 0.156 / 0.142 |
| ce setup_rising rise / fall, hold_rising rise / fall | -0.139 / -0.111, 0.170 / 0.142 |
| din setup_rising rise / fall, hold_rising rise / fall | -0.146 / -0.111, 0.177 / 0.142 |
| we setup_rising rise / fall, hold_rising rise / fall | -0.125 / -0.111, 0.156 / 0.142 |
| clk min_pulse_width high / low, minimum_period | 0.793 / 0.817, 1.61 |
| capacitance clk / addr / din / ce / we | 1.60 / 3.91 / 3.91 / 3.73 / 3.90 |
| cell_leakage_power | 76.5 (drift 1.3 %) |

A schematic has no wiring, so these are not figures the extracted 16x16 will have (for scale, the
smaller 8x8's extraction reads in 3.10 ns and its pins measure 12-18 fF). Wall time 1933 s on two
cores (write 1750 s, clock 841 s, read 602 s, static 488 s), the write deck at `reltol` 2e-4 being
the critical path.

## Limits

- Sizes: the decks as written need A >= 3 (the read, write and clock decks use words 0..7), W >= 4
  (the read deck's five words 00, ff, 0f, f0, 33 must each differ from the others in 2 bits or
  more), at most 64 words (the static deck writes every word with 9 ns cycles, and its transient
  must stay on the 1 us time grid) and 2 + A + W <= 53 (the engine keeps a cycle's pins as one
  number, exact in a double). `xcheck.py` refuses other sizes, naming the reason. Of the compiler's
  sizes (rows and columns 2..64, mux 1, 2, 4) that leaves out fewer than 8 words (rows x mux), more
  than 64 (32 rows mux 4, 64 rows mux 2 and 4), words of 1 or 2 bits (columns / mux below 4) and
  64-bit words (64 columns mux 1).
- One pin per class is timed (addr[1], din[0]); the Liberty has one value per bus.
- The decks' `save` commands (dout, the charge meters) do not hold: `delete all`, which the engine
  runs before each round's stop and so before the first `tran`, deletes saves too, and with no save
  ngspice keeps every node of the netlist. Results are not affected; memory and time may be.
- addr and ce are timed on read cycles only, din and we on write cycles only (as the Liberty's
  definitions); an address edge in a write cycle is not tested.
- The write deadline is the clock's falling edge at 110 % of the smallest write high, not 110 % of
  a cell's own flip time (which no port shows); it allows 0.1 x 1.35 ns of push-out at tt where the
  cell-time definition would allow about 0.2 ns.
- Decks are written for any corner (windows and ranges scale with the measured clk->dout) but were
  run at tt only. A deck's transient must end before 1 us (the time grid above); the decks stop with
  an error otherwise (seen once, with a longer period search than today's).
- Near a capture point the outcome depends on history by 10-20 ps: the confirmed figures are
  repeatable to about one 12 ps step, a third to a half of the 25-30 ps tolerance.
- The leakage is read on a tail still falling about 2 % per doubling of time (at tt); colder corners
  relax more slowly and may need a longer idle (the deck then reports "not settled").
- The old Liberty's `min_pulse_width` low (judged on dout[0] only, as issue 14 found it) is within 1 % of
  this check's every-bit, both-polarity figure, so this check does not flag it.
