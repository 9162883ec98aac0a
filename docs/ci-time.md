# CI stage CPU time and the 2-core run

CI (`.ci/run` -> `make test` -> `scripts/ci/stages.sh`) must finish within
60 minutes on a 2-core machine.

`make bench-ci` measures it: a clean clone of HEAD, `CI=true HOME=<empty>
taskset -c $(BENCH_CORES) bash .ci/run` (cores 0,1 unless given), the stage
table into `build/reports/bench_ci.txt`. A benchmark, not a test.

## Measured on two cores: 40.6 and 48.5 minutes (issue 17: the trimmed model library, KLU, pass/fail numerics)

Both runs below were of commits that also judged the constraint tests' cells
0.5 ns after the window's clock fall; that change was withdrawn after them
(docs/macro.md, "Simulation throughput"), which lengthens those transients
again by up to a fifth. CI on the final commit was not timed on two cores.

`make bench-ci BENCH_CORES=4,5` on commit 2784283 ("bench-main / bench-ci:
nor the calling make's BUILD"), 2026-12-17 18:18-18:59 UTC: 16 of 16 stages
passed in 2436 s and the run ended with the unmet list. The other six cores
ran the main job's benchmark (two), a 16x16 characterization (two) and the
cross-check's own runs (two) throughout. Over the 30-minute target of issue
17 (`ci_two_cores` stays on the unmet list with this figure), under the
60-minute budget.

A second run, `make bench-ci BENCH_CORES=0,1` on commit 312e84c (the
cross-check for any macro size; no other change to what CI runs),
19:03-19:52 UTC, passed 16 of 16 stages in 2910 s (48.5 min): the other six
cores ran the main job's benchmark and the 16x16 cross-check's four decks.
Its stages: unit 223, probe 3, spec 143, bench-pex-ci 73, drc 23,
logic-check 72, lvs-selftest 13, lvs 10, pex 7, periphery-ci 73, pattern-ci
92, block-ci 32, macro-ci 785, macro-check-ci 16, xcheck-ci 1133, faults 212
s. The same stages took up to 1.4x longer with the heavier neighbours
(xcheck-ci 1133 against 820 s): the machine's load moves these figures by
that much.

| level | stage | before (s), 71.7-min run | after (s) | what changed it |
|---|---|---|---|---|
| unit and netlist | unit | 182 | 179 | ngspice tests load the trimmed library |
| | probe | 19 | 2 | one ngspice run: 27 s of loading gone |
| leaf cells | spec | 357 | 138 | 23 bitcell decks, each 25-30 s less |
| | bench-pex-ci | 141 | 72 | the same |
| | drc | 29 | 21 | (no ngspice) |
| | logic-check | 97 | 75 | (no ngspice) |
| | lvs-selftest | 15 | 13 | |
| | lvs | 9 | 10 | |
| | pex | 10 | 6 | |
| | periphery-ci | 70 | 74 | |
| arrays | pattern-ci | 163 | 95 | trimmed library, KLU |
| | block-ci | 29 | 31 | |
| macro | macro-ci | 1597 | 715 | trimmed library, KLU, pass/fail numerics, shorter waits |
| | macro-check-ci | 15 | 12 | |
| | xcheck-ci | 1138 | 820 | (the cross-check keeps the kit's whole library) |
| faults | faults | 428 | 173 | trimmed library |
| | total | 4299 | 2436 | |

The before column is the 71.7-minute run below (same kind of machine, also
pinned to two cores, with other work on the others). Stages whose work did
not change (drc, logic-check, the LVS stages) ran 0.7-1.1x their time there,
so part of every difference is the machine's load, not the change.

The 8x8 tt Liberty that `macro-ci` wrote in the first run is byte for byte
the one a `make liberty-ci` at `JOBS=2` on two other cores and one at
`JOBS=4` on four cores wrote (`build/p4`, `build/p3`, 700 s and 381 s): the
runs do not depend on how many run at once. The second run's differs from
it in one digit, leakage 47.0971 against 47.0972 nW: each run extracts the
layout anew, and Magic numbers devices and capacitors differently from run
to run (`benches/xcheck/README.md`), which reorders the matrix. The
cross-check passed 29 of 29 rows in both.

Where the remaining 41 minutes go: `macro-ci` (12 min) and `xcheck-ci` (14
min) simulate the 8x8 at tt, each on its own decks, transient after
transient: one 10.6 ns transient of its extraction (about 1,400
transistors) took 6.4 s of analysis on one core at 40 ps steps, 4.4 s of it
evaluating the devices (ngspice's `rusage`), and a Liberty needs about 180
of them. Loading and parsing are no longer the cost; what is left is the
number of transients, their length and the devices in them.

## Measured on two cores: 71.7 minutes (issue 15: the bitcell's second methods, device leakage, the column bench, faults at three seeds), on a slower machine

A clean clone of main (2026-12-17, commit 1dfc2fb "README: the bitline
faults, the second methods and the column wire figures", 09:00-10:17 UTC),
`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`: 16 of 16 stages
passed in 4299 s and the run ended with the unmet list (9 rows). That is over
the 60-minute budget of a CI run (hard limit 120) and over the 30-minute target of
issue 17 (`ci_two_cores` on the unmet list).

Most of the growth is the machine, not the change: this session's machine
ran the stages issue 15 did not touch 1.3-2.1 times slower than the one that
measured 35.1 minutes (`macro-ci` 1597 s against 778, `xcheck-ci` 1138 against
535, `pattern-ci` 163 against 128, `unit` 182 against 135), and the same
ngspice deck alone took 28 s once and 36 s later on an idle machine. What
issue 15 added: `spec` 357 s against 120 (each library section now runs four
decks, not two: the leakage deck, which must hold its one cell alone, and the
16-row column deck at every corner point, about 53 s of CPU for three points
at tt; plus the 900-point DC write sweep and six fit points per device
role), `bench-pex-ci` 141 against 82, and `faults` 428 against 132 (the
cell-ratio-1 fault at three seeds, the bitline fault).

| level | stage | 2-core wall (s) | 35.1-min run (s) |
|---|---|---|---|
| unit and netlist | unit | 182 | 135 |
| | probe | 19 | 14 |
| leaf cells | spec | 357 | 120 |
| | bench-pex-ci | 141 | 82 |
| | drc | 29 | 17 |
| | logic-check | 97 | 60 |
| | lvs-selftest | 15 | 9 |
| | lvs | 9 | 7 |
| | pex | 10 | 6 |
| | periphery-ci | 70 | 51 |
| arrays | pattern-ci | 163 | 128 |
| | block-ci (now with the column wire check) | 29 | 20 |
| macro | macro-ci | 1597 | 778 |
| | macro-check-ci | 15 | 10 |
| | xcheck-ci | 1138 | 535 |
| faults | faults (12 planted faults) | 428 | 132 |
| | total | 4299 | 2104 |

## Measured on two cores: 35.1 minutes (issue 14: the Liberty's constraints per edge, the independent cross-check)

A clean clone of main (2026-12-17, commit 0a7c1ca "docs/macro.md: the Liberty
against the independent cross-check ...", 05:21-05:56 UTC),
`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, while cores 2-7 ran
the main job (`make`, JOBS=6): 16 of 16 stages passed in 35 min 7 s and the
run ended with the unmet list (10 rows). Over the 30-minute target of issue 17
(met at 23.0 minutes before this change): the row `ci_two_cores` is back on
the unmet list.

| level | stage | 2-core wall (s) | before (s) |
|---|---|---|---|
| unit and netlist | unit | 135 | 137 |
| | probe | 14 | 14 |
| leaf cells | spec | 120 | 145 |
| | bench-pex-ci | 82 | 104 |
| | drc | 17 | 24 |
| | logic-check | 60 | 67 |
| | lvs-selftest | 9 | 13 |
| | lvs | 7 | 7 |
| | pex | 6 | 6 |
| | periphery-ci | 51 | 54 |
| arrays | pattern-ci | 128 | 156 |
| | block-ci | 20 | 29 |
| macro | macro-ci (Liberty: 21 runs after a two-run scout) | 778 | 445 |
| | macro-check-ci | 10 | 11 |
| | xcheck-ci (independent cross-check, view faults) | 535 | - |
| faults | faults | 132 | 163 |
| | total | 2104 | 1375 |

Where the 12 minutes came from: `macro-ci` +333 s (the characterization's CPU
went from 10 min 37 s to 27 min 17 s: sixteen constraint runs in place of
four, both edges of every pin class at 12.5 ps resolution or finer, every bus
bit's capacitance at two clock levels, four minimum-high cases and two
minimum-low polarities), and the new `xcheck-ci` 535 s (its write deck, 470
s at `reltol` 2e-4, is the longest).

## Measured on two cores: 23.0 minutes (one thread an ngspice run, stages in level order)

A clean clone of main (2026-12-17, commit "Merge branch 'wt-jobs' ...",
01:00-01:23 UTC), `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`
(no `RUSTUP_HOME` in the environment: `.ci/run` sets it), on an otherwise
idle machine: `make deps`, `cargo fetch --locked` into the empty HOME, then 15
of 15 stages passed; `.ci/run` took 1378 s from its first line and ended
with the unmet list (12 rows).

| level | stage | 2-core wall (s) |
|---|---|---|
| unit and netlist | unit | 137 |
| | probe | 14 |
| leaf cells | spec | 145 |
| | bench-pex-ci | 104 |
| | drc (with floating_met) | 24 |
| | logic-check | 67 |
| | lvs-selftest | 13 |
| | lvs | 7 |
| | pex | 6 |
| | periphery-ci | 54 |
| arrays | pattern-ci | 156 |
| | block-ci | 29 |
| macro | macro-ci | 445 |
| | macro-check-ci | 11 |
| faults | faults (11 planted faults, one table) | 163 |
| | total | 1375 |

Where the half came from, measured: the `ngspice` on PATH links OpenMP, and
each run used to start a thread per core it may use. The bitcell benches run
two decks at once and two ngspice processes each (corner and transient), so
on two cores eight busy threads shared two cores. With `set num_threads=1`
in every run folder's `.spiceinit` and at most `JOBS` processes at once, the
same `make spec` (`taskset -c 4,5`) ran its 11 decks in 147 s; the commit
before (2904255, `taskset -c 2,3`, at the same time) took 633 s, and the 88
rows of the two specification tables are the same to the printed digit.
The earlier two-core runs below were also taken beside other work on the
other cores, which the new run was not.

## Measured on two cores: 46.8 minutes (Liberty windows from a scout, leakage from the operating point)

A clean clone of main (2026-12-16, commit "R+C netlists in the macro
benches ...", 18:36-19:23 UTC), `CI=true taskset -c 0,1 bash .ci/run`, while
cores 2-7 ran an R+C Liberty characterization (four ngspice processes):
14 of 14 stages passed in 2806 s.

| stage | 2-core wall (s) |
|---|---|
| unit | 195 |
| probe | 17 |
| spec | 674 |
| bench-pex-ci | 392 |
| drc | 23 |
| faults | 150 |
| logic-check | 91 |
| lvs-selftest | 11 |
| lvs | 9 |
| pex | 7 |
| macro-ci | 727 |
| macro-check-ci | 15 |
| pattern-ci | 402 |
| signoff-ci | 93 |
| total | 2806 |

`macro-ci` now runs a scout first (one read and one write at a 16 ns clock
high) and holds the clock high 4.5 ns (1.5x the 2.997 ns read) with one
more bisection step, yet it took 727 s against 849 s: the leakage run now
settles in its first 10 ns window, where the clock-pulse run doubled. The tt
figures of this run: clk->dout 2.979 / 2.366 ns, period 2.691 ns confirmed
back to back at the first try, leakage 47.07 nW (the clock-pulse method
gave 47.14 nW at tt, where it did settle), OpenSTA timed clk -> dout[0].

## Measured on two cores: 49.4 minutes (post-layout Liberty in CI)

A clean clone of main (2026-12-16, commit "liberty: delay and transition runs
at a 10 ps longest step ...", 12:24-13:14 UTC), `CI=true taskset -c 0,1 bash
.ci/run`, while the other six cores ran the main job (`make`, load about 16):
14 of 14 stages passed in 2966 s.

| stage | 2-core wall (s) |
|---|---|
| unit | 233 |
| probe | 33 |
| spec | 532 |
| bench-pex-ci | 408 |
| drc | 35 |
| faults | 159 |
| logic-check | 124 |
| lvs-selftest | 20 |
| lvs | 13 |
| pex | 10 |
| macro-ci | 849 |
| macro-check-ci | 17 |
| pattern-ci | 422 |
| signoff-ci | 111 |
| total | 2966 |

`macro-ci`'s `liberty-ci` now characterizes the 8x8's C-only extraction
(LVS, then `PEX=c` extraction, then ngspice) instead of its schematic. What
keeps it near its old time: the transients start from the `.ic` state
(`uic`; the operating point with the preset nodes cost more than most runs),
small coupling capacitors are lumped to ground (a transient 30.5 -> 20.0 s),
and the CI form bisects constraints to 100 ps (4 steps, was 6). The tt
figures of this run: clk->dout 2.988 / 2.366 ns, period 2.770 ns confirmed
back to back, OpenSTA timed clk -> dout[0].

## Measured on two cores: 47.7 minutes (before)

A clean clone of main (2026-12-16, commit "views: liberty_summary test ...",
08:33-09:21 UTC), `CI=true taskset -c 0,1 bash .ci/run`: the whole CI pinned
to two cores (`nproc` says 2 there, so every stage sizes its parallelism to
two), while the other six cores ran a Liberty characterization (load about
17 on the machine). 14 of 14 stages passed:

| stage | 2-core wall (s) |
|---|---|
| unit (includes the release build of a clean clone) | 269 |
| probe | 25 |
| spec | 574 |
| bench-pex-ci | 377 |
| drc | 33 |
| faults | 138 |
| logic-check | 115 |
| lvs-selftest | 21 |
| lvs | 14 |
| pex | 11 |
| macro-ci | 771 |
| macro-check-ci | 24 |
| pattern-ci | 376 |
| signoff-ci | 116 |
| total | 2864 |

What brought it there from the estimate below (80.5 min of CPU/2 for the
stages then):

- the short bench form no longer runs the data-retention sweeps (about half
  of each corner deck; no specification row checks `drv_mv`, the full form
  `make bench` still reports it): `spec` 574 s;
- `bench-pex-ci` runs the seeded Monte Carlo on the extracted cell and holds
  its read SNM rows against their limits post-layout (`--post-layout-must-pass`,
  which `bench-pex` never did); the corner rows on the extracted cell stay in
  `make bench-pex`: 377 s instead of 1464 s of CPU/2;
- the Liberty CI form has one input slew and two loads (1 x 2 tables,
  constraints bisected once per pin): `macro-ci` 771 s.

Stages added since the estimate: `logic-check` (the macro's 13 logic cells,
DRC + LVS + an abutted row) and `macro-check-ci` (the 8x8 macro's DRC and
LVS; since this run it runs the two side by side).

## The estimate before the trims (CPU time per stage)

Each stage was run alone, on the branch
`wt-review` after the changes listed below, with

```sh
taskset -c 2-7 /usr/bin/time -v make <stage>            # unit probe spec bench-pex drc faults lvs-selftest lvs pex
taskset -c 2-7 /usr/bin/time -v make BUILD=build/mX <stage>   # macro-ci pattern-ci signoff-ci (own build dir each, run side by side)
```

CPU = user + sys of the whole make run (children included). `bench-pex` ran
after `spec` in the same `build/`, as in CI, so it reuses the schematic
figures. The compiler was already built for every stage; a clean clone's
first stage (`unit`) also pays the release build, measured separately with
`taskset -c 2-7 /usr/bin/time -v cargo build --release --locked` on an empty
target dir.

Conditions (2026-12-16, 06:00-07:55 UTC): the 8-core machine was shared with
other engineers' ngspice jobs, load average 50 to 95, and these runs were kept
off cores 0-1. The wall times below are therefore several times an unloaded
run's (`spec` got 1.4 of its 6 cores) and are not an estimate of anything;
the CPU times are the figures to use. No unloaded 8-core per-stage wall time
was available, so the 2-core column is CPU / 2: a lower bound that holds
only if every stage keeps both cores busy all the time.

| stage | exit | wall, loaded (s) | CPU user+sys (s) | 2-core estimate, CPU/2 (s) |
|---|---|---|---|---|
| clean release build (first stage on a clean clone) | 0 | 1132 | 369 | 185 |
| unit | 0 | 136 | 56 | 28 |
| probe | 0 | 214 | 42 | 21 |
| spec | 0 | 1392 | 1905 | 952 |
| bench-pex | 0 | 3946 | 2929 | 1464 |
| drc | 0 | 38 | 30 | 15 |
| faults | 0 | 1232 | 397 | 198 |
| lvs-selftest | 0 | 19 | 17 | 8 |
| lvs | 0 | 14 | 12 | 6 |
| pex | 0 | 10 | 8 | 4 |
| macro-ci | 0 | 4097 | 2520 | 1260 |
| pattern-ci | 0 | 2864 | 1179 | 589 |
| signoff-ci | 0 | 3108 | 199 | 100 |
| total | | | 9663 | 4832 |

On two cores the stages need at least 4832 s, 80.5 min, against the
60 min budget, even with the removals below (before them `bench-pex` also
re-ran the 1905 s CPU short bench: about 96 min). The budget needs at least
another 1250 s of 2-core time (2500 s CPU) cut; `bench-pex` (1464 s),
`macro-ci` (1260 s), `spec` (952 s) and `pattern-ci` (589 s) are 88 % of it.

## What was removed (work done twice)

- `bench-pex` depended on `bench-short`, so the short schematic bench (1905 s
  CPU with the spec check, measured above as `spec`) ran again in the
  `bench-pex` stage. It now depends on the figures file
  `build/reports/bitcell_schematic_figures.json` and reuses the `spec` stage's.
- `signoff-ci` ran `fault-no-taps`, which the `faults` stage also runs.
- `scripts/pex/run.sh` stripped the well labels again after LVS had; it now
  extracts the LVS run's `layout.gds` (and refuses one whose LVS did not pass).

## Where the remaining time goes (measured, not yet changed)

- The bitcell corner decks of `spec` and `bench-pex`: one schematic `tt`
  section deck alone took 199 s CPU (static sweeps), its transient deck 115 s,
  a 40-cell Monte Carlo deck 79 s (`/usr/bin/time ngspice -b deck.sp` on the
  decks `make spec` wrote). In the static deck the nine data-retention
  sweeps (0.6 V down to 0.045 V) took about half of the run time (file
  times of `p0_read.txt` to `p0_drv8.txt`, all five sections), yet no
  specification row checks `drv_mv` (it is reported only), and the parser
  stops at the first supply whose hold SNM is below 25 mV, so every sweep
  after that one is run and never read: on the signed-off cell (DRV 78 mV
  at ss to 351 mV at sf, 27 C) that is the last 1 (ss) to 6 (sf) of the nine
  per section, the low-supply sweeps that converge slowest.
- `bench-pex` runs the whole short bench, Monte Carlo included, on the
  extracted cell (R+C), which is several times slower than the schematic; its
  spec call has no `--post-layout-must-pass`, so in CI the post-layout
  figures are printed, not checked against the limits.
- `pex` and `bench-pex` re-run LVS (and `bench-pex` the R+C extraction) of
  cells the `lvs` and `pex` stages just did: about 10 s CPU, left as is so a
  lone `make pex` always sees the compiler's current layout.

## Nothing outside build/

After every stage above `git status --porcelain --ignored` listed only
`build/` and `target/`. The `unit` stage did leave test files in the system
temp dir (`attile-bench-*`, `attile_lef_*`, `attile_sta_*`,
`attile_verilog_*`); the tests now remove them once they pass.
