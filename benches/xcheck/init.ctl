* init.ctl: vectors and defaults shared by the pass/fail decks. Needs g_vdd (V) and g_slew (s): the
* index slew is the 20-80 % time, so every input ramp runs 0-100 % in g_slew/0.6.
let e_run = 0
let e_t0 = 0
let e_pv = 0
let e_lpre = 2n
* transient end and longest step (the static deck idles long for leakage)
let e_tstop = 1000n
let e_tmax = 100p
let e_rh = floor(g_slew/0.6/2*1e12 + 0.5)*1e-12
let c_n = 0
let c_hi = vector(64)
let c_lo = vector(64)
let c_pw = vector(64)
let c_tp = vector(64)
let c_te = vector(64)
let c_tv = vector(64)
let c_ck = vector(64)
let c_xa = vector(64)
let c_xb = vector(64)
let c_dr = vector(64)
let c_df = vector(64)
let r_e = vector(64)
let e_f = vector(64)
let r_pa = vector(64)
let r_pb = vector(64)
let r_pr = vector(64)
let r_fin = vector(64)
let e_v0 = vector(8)
let e_vf = vector(8)
let e_vr = vector(8)
let e_vl = vector(8)
let e_bv = vector(8)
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
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
