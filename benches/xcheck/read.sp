* xcheck read: setup and hold of addr[1] and ce, both pin edges, on read cycles (joint bisection);
* then the input capacitance of every pin (caps.ctl, 100 ps steps).
* Filled by xcheck.py: netlist, corner (library section, temperature, supply), index point (slew, load).
.lib "@LIBFILE@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@ load=@LOAD@p
.option trtol=1
.include dut.inc
.include meters.inc
.control
let g_vdd = @VDD@
let g_slew = @SLEW@e-9
.include macro.ctl
.include init.ctl
* the charge meters of the clock and of every pin source (kept in any case: init.ctl)
save v(qmc)
let e_p = 0
while e_p lt g_np
  save v(qm{$&e_p})
  let e_p = e_p + 1
end
* words: 0 = 00 and 2 = ff (addr[1] rising: 0 -> 2), 3 = 0f and 1 = f0 (falling: 3 -> 1), 5 = 33 (ce)
* (macro.ctl: at W bits 0f/f0 are the low/high half, 33 the low half of each half). Whatever a test
* leaves on dout (00/ff, 0f/f0, 33) differs from both words the next test may read in W/2 bits (4 at
* 8 bits), so each outcome is a transition with a deadline.
let a_we = 1
let a_ad = 0
let a_dw = 0
.include cyc.ctl
let a_we = 1
let a_ad = 2
let a_dw = g_ff
.include cyc.ctl
let a_we = 1
let a_ad = 3
let a_dw = g_0f
.include cyc.ctl
let a_we = 1
let a_ad = 1
let a_dw = g_f0
.include cyc.ctl
let a_we = 1
let a_ad = 5
let a_dw = g_33
.include cyc.ctl
let n_w0 = 0
let n_w1 = 2
.include nominal.ctl
* searches: 0 addr[1] rising, 1 ce rising, 2 addr[1] falling, 3 ce falling; edge times from
* 0.05 T before the clock edge (setup assumed to pass, hold to fail) to 0.19 T after it (T the slower
* nominal clk->dout); resolution g_res.
let g_res = 12p
let g_t = (n_tr + n_tf + abs(n_tr - n_tf))/2
let s_sp = vector(4)
let s_sf = vector(4)
let s_hf = vector(4)
let s_hp = vector(4)
let s_te = vector(4)
let s_osp = vector(4)
let s_osf = vector(4)
let s_ohf = vector(4)
let s_ohp = vector(4)
let s_nm = vector(4)
let s_done = vector(4)
let j_s = 0
while j_s lt 4
  let s_sp[j_s] = floor(-0.05*g_t*1e12 + 0.5)*1e-12
  let s_hf[j_s] = s_sp[j_s]
  let s_sf[j_s] = floor(0.19*g_t*1e12 + 0.5)*1e-12
  let s_hp[j_s] = s_sf[j_s]
  let s_osp[j_s] = 0
  let s_osf[j_s] = 0
  let s_ohf[j_s] = 0
  let s_ohp[j_s] = 0
  let s_nm[j_s] = 0
  let s_done[j_s] = 0
  let s_te[j_s] = floor((s_sp[j_s] + s_sf[j_s])/2*1e12 + 0.5)*1e-12
  let j_s = j_s + 1
