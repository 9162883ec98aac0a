# Bitcell milestone (issue 3)

The first release is one 6T bitcell whose margins are measured at corners and
under seeded mismatch, and held by `make spec` against `spec/spec.toml` (the
one source of every specification row and its original figure).

Reproduce: `make spec` (short form, 40-run Monte Carlo, CI), `make bench`
(full corner grid), `make yield` (1000 runs), `make spec-fault` (the planted
cell-ratio-1 fault must fail a read SNM row at each of three seeds),
`make bitline-fault` (the planted missing access device must fail the
bitline row), `make block-ci` (the column wire figures against the
extraction). Reports:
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

Two alpha-power (Sakurai-Newton) models of the cell's own devices, both
fitted in every corner deck from the same simulated device currents
(`crates/benches/src/bitcell/hand.rs`; bias points in `decks.rs`
`fit_devices`). The tool prints both beside the simulated figures (columns
`hand sharp-VT:` and `subthreshold:`; figure keys `hand_sharp_*_mv` and
`hand_*_mv`).

- **Sharp-VT** (the model this section described before): Id,sat = K
  (Vgs - VT)^alpha and nothing below VT; VT, alpha, K from Id at Vgs = VDD,
  0.75 VDD and 0.5 VDD (Vds = VDD).
- **Subthreshold**: Vgs - VT replaced by ov = s ln(1 + exp((Vgs - VT)/s)),
  s = alpha n kT/q at the corner's temperature, in Id,sat and in Vdsat (so in
  the linear region too). Far above VT, ov = Vgs - VT; far below, Id falls
  one decade per n kT/q ln 10 (for alpha = 2 this is EKV's 2 n kT/q). Two
  more bias points per device lie in weak inversion (Vds = VDD): the nfets at
  0.12 and 0.22 VDD, the pfet at 0.30 and 0.36 VDD (gate referred to VDD),
  chosen from gate sweeps of each device at every section, temperature and
  supply to stay below VT. They are metered at the source: the drain
  junction carries the simulator's gmin (1e-12 S, about 2 pA at VDD), while
  the channel current at the lower point falls to 0.21 fA (access device,
  `fs` -40 C 1.62 V: `p2_fit_ax4` in `build/sim/bitcell_fs/deck.log`).
  The fit passes exactly through Id at VDD and 0.75 VDD and through both
  weak-inversion currents: n from their ratio, VT where the model meets the
  upper one, alpha and K from the two strong-inversion points, repeated
  until all settle. Five points over-determine four parameters, so the one
  nearest VT, 0.5 VDD, is left out and printed as a check (model over
  measured current).

Both take Vdsat from one linear point (Vgs = VDD, Vds = 0.1 V); both leave
out body effect and channel-length modulation. The half-cell transfer curves
are solved from Kirchhoff's law at each input voltage and reduced by the same
largest-square code as the simulated curves; the write trip is the bitline
voltage at which the access device sinks the pull-up's current with q at the
other half's trip point.

Fits at tt 27 C 1.8 V (the tool's table `hand fits at 27 C 1.8 V`):

| device | VT sharp -> subthreshold | alpha sharp -> subthreshold | n | model / measured Id at 0.5 VDD |
|---|---|---|---|---|
| pull-down | 0.766 -> 0.682 V | 1.13 -> 1.25 | 1.44 | 1.30 |
| access | 0.775 -> 0.692 V | 1.10 -> 1.22 | 1.44 | 1.32 |
| pull-up | 0.788 -> 0.899 V | 1.94 -> 1.65 | 2.24 | 0.96 |

Figures at tt 27 C 1.8 V:

| figure | hand, sharp-VT | hand, subthreshold | simulated |
|---|---|---|---|
| hold SNM | 772 mV | 667 mV | 678 mV |
| read SNM | 511 mV | 397 mV | 388 mV |
| write trip | 707 mV | 696 mV | 721 mV |

Over the 16 corners of `make spec`, against the simulated figures: read SNM
sharp-VT +12 to +62 % (worst `sf` 85 C 1.62 V, 413 against 255 mV),
subthreshold -3 to +12 % (worst `sf` -40 C 1.62 V, 347 against 311 mV); hold
SNM sharp-VT +7 to +28 %, subthreshold -3 to +3 %; write trip -22 to +19 %
with either model (subthreshold conduction moves it by 16 mV at most). The
rank order of the 16 corners (Spearman's rho against the simulated order):
read 0.89 sharp-VT, 0.97 subthreshold; hold 0.95 and 0.98; write trip 0.94
and 0.94.

Why the sharp-VT read SNM is high (corrected). This section used to blame
the left-out body effect; that was never measured and is withdrawn.
Modelling the measured conduction below threshold closes all but 9 mV of
the gap by itself (511 -> 397 mV against 388 mV), body effect still left out
of both models. An alpha-power fit through 0.5-1.0 VDD puts the nfets' VT
at 0.77 V and the sharp model has them off below it, but they conduct
exponentially there with n = 1.44 (86 mV per decade at 27 C). Carrying that
current moves the fitted VT down by 84 mV, to 0.68 V, and adds the
exponential tail below it, so the pull-down of the half cell whose input
rises from 0 starts pulling against the access device that much earlier and
the largest square between the two read curves shrinks. The same conduction
lowers the hold SNM by 105 mV at tt, to within 2 % of simulation. The write
trip is a strong-inversion contest between access device and pull-up that
this term barely touches; its remaining error is the hand form's. Body
effect on the access device was not measured here.

Repeat: `make spec JOBS=2` (report `build/reports/bitcell_schematic.txt`,
3.5 min on two cores), or the corner decks alone with the same hand
figures: `cargo build --release --locked`, then
`JOBS=2 target/release/attile-sram --build build bench --spec spec/spec.toml --no-mc --mc-runs 2 --seed 1`
(2 min).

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
  `crates/benches/src/bitcell/column/`): the column as the tiler builds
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
  16 points; 1.022-1.033 at tt with the extracted cell. The band is 10 %
  (`second::BITLINE_T100`, in the second-method table of `make spec`): a
  factor 2, the wrong side, or another corner's current (I_read spans
  71-219 uA) fall far outside. The plain C x 0.1 V / I(VDD) is 1.5-2.3x short of the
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
  Worst at sf / ff 85 C 1.98 V (114.2 / 66.3 pA; tt 27 C 1.8 V 0.228 pA,
  ss -40 C 1.62 V 0.014 pA). The operating points run with ngspice's `gmin`
  at 1e-17 S: at its default 1 pS the five reverse-biased junctions of a
  cell carry 5 x VDD x 1 pS, 9.2 pA at 1.8 V, which is what the row used to
  report at typical and cold (forty times the devices' 0.228 pA). The
  figure is refused if it moves by more than 3 % (or 1 fA) when `gmin` drops
  another decade; measured, it moves by under 0.5 % at every corner. Below
  about 10 fA the figures step in quanta of 0.44 fA (ngspice's current
  resolution here), so the cold-corner figures are good to a few percent.
  The cell holding 1 sits in a deck of its own (`bitcell_<section>_leak`):
  the settled-current transient below does not converge with a second cell
  in the circuit.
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

The tt row's catch depends on the draw: at tt the fault's mean - 6 sigma95
sits within a few millivolts of 150 mV. `make spec-fault` therefore plants it
at seeds 1, 2 and 3 (`FAULT_SEEDS`) and passes only if every seed fails a
read SNM row on a measured figure. Measured (`make spec-fault FAULT_SEEDS="1
2 3 4 5"`, mean - 6 sigma95 in mV):

| seed | read_snm_tt (150 mV) at 1.8 / 1.62 / 1.98 V | read_snm_ss_cold (80 mV) at sf -40 C / sf 85 C 1.62 V |
|---|---|---|
| 1 | 146.6 / 143.1 / 143.0: fails | 57.3 / -9.7: fails |
| 2 | passes at all three (152-158) | 69.8 / 9.7: fails |
| 3 | 1.98 V only: 146.5 | 63.7 / -4.1: fails |
| 4 | 146.1 / 144.8 / 139.8: fails | 58.5 / -2.6: fails |
| 5 | 132.2 / 133.7 / 125.1: fails | 46.7 / -17.6: fails |

So the row that catches the fault at every seed is `read_snm_ss_cold` at the
fast-n/slow-p section (`sf`), cold and hot; `read_snm_tt` catches it at four
of five seeds. (At sf 85 C the fault's lobes close in part of the draw; there
the rotated-axes second method finds slivers the bisection does not count and
the two disagree, which fails the fault's run a second time.)

## Measured (short form, `make spec`, schematic, seed 1)

Leakage in pA; dBL@2ns, t100 and est on the 16-row column; DRV only in the
full form (`make bench`), once per section deck at its first point.

```
corner (mV)          hold     read     SVNM  SINM uA      WTV   WTI uA    wtrip  leak pA      DRV  dBL@2ns  t100 ps   est ps    t/est   rd bnc   fall % cleanWL%   hand sharp-VT: hold  read wtrip   subthreshold: hold  read wtrip
ff:27:1.8           636.6    343.5    655.6    276.5    980.4     19.8    802.1    2.177        -   1839.1     24.9     24.8    1.007    294.8     14.2     26.9                   720   477   722                  623   361   709
ff:85:1.62          586.0    302.0    581.5    211.4    878.5     14.6    688.6   48.935        -   1654.5     33.3     33.4    0.999    251.2     16.8     32.2                   679   436   639                  578   319   629
ff:85:1.98          650.3    332.8    692.8    259.9   1089.1     28.9    910.7   66.251        -   2023.2     21.7     21.5    1.010    302.9      9.0     20.6                   716   445   747                  633   336   734
fs:-40:1.62         713.1    434.0    636.4    246.8    877.5     13.0    419.1    0.054        -   1645.3     57.4     57.5    0.997    342.3     21.1     34.2                   782   507   459                  706   459   458
fs:27:1.8           764.0    470.0    687.1    280.4    969.6     21.8    522.2    0.718        -   1830.4     45.6     45.6    0.999    398.2     15.3     26.2                   821   541   523                  756   471   516
fs:85:1.62          694.5    425.3    636.3    192.8    851.7     16.6    416.5   26.305        -   1604.3     64.6     65.2    0.991    355.0     16.5     29.7                   741   478   406                  701   431   402
fs:85:1.98          785.3    478.9    726.1    290.4   1073.6     30.9    615.6   29.124        -   2006.6     38.7     38.7    0.999    433.9      9.4     19.4                   839   540   558                  771   463   547
sf:-40:1.62         556.8    311.2    508.4    268.4    980.6      5.3    755.1    0.024        -   1650.1     38.0     37.9    1.001    225.0     27.7     42.1                   711   484   748                  550   347   735
sf:27:1.8           585.1    303.1    654.9    252.0    979.5      9.7    901.2    4.372        -   1839.5     27.7     27.5    1.005    255.8     15.6     28.8                   695   455   787                  570   317   772
sf:85:1.62          531.2    254.7    578.2    185.4    877.5      6.5    789.8   82.783        -   1656.6     37.6     37.6    1.000    205.2     19.4     36.5                   657   413   717                  522   268   707
sf:85:1.98          596.1    284.1    687.8    231.1   1093.1     18.7   1033.8  114.242        -   2028.1     22.7     22.5    1.009    255.8     10.0     22.5                   692   425   824                  580   286   809
ss:-40:1.62         652.3    402.5    613.2    247.4    896.8      6.1    507.4    0.014        -   1645.5     73.9     74.0    1.000    309.1     23.2     36.8                   770   508   610                  671   440   606
ss:27:1.8           716.6    429.2    659.2    268.1    994.6     10.9    636.8    0.079        -   1833.1     54.0     53.9    1.002    364.6     15.1     26.7                   804   535   669                  709   438   660
tt:27:1.62          631.8    358.6    596.5    240.8    885.7      9.8    606.5    0.129        -   1653.1     46.4     46.4    0.999    285.7     20.3     34.5                   729   477   642                  625   379   636
tt:27:1.8           677.7    387.7    657.6    285.2    985.4     15.3    721.1    0.228        -   1838.8     35.1     35.0    1.004    329.6     15.0     26.9                   772   511   707                  667   397   696
tt:27:1.98          718.3    409.1    715.7    322.4   1088.7     21.9    834.9    0.480        -   2024.1     28.0     27.8    1.008    365.4     10.7     21.1                   803   530   765                  696   408   749
```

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

## Second methods

Beside every row, `make spec` measures its figure a second, independent way
and prints both with their ratio (`second methods:` after the rows; JSON
`second_methods` in `build/reports/spec.json`). A corner whose two figures
differ by more than the stated band, a row corner with no second figure, or a
band wider than 25 % of the figure (or an absolute floor wider than 25 % of
the row's limit: a factor of 2 could pass) fails the run. A post-layout
figure file given to `spec --post-layout` is compared with its own second
methods too.
Tolerances are in `crates/benches/src/bitcell/second.rs`; the checker and its
just-past cases (x2, x0.5, 5.1 % off a 5 % band, swapped corners, a missing
second, a band too loose) in `crates/spec/src/second.rs`.

| row | first | second | band | measured ratio (16 corners) |
|---|---|---|---|---|
| hold SNM, bounce fall | largest square by bisection on the butterfly | rotated axes (Seevinck): largest gap between the turned curves / sqrt 2 | 2 % or 2 mV; fall 5 % or 0.5 points | 1.0000-1.0005; fall 0.977-1.004 |
| read SNM (Monte Carlo rows) | mean - 6 sigma95 of the 40 cells' butterflies | the same cells on rotated axes | 2 % or 2 mV | 0.9999-1.0017 (extracted cell, `make bench-pex-ci`: 0.9925-1.0007) |
| write trip | bitline ramped 1.8 V in 40 ns, q crossing VDD/2 | DC sweep of the bitline from VDD down, VDD/900 steps | 8 % | 1.028-1.063 (the ramp lags: 45 mV/ns against ~0.5 ns for q to fall once the high state is gone) |
| leakage | operating point, gmin 1e-17 | the cell holding 1 released from q = 1.5 V, qb = 0.2 V, its current averaged over 10-20 ns (reltol 1e-6, abstol 1e-16) | 10 % or 2 fA | 0.979-1.054 |
| area | frame width x height from the sizing | bitcell placement pitch in a compiled 16x16 block | 1 % | 1.0000 |
| bitline differential | transient time to 100 mV on the column | charge estimate: the read current along the word line's rise draws C_bitline x 0.1 V | 10 % | 0.991-1.010 |

Reproduce: `make spec` (the table), `cargo test --release -p spec second`.

## Open findings

- The bounce row depends on where the word-line driver sits. With the word
  line on the block's own rails, as compiled, it passes everywhere; the
  tightest points (short form, schematic) are sf -40 C 1.62 V 27.7 % and
  ss -40 C 1.62 V 23.2 % (tt 1.8 V 15.0 %). The same butterfly with the word
  line held at the clean supply, as a driver on a different, quiet supply
  would hold it, is reported beside the row as information (`cleanWL%` in
  the bench report, figure `bounce_fall_clean_wl_pct`, no limit): it would
  fail at 1.62 V (tt 34.5 %, ss -40 C 36.8 %, sf -40 C 42.1 %, sf 85 C
  36.5 %, fs -40 C 34.2 %; ff 85 C 1.98 V 20.6 %) because the word line then
  overdrives the access device of a cell whose rails collapsed by 300 mV. The
  limit is not revised; the consequence is a design rule, and the compiler
  holds it: `tiler::Floorplan` refuses any word-line driver whose vdd or vss
  is not its row's cells' (`check_word_line_supplies`, with a test that puts
  one driver on another supply). A user who drives word lines from another
  supply domain does not get this margin.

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
