* init.ctl: vectors and defaults shared by the pass/fail decks. Needs g_vdd (V), g_slew (s) and the
* widths of macro.ctl: the index slew is the 20-80 % time, so every input ramp runs 0-100 % in g_slew/0.6.
let e_run = 0
let e_t0 = 0
let e_pv = 0
let e_lpre = 2n
* transient end and longest step (the static deck idles long for leakage)
let e_tstop = 1000n
let e_tmax = 100p
let e_rh = floor(g_slew/0.6/2*1e12 + 0.5)*1e-12
* a round holds at most 64 cycles, or every word written plus the reads after them (static deck)
let e_nc = 64
if g_nw + 8 gt e_nc
  let e_nc = g_nw + 8
end
let c_n = 0
let c_hi = vector(e_nc)
let c_lo = vector(e_nc)
let c_pw = vector(e_nc)
let c_tp = vector(e_nc)
let c_te = vector(e_nc)
let c_tv = vector(e_nc)
let c_ck = vector(e_nc)
let c_xa = vector(e_nc)
let c_xb = vector(e_nc)
let c_dr = vector(e_nc)
let c_df = vector(e_nc)
let r_e = vector(e_nc)
let e_f = vector(e_nc)
let r_pa = vector(e_nc)
let r_pb = vector(e_nc)
let r_pr = vector(e_nc)
let r_fin = vector(e_nc)
* dout samples per bit; e_bv = 0..g_nd-1, the bit numbers
let e_v0 = vector(g_nd)
let e_vf = vector(g_nd)
let e_vr = vector(g_nd)
let e_vl = vector(g_nd)
let e_bv = vector(g_nd)
* scout clock (long enough for a read at any corner); nominal.ctl replaces it
let n_hi = 5n
let n_lo = 4n
let n_tr = 0
let n_tf = 0
let a_hi = n_hi
let a_lo = n_lo
let a_ce = 1
let a_we = 0
let a_ad = 0
let a_dw = 0
let a_tp = -1
let a_te = 0
let a_tv = 0
let a_ck = 0
let a_xa = -2
let a_xb = -2
let a_dr = 0
let a_df = 0
* dout, the only node read back (engine.ctl's first 'delete all' drops these saves again, so in
* fact every node is kept: README, Limits)
let e_b = 0
while e_b lt g_nd
  save v(q{$&e_b})
  let e_b = e_b + 1
end
