* cyc.ctl: append one cycle (the a_* arguments) to the round program c_*, then reset the arguments.
* a_hi/a_lo: clock high and the low after it (s); a_ce, a_we, a_ad (address 0..g_nw-1), a_dw (data
* 0..g_ff); a_tp: tested pin source (0 ce, 1 we, 2.. addr, g_pd.. din) or -1; a_tv: its value before
* a_te, a_te: its edge relative to the rising clock edge (s); a_ck: 1 = check dout after this edge
* against candidate words a_xa and a_xb (0..g_ff; -1 = dout unchanged; -2 = none), with the clk->dout
* rise/fall a_dr/a_df that its deadlines are 110 % of (the nominal n_tr/n_tf unless the deck measured
* another). c_pw holds the pin word: bit k is pin source vp<k>.
let c_hi[c_n] = a_hi
let c_lo[c_n] = a_lo
let c_pw[c_n] = a_ce + 2*a_we + 4*a_ad + 2^g_pd*a_dw
let c_tp[c_n] = a_tp
let c_te[c_n] = floor(a_te*1e12 + 0.5)*1e-12
let c_tv[c_n] = a_tv
let c_ck[c_n] = a_ck
let c_xa[c_n] = a_xa
let c_xb[c_n] = a_xb
let c_dr[c_n] = a_dr
let c_df[c_n] = a_df
let c_n = c_n + 1
let a_hi = n_hi
let a_lo = n_lo
let a_ce = 1
let a_we = 0
let a_tp = -1
let a_te = 0
let a_tv = 0
let a_ck = 0
let a_xa = -2
let a_xb = -2
let a_dr = n_tr
let a_df = n_tf
