* xcheck clock: min_pulse_width high and low of clk, then minimum_period (back to back).
* Filled by xcheck.py: netlist, corner (library section, temperature, supply), index point (slew, load).
.lib "@LIBFILE@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@ load=@LOAD@p
* reltol 2e-3: the figures here have a 25 ps resolution and a tolerance near 130 ps (README)
.option trtol=1 reltol=2e-3
.include dut.inc
.control
let g_vdd = @VDD@
let g_slew = @SLEW@e-9
.include macro.ctl
.include init.ctl
* words: 3 = 00, 4 = ff (nominal reads); 0 = aa, 1 = 55, 2 = aa (pulse-width tests); 5 = 55, 6 = aa,
* 7 = 55 (with 0..2 already the period test's start pattern); at W bits aa/55 are the odd/even bits.
* Only words 0..7 are used, at any address width.
let a_we = 1
let a_ad = 3
let a_dw = 0
.include cyc.ctl
let a_we = 1
let a_ad = 4
let a_dw = g_ff
.include cyc.ctl
let a_we = 1
let a_ad = 0
let a_dw = g_aa
.include cyc.ctl
let a_we = 1
let a_ad = 1
let a_dw = g_55
.include cyc.ctl
let a_we = 1
let a_ad = 2
let a_dw = g_aa
.include cyc.ctl
let g_i = 5
while g_i lt 8
  let a_we = 1
  let a_ad = g_i
  let a_dw = g_55 + (g_aa - g_55)*(g_i - 2*floor(g_i/2) eq 0)
  .include cyc.ctl
  let g_i = g_i + 1
end
let n_w0 = 3
let n_w1 = 4
.include nominal.ctl
let g_t = (n_tr + n_tf + abs(n_tr - n_tf))/2
* dout = aa before the first test
let a_ad = 0
.include cyc.ctl
* 1. clock high: word 0 written 55 over aa and read, then aa over 55 and read, every cycle with the
*    clock high for the tried time. Every bit of every read and write, both polarities. Searched
*    from 0.3 T (assumed to fail) to 0.55 T (assumed to pass), T the slower nominal clk->dout.
let b_lo = floor(0.3*g_t*1e12 + 0.5)*1e-12
let b_hi = floor(0.55*g_t*1e12 + 0.5)*1e-12
let b_olo = 0
let b_ohi = 0
let b_res = 25p
let b_x = floor((b_lo + b_hi)/2*1e12 + 0.5)*1e-12
let b_done = 0
let g_restore = 0
let g_round = 0
while b_done eq 0
  if g_restore eq 1
    * word 0 back to aa, dout to aa
    let a_we = 1
    let a_ad = 0
    let a_dw = g_aa
    .include cyc.ctl
    let a_ad = 0
    .include cyc.ctl
  end
  let g_i0 = c_n
  let a_we = 1
  let a_ad = 0
  let a_dw = g_55
  let a_hi = b_x
  let a_ck = 1
  let a_xa = -1
  .include cyc.ctl
  let a_ad = 0
  let a_hi = b_x
  let a_ck = 1
  let a_xa = g_55
  .include cyc.ctl
  let a_we = 1
  let a_ad = 0
  let a_dw = g_aa
  let a_hi = b_x
  let a_ck = 1
  let a_xa = -1
  .include cyc.ctl
  let a_ad = 0
  let a_hi = b_x
  let a_ck = 1
  let a_xa = g_aa
  .include cyc.ctl
  .include engine.ctl
  let b_ok = r_pa[g_i0]*r_pa[g_i0 + 1]*r_pa[g_i0 + 2]*r_pa[g_i0 + 3]
  let g_restore = 1 - b_ok
  echo XC step clock_high $&b_x outcome $&b_ok
  .include bisect.ctl
  let g_round = g_round + 1
  if g_round ge 12
    echo XC error clock-high search not converged
    let b_done = 1
  end
end
if (b_olo eq 0) or (b_ohi eq 0)
  echo XC error clock-high search: a bracket end never observed
end
let g_hmin = b_hi
echo XC clk min_pulse_width rise $&g_hmin
* 2. clock low: after a low of the tried time, a read right after a write of the opposite data in the
*    same columns, and reads right after reads of opposite data; the words read must not change.
*    Searched from 0.25 T (assumed to fail) to 0.5 T (assumed to pass). dout = 55 first.
let a_ad = 1
.include cyc.ctl
let b_lo = floor(0.25*g_t*1e12 + 0.5)*1e-12
let b_hi = floor(0.5*g_t*1e12 + 0.5)*1e-12
let b_olo = 0
let b_ohi = 0
let b_res = 25p
let b_x = floor((b_lo + b_hi)/2*1e12 + 0.5)*1e-12
let b_done = 0
let g_restore = 0
let g_round = 0
* word (0 after 1..8), data, expected read (-1 write)
let g_la = vector(8)
let g_lx = vector(8)
let g_la[0] = 0
let g_lx[0] = -1
let g_la[1] = 2
let g_lx[1] = g_aa
let g_la[2] = 0
let g_lx[2] = g_55
let g_la[3] = 2
let g_lx[3] = g_aa
let g_la[4] = 0
let g_lx[4] = -1
let g_la[5] = 1
let g_lx[5] = g_55
let g_la[6] = 0
let g_lx[6] = g_aa
let g_la[7] = 1
let g_lx[7] = g_55
while b_done eq 0
  if g_restore eq 1
    let a_we = 1
    let a_ad = 2
    let a_dw = g_aa
    .include cyc.ctl
    let a_we = 1
    let a_ad = 1
    let a_dw = g_55
    .include cyc.ctl
    let a_ad = 1
    .include cyc.ctl
  end
  let g_i0 = c_n
  let g_i = 0
  while g_i lt 8
    let a_ad = g_la[g_i]
    let a_ck = 1
    let a_xa = g_lx[g_i]
    if g_i lt 6
      let a_lo = b_x
    end
    if g_i eq 0
      let a_we = 1
      let a_dw = g_55
    end
    if g_i eq 4
      let a_we = 1
      let a_dw = g_aa
    end
    .include cyc.ctl
    let g_i = g_i + 1
  end
  .include engine.ctl
  let b_ok = 1
  let g_i = 0
  while g_i lt 8
    let b_ok = b_ok*r_pa[g_i0 + g_i]
    let g_i = g_i + 1
  end
  let g_restore = 1 - b_ok
  echo XC step clock_low $&b_x outcome $&b_ok
  .include bisect.ctl
  let g_round = g_round + 1
  if g_round ge 12
    echo XC error clock-low search not converged
    let b_done = 1
  end
end
if (b_olo eq 0) or (b_ohi eq 0)
  echo XC error clock-low search: a bracket end never observed
end
let g_lmin = b_hi
echo XC clk min_pulse_width fall $&g_lmin
* 3. period, both phases in the ratio of the minima, back to back: write word 0 inverted, then for
*    i = 1..7 write word i inverted and read word i-1 (the opposite data in the same columns, and
*    after the next write: a write must not leak into the word before), then read word 7. Every
*    word read, every cell checked, dout flips at every read. Words start aa (even) / 55 (odd):
*    words 3, 4 (the nominal reads' 00, ff) are rewritten, and all of them after a failed
*    pulse-width round.
let g_d = vector(8)
let g_i = 0
while g_i lt 8
  let g_d[g_i] = g_55 + (g_aa - g_55)*(g_i - 2*floor(g_i/2) eq 0)
  if (g_restore eq 1) or (g_i eq 3) or (g_i eq 4)
    let a_we = 1
    let a_ad = g_i
    let a_dw = g_d[g_i]
    .include cyc.ctl
  end
  let g_i = g_i + 1
end
*    The period starts at min high + min low (a shorter one shortens a phase below its minimum) and
*    grows 2 % a try until a run passes, at most 12 tries.
let g_hr = g_hmin/(g_hmin + g_lmin)
let g_p0 = floor((g_hmin + g_lmin)*1e11 + 0.5)*1e-11
let b_x = g_p0
let b_done = 0
let g_pmin = -1
let g_round = 0
let g_restore = 0
while b_done eq 0
  if g_restore eq 1
    let g_i = 0
    while g_i lt 8
      let g_d[g_i] = g_55 + (g_aa - g_55)*(g_i - 2*floor(g_i/2) eq 0)
      let a_we = 1
      let a_ad = g_i
      let a_dw = g_d[g_i]
      .include cyc.ctl
      let g_i = g_i + 1
    end
  end
  let g_ph = floor(b_x*g_hr*1e12 + 0.5)*1e-12
  let g_pl = b_x - g_ph
  let g_i0 = c_n
  let g_i = 0
  while g_i lt 9
    if g_i lt 8
      let a_we = 1
      let a_ad = g_i
      let a_dw = g_ff - g_d[g_i]
      let a_hi = g_ph
      let a_lo = g_pl
      let a_ck = 1
      let a_xa = -1
      .include cyc.ctl
    end
    if g_i gt 0
      let a_ad = g_i - 1
      let a_hi = g_ph
      let a_lo = g_pl
      let a_ck = 1
      let a_xa = g_ff - g_d[g_i - 1]
      .include cyc.ctl
    end
    let g_i = g_i + 1
  end
  .include engine.ctl
  let b_ok = 1
  let g_i = 0
  while g_i lt 16
    let b_ok = b_ok*r_pa[g_i0 + g_i]
    let g_i = g_i + 1
  end
  let g_restore = 1 - b_ok
  if b_ok eq 1
    let g_d = g_ff - g_d
  end
  echo XC step period $&b_x outcome $&b_ok
  if b_ok eq 1
    let g_pmin = b_x
    let b_done = 1
  else
    let g_round = g_round + 1
    let b_x = floor(g_p0*(1 + 0.02*g_round)*1e11 + 0.5)*1e-11
    if g_round ge 12
      echo XC error period fails up to 24 % above min high + min low
      let g_pmin = b_x
      let b_done = 1
    end
  end
end
echo XC clk minimum_period rise $&g_pmin
echo XC end
.endc
.end
