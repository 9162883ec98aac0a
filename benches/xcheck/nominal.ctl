* nominal.ctl: after the deck's writes (scout clock), read n_w0 (holding 00), n_w1 (ff), n_w0. The
* slower clk->dout T0 sets the test clock: high 0.9 T0, low 0.6 T0. Two reads at that clock then give
* the nominal clk->dout, rising n_tr and falling n_tf (slowest bit), that every read deadline is 110 % of.
let a_ad = n_w0
.include cyc.ctl
let a_ad = n_w1
.include cyc.ctl
let a_ad = n_w0
.include cyc.ctl
let m_n = c_n
.include engine.ctl
let x_t = r_e[m_n - 2]
let x_dir = 1
.include xdout.ctl
let m_bad = x_bad
let m_t0 = x_max
let x_t = r_e[m_n - 1]
let x_dir = 0
.include xdout.ctl
let m_t0 = (m_t0 + x_max + abs(m_t0 - x_max))/2
if (m_bad eq 1) or (x_bad eq 1)
  echo XC error scout read: a dout bit did not switch at the long clock
  quit 1
end
let n_hi = floor(0.9*m_t0*1e11 + 0.5)*1e-11
let n_lo = floor(0.6*m_t0*1e11 + 0.5)*1e-11
let e_lpre = n_lo
let a_hi = n_hi
let a_lo = n_lo
let a_ad = n_w1
.include cyc.ctl
let a_ad = n_w0
.include cyc.ctl
.include engine.ctl
let x_t = r_e[0]
let x_dir = 1
.include xdout.ctl
let n_tr = x_max
let m_bad = x_bad
let x_t = r_e[1]
let x_dir = 0
.include xdout.ctl
let n_tf = x_max
if (m_bad eq 1) or (x_bad eq 1)
  echo XC error nominal read: a dout bit did not switch at the test clock
  quit 1
end
let a_dr = n_tr
let a_df = n_tf
echo XC nominal_rise $&n_tr
echo XC nominal_fall $&n_tf
echo XC clock_high $&n_hi
echo XC clock_low $&n_lo
