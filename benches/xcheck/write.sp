* xcheck write: setup and hold of din[0] and we, both pin edges, on write cycles (joint bisection).
* A write must finish while the word line is open: test writes hold the clock high for 110 % of the
* smallest high at which a write with settled pins still flips every cell (measured here first).
* Filled by xcheck.py: netlist, corner (library section, temperature, supply), index point (slew, load).
.lib "@LIBFILE@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@ load=@LOAD@p
* reltol 2e-4: at the default 1e-3 two extractions of the same layout (the same devices and
* capacitors, numbered differently) gave din hold rise 0.300 and 0.335 ns, din setup rise -0.265 and
* -0.299 ns; at 2e-4 both give 0.334 and -0.298 ns (README).
.option trtol=1 reltol=2e-4
.include dut.inc
.control
let g_vdd = @VDD@
let g_slew = @SLEW@e-9
.include macro.ctl
.include init.ctl
* words: 2 = 00, 3 = ff (nominal reads), 4 = aa and 5 = 55 (write-time search, din[0]),
* 6 = 3c (we rising), 7 = c3 (we falling); at W bits as macro.ctl defines them
let g_w = vector(8)
let g_w[0] = g_aa
let g_w[1] = 0
let g_w[2] = 0
let g_w[3] = g_ff
let g_w[4] = g_aa
let g_w[5] = g_55
let g_w[6] = g_3c
let g_w[7] = g_c3
let g_i = 0
while g_i lt 8
  if g_i gt 1
    let a_we = 1
    let a_ad = g_i
    let a_dw = g_w[g_i]
    .include cyc.ctl
  end
  let g_i = g_i + 1
end
let n_w0 = 2
let n_w1 = 3
.include nominal.ctl
let g_k = vector(8)*0 - 1
let g_k[4] = g_aa
let g_k[5] = g_55
let g_k[6] = g_3c
let g_k[7] = g_c3
let g_t = (n_tr + n_tf + abs(n_tr - n_tf))/2
* 1. write time: smallest clock high at which word 4 takes its inverse (aa and 55 in turn: every bit
*    flips, four each way), read back; searched from 0.35 T (assumed to fail) to 0.6 T (to pass)
let b_lo = floor(0.35*g_t*1e12 + 0.5)*1e-12
let b_hi = floor(0.6*g_t*1e12 + 0.5)*1e-12
let b_olo = 0
let b_ohi = 0
let b_res = 20p
let b_x = floor((b_lo + b_hi)/2*1e12 + 0.5)*1e-12
let b_done = 0
let g_round = 0
while b_done eq 0
  if g_k[4] lt 0
    let g_k[4] = g_aa
    let a_we = 1
    let a_ad = 4
    let a_dw = g_aa
    .include cyc.ctl
  end
  let g_i0 = c_n
  let a_we = 1
  let a_ad = 4
  let a_dw = g_ff - g_k[4]
  let a_hi = b_x
  let a_ck = 1
  let a_xa = -1
  .include cyc.ctl
  let a_ad = 4
  let a_ck = 1
  let a_xa = g_ff - g_k[4]
  .include cyc.ctl
  .include engine.ctl
  let b_ok = r_pa[g_i0]*r_pa[g_i0 + 1]
  let g_k[4] = r_fin[g_i0 + 1]
  if b_ok eq 0
    let g_k[4] = -1
  end
  echo XC step write_high $&b_x outcome $&b_ok
  .include bisect.ctl
  let g_round = g_round + 1
  if g_round ge 12
    echo XC error write-time search not converged
    let b_done = 1
  end
end
if (b_olo eq 0) or (b_ohi eq 0)
  echo XC error write-time search: a bracket end never observed
