* engine.ctl: run the round program c_* (built with cyc.ctl) as one stretch of the transient, then
* judge dout after every checked cycle. Included textually by each deck (ngspice has no procedures).
* Times are kept on a 1 ps grid and below 1 us: '$&' prints 6 significant digits, which is exact then.
* In:  c_n cycles; e_t0 round start; e_pv pin word before the round; e_lpre clock low before the
*      first edge; g_vdd; e_rh half input ramp; e_tstop, e_tmax (first round only).
*      Per cycle c_dr, c_df: the clk->dout rise/fall its read deadlines are 110 % of.
* Out: r_e[j] rising edge of cycle j; r_pa/r_pb[j] 1 when dout matched candidate a/b; r_pr[j] dout word
*      before the change (-1 unclean); r_fin[j] dout word after it (-1 unclean); e_t0, e_pv advanced.
let e_fp = e_t0 + 250p
let e_e = e_fp + e_lpre
let e_j = 0
while e_j lt c_n
  let r_e[e_j] = e_e
  let e_f[e_j] = e_e + c_hi[e_j]
  let e_e = e_f[e_j] + c_lo[e_j]
  let e_j = e_j + 1
end
let e_last = r_e[c_n - 1]
let e_a = e_f[c_n - 1] + c_lo[c_n - 1]
let e_b = e_last + 1.3*(c_dr[c_n - 1] + c_df[c_n - 1] + abs(c_dr[c_n - 1] - c_df[c_n - 1]))/2
let e_tend = floor(((e_a + e_b + abs(e_a - e_b))/2)*1e12 + 0.5)*1e-12
if e_tend gt 999.9n
  echo XC error transient past 1 us (time grid): shorten the deck
  quit 1
end
* clock
let e_nb = 2 + 8*c_n
let e_buf = vector(e_nb)
let e_buf[0] = e_t0
let e_buf[1] = 0
let e_k = 2
let e_j = 0
while e_j lt c_n
  let e_buf[e_k] = r_e[e_j] - e_rh
  let e_buf[e_k + 1] = 0
  let e_buf[e_k + 2] = r_e[e_j] + e_rh
  let e_buf[e_k + 3] = g_vdd
  let e_buf[e_k + 4] = e_f[e_j] - e_rh
  let e_buf[e_k + 5] = g_vdd
  let e_buf[e_k + 6] = e_f[e_j] + e_rh
  let e_buf[e_k + 7] = 0
  let e_k = e_k + 8
  let e_j = e_j + 1
end
alter @vclk[pwl] = [ $&e_buf ]
* pins: each changes at the falling edge before its cycle; the tested pin holds c_tv until edge + c_te.
* A pin that holds one value all round and is not tested keeps its old waveform.
let e_p = 0
while e_p lt g_np
  let e_v = g_vdd*(floor(e_pv/2^e_p) - 2*floor(e_pv/2^(e_p + 1)))
  let e_bits = g_vdd*(floor(c_pw[0,c_n - 1]/2^e_p) - 2*floor(c_pw[0,c_n - 1]/2^(e_p + 1)))
  let e_move = vecmax(c_tp[0,c_n - 1] eq e_p) + vecmax(e_bits) - vecmin(e_bits) + abs(e_bits[0] - e_v)
  if e_move gt 0
    let e_buf[0] = e_t0
    let e_buf[1] = e_v
    let e_k = 2
    let e_j = 0
    while e_j lt c_n
      if e_j eq 0
        let e_fp = e_t0 + 250p
      else
        let e_fp = e_f[e_j - 1]
      end
      let e_va = e_bits[e_j]
      let e_tt = r_e[e_j]
      if c_tp[e_j] eq e_p
        let e_va = g_vdd*c_tv[e_j]
        let e_tt = r_e[e_j] + c_te[e_j]
      end
      let e_buf[e_k] = e_fp - e_rh
      let e_buf[e_k + 1] = e_v
      let e_buf[e_k + 2] = e_fp + e_rh
      let e_buf[e_k + 3] = e_va
      let e_buf[e_k + 4] = e_tt - e_rh
      let e_buf[e_k + 5] = e_va
      let e_buf[e_k + 6] = e_tt + e_rh
      let e_buf[e_k + 7] = e_bits[e_j]
      let e_v = e_bits[e_j]
      let e_k = e_k + 8
      let e_j = e_j + 1
    end
    alter @vp{$&e_p}[pwl] = [ $&e_buf ]
  end
  let e_p = e_p + 1
