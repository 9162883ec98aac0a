* caps.ctl: input capacitance of every pin at both clock levels (the deck includes meters.inc and
* saves its nodes). After an idle cycle that leaves every input at 0 and the clock low, each input
* rises 0 -> vdd alone, 2 ns apart; all fall; the clock rises (chip disabled); each input rises again
* with the clock high; all fall; the clock falls. Capacitance = charge from 0.1 ns before a rise to
* 1 ns after it (settled by then) / vdd. Each half lasts g_span: 2 ns per pin source, 2 ns before
* the first and 2 ns after the last rise (30 ns for 13 sources).
let a_ce = 0
let a_ad = 0
let a_dw = 0
.include cyc.ctl
.include engine.ctl
let g_t0 = e_t0
let g_span = 2n*(g_np + 2)
let g_tc = g_t0 + g_span
let g_tend = g_tc + g_span + 2n
* times below 1 us stay exact when printed ('$&', 6 digits: engine.ctl)
if g_tend gt 999.9n
  echo XC error capacitance runs past 1 us (time grid): shorten the read deck
  quit 1
end
let g_buf = vector(18)
let e_p = 0
while e_p lt g_np
  let g_a = g_t0 + 2n + 2n*e_p
  let g_c = g_tc + 2n + 2n*e_p
  let g_buf[0] = g_t0
  let g_buf[1] = 0
  let g_buf[2] = g_a - e_rh
  let g_buf[3] = 0
  let g_buf[4] = g_a + e_rh
  let g_buf[5] = g_vdd
  let g_buf[6] = g_tc - 2n - e_rh
  let g_buf[7] = g_vdd
  let g_buf[8] = g_tc - 2n + e_rh
  let g_buf[9] = 0
  let g_buf[10] = g_c - e_rh
  let g_buf[11] = 0
  let g_buf[12] = g_c + e_rh
  let g_buf[13] = g_vdd
  let g_buf[14] = g_tc + g_span - 2n - e_rh
  let g_buf[15] = g_vdd
  let g_buf[16] = g_tc + g_span - 2n + e_rh
  let g_buf[17] = 0
  alter @vp{$&e_p}[pwl] = [ $&g_buf ]
  let e_p = e_p + 1
end
let g_cbuf = vector(10)
let g_cbuf[0] = g_t0
let g_cbuf[1] = 0
let g_cbuf[2] = g_tc - e_rh
let g_cbuf[3] = 0
let g_cbuf[4] = g_tc + e_rh
let g_cbuf[5] = g_vdd
let g_cbuf[6] = g_tc + g_span - e_rh
let g_cbuf[7] = g_vdd
let g_cbuf[8] = g_tc + g_span + e_rh
let g_cbuf[9] = 0
alter @vclk[pwl] = [ $&g_cbuf ]
delete all
stop when time = $&g_tend
stop when time > $&g_tend
resume
let e_p = 0
while e_p lt g_np
  let g_a = g_t0 + 2n + 2n*e_p - 0.1n
  let g_b = g_a + 1.1n + 2*e_rh
  meas tran e_m find v(qm{$&e_p}) at=$&g_a
  let g_q0 = e_m
  meas tran e_m find v(qm{$&e_p}) at=$&g_b
  let g_v = abs(e_m - g_q0)*1n/g_vdd
  echo XC cap pin $&e_p low $&g_v
  let g_a = g_tc + 2n + 2n*e_p - 0.1n
  let g_b = g_a + 1.1n + 2*e_rh
  meas tran e_m find v(qm{$&e_p}) at=$&g_a
  let g_q0 = e_m
  meas tran e_m find v(qm{$&e_p}) at=$&g_b
  let g_v = abs(e_m - g_q0)*1n/g_vdd
  echo XC cap pin $&e_p high $&g_v
  let e_p = e_p + 1
end
let g_a = g_tc - 0.1n
let g_b = g_a + 1.1n + 2*e_rh
meas tran e_m find v(qmc) at=$&g_a
let g_q0 = e_m
meas tran e_m find v(qmc) at=$&g_b
let g_v = abs(e_m - g_q0)*1n/g_vdd
echo XC cap clk rise $&g_v