end
* candidate words per search: new value captured (a), old value captured (b); -1 = dout unchanged
let g_xa = vector(4)
let g_xb = vector(4)
let g_xa[0] = g_ff
let g_xb[0] = 0
let g_xa[1] = g_33
let g_xb[1] = -1
let g_xa[2] = g_f0
let g_xb[2] = g_0f
let g_xa[3] = -1
let g_xb[3] = g_33
let g_restore = 0
let g_round = 0
* dout = 33 before the first test
let a_ad = 5
.include cyc.ctl
let g_conf = 0
let g_ctry = 0
let s_cs = vector(4)*0 + 1
let s_ch = vector(4)*0 + 1
* g_need[4*g_r + j_s]: confirmation still to run for search j_s, setup (g_r = 0) or hold (g_r = 1);
* g_ix: the cycle each test ran in (-1: not run this round)
let g_need = vector(8)*0 + 1
let g_ix = vector(8)
let g_max = 2*ceil(log(0.5*g_t/g_res)/log(2)) + 2
while g_conf lt 2
  if g_restore eq 1
    * a failed or unclear test may have left words 0..3 spoiled and dout unknown: rewrite, read 33
    let a_we = 1
    let a_ad = 0
    let a_dw = 0
    .include cyc.ctl
    let a_we = 1
    let a_ad = 2
    let a_dw = g_ff
    .include cyc.ctl
    let a_we = 1
    let a_ad = 3
    let a_dw = g_0f
    .include cyc.ctl
    let a_we = 1
    let a_ad = 1
    let a_dw = g_f0
    .include cyc.ctl
    let a_ad = 5
    .include cyc.ctl
  end
  * a search round runs the four tests in order (each leaves dout where the next can time it); the
  * first confirming round runs them twice, setup s_cs steps before s_sp, then hold s_ch steps after
  * s_hp, and reads words 0, 2, 1, 3 back; a later one only the points whose outcome did not repeat
  * (each moved out a step, at most 4), each after a read that puts a word 4 bits away on dout
  let g_rep = 1 + g_conf
  let g_r = 0
  while g_r lt g_rep
    let j_s = 0
    while j_s lt 4
      let g_q = 4*g_r + j_s
      let g_ix[g_q] = -1
      if (g_conf eq 0) or (g_need[g_q] eq 1)
        if g_conf eq 0
          let a_te = s_te[j_s]
        else
          if g_ctry gt 0
            let a_ad = 5*(1 - j_s + 2*floor(j_s/2))
            .include cyc.ctl
          end
          if g_r eq 0
            let a_te = s_sp[j_s] - g_res*s_cs[j_s]
          else
            let a_te = s_hp[j_s] + g_res*s_ch[j_s]
          end
        end
        let g_ix[g_q] = c_n
        let a_ck = 1
        let a_xa = g_xa[j_s]
        let a_xb = g_xb[j_s]
        * tested pin sources: vp3 is addr[1] at any address width, vp0 ce
        if j_s eq 0
          let a_ad = 2
          let a_tp = 3
          let a_tv = 0
        end
        if j_s eq 1
          let a_ad = 5
          let a_tp = 0
          let a_tv = 0
        end
        if j_s eq 2
          let a_ad = 1
          let a_tp = 3
          let a_tv = 1
        end
        if j_s eq 3
          let a_ad = 5
          let a_ce = 0
          let a_tp = 0
          let a_tv = 1
        end
        .include cyc.ctl
      end
      let j_s = j_s + 1
    end
    let g_r = g_r + 1
  end
  let g_iv = c_n
  if (g_conf eq 1) and (g_ctry eq 0)
    * words 0, 2, 1, 3 read back: the tests changed no cell
    let a_ck = 1
    let a_ad = 0
    let a_xa = 0
    .include cyc.ctl
    let a_ck = 1
    let a_ad = 2
    let a_xa = g_ff
    .include cyc.ctl
    let a_ck = 1
    let a_ad = 1
    let a_xa = g_f0
    .include cyc.ctl
    let a_ck = 1
    let a_ad = 3
    let a_xa = g_0f
    .include cyc.ctl
  end
  .include engine.ctl
  let g_restore = 0
  let g_again = 0
  let g_r = 0
  while g_r lt g_rep
    let j_s = 0
    while j_s lt 4
      let g_i = g_ix[4*g_r + j_s]
      if g_i ge 0
        let j_t = c_te[g_i]
        * conclusive only when dout before the edge was clean and differs from each word read in 2+ bits
        let j_o = 0
        if r_pa[g_i] eq 1
          let j_o = 1
        end
        if r_pb[g_i] eq 1
          let j_o = 2
        end
        if r_pr[g_i] lt 0
          let j_o = -1
        else
          let h_a = r_pr[g_i]
          if g_xa[j_s] ge 0
            let h_b = g_xa[j_s]
            .include differ.ctl
            if h_d lt 2
              let j_o = -1
            end
          end
          if g_xb[j_s] ge 0
            let h_b = g_xb[j_s]
            .include differ.ctl
            if h_d lt 2
              let j_o = -1
            end
          end
        end
        if j_o le 0
          let g_restore = 1
        end
        if g_conf eq 0
          echo XC step search $&j_s edge $&j_t outcome $&j_o
          .include joint.ctl
        else
          if j_o eq g_r + 1
            let g_need[4*g_r + j_s] = 0
          else
            echo XC step confirm search $&j_s edge $&j_t outcome $&j_o: one step further out
            let g_again = 1
            if g_r eq 0
              let s_cs[j_s] = s_cs[j_s] + 1
            else
              let s_ch[j_s] = s_ch[j_s] + 1
            end
          end
        end
      end
      let j_s = j_s + 1
    end
    let g_r = g_r + 1
  end
  if g_conf eq 1
    if g_ctry eq 0
      let g_i = g_iv
      while g_i lt g_iv + 4
        if r_pa[g_i] ne 1
          echo XC error confirm: a word read back changed (cycle $&g_i)
        end
        let g_i = g_i + 1
      end
    end
    let g_ctry = g_ctry + 1
    if (g_again eq 0) or (g_ctry ge 4)
      let g_conf = 2
    end
  else
    let g_round = g_round + 1
    if (s_done[0] eq 1) and (s_done[1] eq 1) and (s_done[2] eq 1) and (s_done[3] eq 1)
      let g_conf = 1
    end
    if g_round ge g_max
      echo XC error searches not converged after $&g_round rounds
      let g_conf = 1
    end
  end
end
let j_s = 0
while j_s lt 4
  if (s_osp[j_s] eq 0) or (s_osf[j_s] eq 0) or (s_ohf[j_s] eq 0) or (s_ohp[j_s] eq 0) or (s_nm[j_s] eq 1)
    echo XC error search $&j_s: a bracket end never observed or outcomes not monotonic
  end
  if (s_cs[j_s] gt 4) or (s_ch[j_s] gt 4)
    echo XC error search $&j_s: the outcome does not repeat even 4 steps outside the bracket
  end
  let j_s = j_s + 1
end
* the figures are the confirmed points
let g_su = g_res*s_cs - s_sp
let g_ho = s_hp + g_res*s_ch
let g_v = g_su[0]
echo XC addr setup_rising rise $&g_v
let g_v = g_ho[0]
echo XC addr hold_rising rise $&g_v
let g_v = g_su[2]
echo XC addr setup_rising fall $&g_v
let g_v = g_ho[2]
echo XC addr hold_rising fall $&g_v
let g_v = g_su[1]
echo XC ce setup_rising rise $&g_v
let g_v = g_ho[1]
echo XC ce hold_rising rise $&g_v
let g_v = g_su[3]
echo XC ce setup_rising fall $&g_v
let g_v = g_ho[3]
echo XC ce hold_rising fall $&g_v
echo XC rounds $&g_round
.include caps.ctl
echo XC end
.endc
.end