end
let e_pv = c_pw[c_n - 1]
* run to the end of the round. The simulator normally lands on the stop time; once (16x16, write
* deck) it stepped over it and ran to the end of the transient, so a second stop takes the first
* time point after it, and the next round starts there (on the 1 ps grid).
delete all
stop when time = $&e_tend
stop when time > $&e_tend
if e_run eq 0
  let e_run = 1
  tran 100p $&e_tstop 0 $&e_tmax
else
  resume
end
let e_t0 = e_tend
let e_now = time[length(time) - 1]
if e_now gt e_tend + 0.5p
  let e_t0 = floor(e_now*1e12 + 1)*1e-12
  echo XC note stop at $&e_tend passed over: stopped at $&e_now
end
* judge: dout sampled before the change (s0), at the fall and rise deadlines (110 % of nominal) and
* late. A bit that must change crosses 50 % by its deadline and stays; one that must not, never moves.
let e_j = 0
while e_j lt c_n
  let r_pa[e_j] = 0
  let r_pb[e_j] = 0
  let r_pr[e_j] = -1
  let r_fin[e_j] = -1
  if c_ck[e_j] eq 1
    let e_s0 = floor((r_e[e_j] + 0.5*c_df[e_j])*1e12 + 0.5)*1e-12
    let e_sf = floor((r_e[e_j] + 1.1*c_df[e_j])*1e12 + 0.5)*1e-12
    let e_sr = floor((r_e[e_j] + 1.1*c_dr[e_j])*1e12 + 0.5)*1e-12
    let e_sl = floor((r_e[e_j] + 1.25*(c_dr[e_j] + c_df[e_j] + abs(c_dr[e_j] - c_df[e_j]))/2)*1e12 + 0.5)*1e-12
    let e_b = 0
    while e_b lt g_nd
      meas tran e_m find v(q{$&e_b}) at=$&e_s0
      let e_v0[e_b] = e_m
      meas tran e_m find v(q{$&e_b}) at=$&e_sf
      let e_vf[e_b] = e_m
      meas tran e_m find v(q{$&e_b}) at=$&e_sr
      let e_vr[e_b] = e_m
      meas tran e_m find v(q{$&e_b}) at=$&e_sl
      let e_vl[e_b] = e_m
      let e_b = e_b + 1
    end
    let e_p0 = e_v0 gt g_vdd/2
    let e_hf = e_vf gt g_vdd/2
    let e_hr = e_vr gt g_vdd/2
    let e_hl = e_vl gt g_vdd/2
    * dout as a word: the sum of the bits' weights (mean x length)
    let e_pw0 = mean(2^e_bv*e_p0)*g_nd
    if vecmax((e_v0 gt 0.2*g_vdd) and (e_v0 lt 0.8*g_vdd)) eq 0
      let r_pr[e_j] = e_pw0
    end
    if vecmax((e_vl gt 0.2*g_vdd) and (e_vl lt 0.8*g_vdd)) eq 0
      let r_fin[e_j] = mean(2^e_bv*e_hl)*g_nd
    end
    let e_c = 0
    while e_c lt 2
      if e_c eq 0
        let e_x = c_xa[e_j]
      else
        let e_x = c_xb[e_j]
      end
      let e_ok = 0
      if e_x eq -1
        let e_x = r_pr[e_j]
      end
      if e_x ge 0
        let e_xv = floor(e_x/2^e_bv) - 2*floor(e_x/2^(e_bv + 1))
        let e_bad = (e_hl ne e_xv) + (e_p0 ne e_xv)*(e_xv*(1 - e_hr) + (1 - e_xv)*e_hf) + (e_p0 eq e_xv)*((e_hf ne e_xv) + (e_hr ne e_xv))
        let e_ok = vecmax(e_bad) eq 0
      end
      if e_c eq 0
        let r_pa[e_j] = e_ok
      else
        let r_pb[e_j] = e_ok
      end
      let e_c = e_c + 1
    end
  end
  let e_j = e_j + 1
end
let c_n = 0
