* xcheck static: clk->dout and dout transition (every bit), input capacitance of every pin at both
* clock levels, and leakage (clock low, chip disabled, settled).
* Filled by xcheck.py: netlist, corner (library section, temperature, supply), index point (slew, load).
.lib "@LIBFILE@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@ load=@LOAD@p
.option trtol=1
.include dut.inc
.control
let g_vdd = @VDD@
let g_slew = @SLEW@e-9
.include init.ctl
save i(vvdd) i(vclk) i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9) i(vp10) i(vp11) i(vp12)
* 1. every word written (0 = 00, 1 = ff, the rest aa/55: no cell left at its start-up state), then
*    read 0, 1 (every bit rises), 0 (every bit falls) with the clock high 5 ns and low 4 ns
let g_i = 0
while g_i lt 8
  let a_we = 1
  let a_ad = g_i
  let a_dw = 85 + 85*(g_i - 2*floor(g_i/2) eq 0)
  if g_i eq 0
    let a_dw = 0
  end
  if g_i eq 1
    let a_dw = 255
  end
  .include cyc.ctl
  let g_i = g_i + 1
end
let a_ad = 0
.include cyc.ctl
let a_ad = 1
.include cyc.ctl
let a_ad = 0
.include cyc.ctl
* then an idle cycle that leaves every input at 0
let a_ce = 0
let a_ad = 0
let a_dw = 0
.include cyc.ctl
.include engine.ctl
let g_lo = 0.2*g_vdd
let g_hi = 0.8*g_vdd
let g_vh = g_vdd/2
let g_tr = r_e[9]
let g_tf = r_e[10]
let g_b = 0
while g_b lt 8
  let e_m = -1
  meas tran e_m when v(q{$&g_b})=$&g_vh rise=1 td=$&g_tr
  let g_v = e_m - g_tr
  echo XC bit $&g_b cell_rise $&g_v
  let e_m = -1
  meas tran e_m when v(q{$&g_b})=$&g_vh fall=1 td=$&g_tf
  let g_v = e_m - g_tf
  echo XC bit $&g_b cell_fall $&g_v
  let e_m = -1
  meas tran e_m trig v(q{$&g_b}) val=$&g_lo rise=1 td=$&g_tr targ v(q{$&g_b}) val=$&g_hi rise=1 td=$&g_tr
  echo XC bit $&g_b rise_transition $&e_m
  let e_m = -1
  meas tran e_m trig v(q{$&g_b}) val=$&g_hi fall=1 td=$&g_tf targ v(q{$&g_b}) val=$&g_lo fall=1 td=$&g_tf
  echo XC bit $&g_b fall_transition $&e_m
  let g_b = g_b + 1
end
* 2. capacitance: with the clock low, each input rises 0 -> vdd in turn (2 ns apart); all fall; the
*    clock rises; each input rises again with the clock high; all fall; the clock falls. Charge from
*    each source over its rise and 1.5 ns after, divided by vdd.
let g_t0 = e_t0
let g_tc = g_t0 + 30n
let g_buf = vector(18)
let e_p = 0
while e_p lt 13
  let g_a = g_t0 + 2n + 2n*e_p
  let g_c = g_tc + 2n + 2n*e_p
  let g_buf[0] = g_t0
  let g_buf[1] = 0
  let g_buf[2] = g_a - e_rh
  let g_buf[3] = 0
  let g_buf[4] = g_a + e_rh
  let g_buf[5] = g_vdd
  let g_buf[6] = g_t0 + 28n - e_rh
  let g_buf[7] = g_vdd
  let g_buf[8] = g_t0 + 28n + e_rh
  let g_buf[9] = 0
  let g_buf[10] = g_c - e_rh
  let g_buf[11] = 0
  let g_buf[12] = g_c + e_rh
  let g_buf[13] = g_vdd
  let g_buf[14] = g_t0 + 58n - e_rh
  let g_buf[15] = g_vdd
  let g_buf[16] = g_t0 + 58n + e_rh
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
let g_cbuf[6] = g_t0 + 60n - e_rh
let g_cbuf[7] = g_vdd
let g_cbuf[8] = g_t0 + 60n + e_rh
let g_cbuf[9] = 0
alter @vclk[pwl] = [ $&g_cbuf ]
* 3. leakage: clock low, every input 0 (registers hold 0), from 60 ns on; supply current averaged
*    over 100-120 and 120-140 ns after the capacitance runs began (the drift between them is printed)
let g_tend = g_t0 + 140n
delete all
stop when time = $&g_tend
resume
let e_p = 0
while e_p lt 13
  let g_a = g_t0 + 2n + 2n*e_p - 0.1n
  let g_b = g_a + 1.6n
  let e_m = 0
  meas tran e_m integ i(vp{$&e_p}) from=$&g_a to=$&g_b
  let g_v = abs(e_m)/g_vdd
  echo XC cap pin $&e_p low $&g_v
  let g_a = g_tc + 2n + 2n*e_p - 0.1n
  let g_b = g_a + 1.6n
  let e_m = 0
  meas tran e_m integ i(vp{$&e_p}) from=$&g_a to=$&g_b
  let g_v = abs(e_m)/g_vdd
  echo XC cap pin $&e_p high $&g_v
  let e_p = e_p + 1
end
let g_a = g_tc - 0.1n
let g_b = g_a + 1.6n
let e_m = 0
meas tran e_m integ i(vclk) from=$&g_a to=$&g_b
let g_v = abs(e_m)/g_vdd
echo XC cap clk rise $&g_v
let g_a = g_t0 + 100n
let g_b = g_t0 + 120n
meas tran e_m avg i(vvdd) from=$&g_a to=$&g_b
let g_l1 = -e_m*g_vdd
let g_a = g_t0 + 120n
let g_b = g_t0 + 140n
meas tran e_m avg i(vvdd) from=$&g_a to=$&g_b
let g_l2 = -e_m*g_vdd
echo XC leakage $&g_l2
echo XC leakage_before $&g_l1
echo XC end
.endc
.end