end
let g_h0 = b_hi
let g_ht = floor(1.1*g_h0*1e12 + 0.5)*1e-12
echo XC write_high $&g_h0
echo XC test_high $&g_ht
* reads at that clock high are slower than nominal: their own clk->dout is the deadline base of the
* test cycles (a we test may turn out a read)
let a_hi = g_ht
let a_ad = 2
.include cyc.ctl
let a_hi = g_ht
let a_ad = 3
.include cyc.ctl
let a_hi = g_ht
let a_ad = 2
.include cyc.ctl
.include engine.ctl
let x_t = r_e[1]
let x_dir = 1
.include xdout.ctl
let g_trt = x_max
let g_bad = x_bad
let x_t = r_e[2]
let x_dir = 0
.include xdout.ctl
let g_tft = x_max
if (g_bad eq 1) or (x_bad eq 1)
  echo XC error a read at the test clock high does not switch every dout bit
  quit 1
end
echo XC test_high_rise $&g_trt
echo XC test_high_fall $&g_tft
* 2. searches: 0 din[0] rising, 1 din[0] falling, 2 we rising, 3 we falling; edges from 0.05 T before
*    to 0.19 T after the clock edge (at most to the falling edge). Word contents g_k[4..7] are known
*    from each read-back (-1 unknown).
let g_res = 12p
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
  if s_sf[j_s] gt g_ht - 3*e_rh
    let s_sf[j_s] = g_ht - 3*e_rh
  end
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
let g_wd = vector(4)
let g_ix = vector(4)
let g_need = vector(8)*0 + 1
let g_round = 0
let g_conf = 0
let g_ctry = 0
let s_cs = vector(4)*0 + 1
let s_ch = vector(4)*0 + 1
let g_max = 2*ceil(log(0.5*g_t/g_res)/log(2)) + 2
while g_conf lt 3
  * restores: din[0] rising needs a word whose bit 0 is 0, falling one whose bit 0 is 1 (4 and 5 in
  * either role); the we words need a known content
  if g_k[4] lt 0
    let g_k[4] = g_aa
    let a_we = 1
    let a_ad = 4
    let a_dw = g_aa
    .include cyc.ctl
  end
  if g_k[5] lt 0
    let g_k[5] = g_55
    let a_we = 1
    let a_ad = 5
    let a_dw = g_55
    .include cyc.ctl
  end
  let g_b4 = g_k[4] - 2*floor(g_k[4]/2)
  let g_b5 = g_k[5] - 2*floor(g_k[5]/2)
  if g_b4 eq g_b5
    let g_k[5] = g_ff - g_k[4]
    let a_we = 1
    let a_ad = 5
    let a_dw = g_k[5]
    .include cyc.ctl
  end
  if g_b4 eq 0
    let g_wd[0] = 4
    let g_wd[1] = 5
  else
    let g_wd[0] = 5
    let g_wd[1] = 4
  end
  let g_wd[2] = 6
  let g_wd[3] = 7
  let g_i = 6
  while g_i lt 8
    if g_k[g_i] lt 0
      let g_k[g_i] = g_w[g_i]
      let a_we = 1
      let a_ad = g_i
      let a_dw = g_w[g_i]
      .include cyc.ctl
    end
    let g_i = g_i + 1
  end
  * a search round skips the searches already converged; a confirming round the points confirmed
  let j_s = 0
  while j_s lt 4
    let g_ix[j_s] = -1
    let g_run = 1 - s_done[j_s]
    if g_conf gt 0
      let g_run = g_need[4*(g_conf - 1) + j_s]
    end
    if g_run eq 1
      let g_ix[j_s] = c_n
      if g_conf eq 0
        let a_te = s_te[j_s]
      end
      * confirming rounds: setup s_cs steps before s_sp (round 1), hold s_ch steps after s_hp (round 2);
      * a point whose outcome does not repeat moves out a step, up to 4
      if g_conf eq 1
        let a_te = s_sp[j_s] - g_res*s_cs[j_s]
      end
      if g_conf eq 2
        let a_te = s_hp[j_s] + g_res*s_ch[j_s]
      end
      let g_m = g_wd[j_s]
      let g_kk = g_k[g_m]
      * test cycle: clock high g_ht, data = the word inverted
      let a_hi = g_ht
      let a_dr = g_trt
      let a_df = g_tft
      let a_ad = g_wd[j_s]
      let a_dw = g_ff - g_kk
      let a_ck = 1
      * tested pin sources: vp<g_pd> is din[0], vp1 we
      if j_s lt 2
        let a_we = 1
        let a_tp = g_pd
        let a_tv = j_s
        let a_xa = -1
        let a_xb = -2
      end
      if j_s eq 2
        let a_we = 1
        let a_tp = 1
        let a_tv = 0
        let a_xa = -1
        let a_xb = g_kk
      end
      if j_s eq 3
        let a_we = 0
        let a_tp = 1
        let a_tv = 1
        let a_xa = g_kk
        let a_xb = -1
      end
      .include cyc.ctl
      * read-back: a = the new value was taken, b = the old one (for din[0]: the word inverted but
      * bit 0, which keeps its old value, 0 when rising and 1 when falling)
      let a_ad = g_wd[j_s]
      let a_ck = 1
      if j_s eq 0
        let a_xa = g_ff - g_kk
        let a_xb = g_ff - 1 - g_kk
      end
      if j_s eq 1
        let a_xa = g_ff - g_kk
        let a_xb = g_ff + 1 - g_kk
      end
      if j_s eq 2
        let a_xa = g_ff - g_kk
        let a_xb = g_kk
      end
      if j_s eq 3
        let a_xa = g_kk
        let a_xb = g_ff - g_kk
      end
      .include cyc.ctl
    end
    let j_s = j_s + 1
  end
  .include engine.ctl
  let g_again = 0
  let j_s = 0
  while j_s lt 4
    let g_i = g_ix[j_s]
    if g_i ge 0
      let g_m = g_wd[j_s]
      let j_t = c_te[g_i]
      if j_s lt 2
        let j_o = 1*r_pa[g_i]*r_pa[g_i + 1] + 2*r_pa[g_i]*r_pb[g_i + 1]
      else
        let j_o = 1*r_pa[g_i]*r_pa[g_i + 1] + 2*r_pb[g_i]*r_pb[g_i + 1]
      end
      if r_pr[g_i] lt 0
        let j_o = -1
      end
      * the word's content is known again only after a clean outcome
      if j_o gt 0
        let g_k[g_m] = r_fin[g_i + 1]
      else
        let g_k[g_m] = -1
      end
      if g_conf eq 0
        echo XC step search $&j_s edge $&j_t outcome $&j_o
        .include joint.ctl
      else
        if j_o eq g_conf
          let g_need[4*(g_conf - 1) + j_s] = 0
        else
          echo XC step confirm search $&j_s edge $&j_t outcome $&j_o: one step further out
          let g_again = 1
          if g_conf eq 1
            let s_cs[j_s] = s_cs[j_s] + 1
          else
            let s_ch[j_s] = s_ch[j_s] + 1
          end
        end
      end
    end
    let j_s = j_s + 1
  end
  if g_conf gt 0
    let g_ctry = g_ctry + 1
    if g_again eq 0
      let g_conf = g_conf + 1
      let g_ctry = 0
    end
    if (g_again eq 1) and (g_ctry ge 4)
      let g_conf = g_conf + 1
      let g_ctry = 0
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
echo XC din setup_rising rise $&g_v
let g_v = g_ho[0]
echo XC din hold_rising rise $&g_v
let g_v = g_su[1]
echo XC din setup_rising fall $&g_v
let g_v = g_ho[1]
echo XC din hold_rising fall $&g_v
let g_v = g_su[2]
echo XC we setup_rising rise $&g_v
let g_v = g_ho[2]
echo XC we hold_rising rise $&g_v
let g_v = g_su[3]
echo XC we setup_rising fall $&g_v
let g_v = g_ho[3]
echo XC we hold_rising fall $&g_v
echo XC rounds $&g_round
echo XC end
.endc
.end
