* xcheck static: clk->dout and dout transition (every bit), input capacitance of every pin at both
* clock levels, and leakage (clock low, chip disabled, settled).
* Filled by xcheck.py: netlist, corner (library section, temperature, supply), index point (slew, load).
.lib "@LIBFILE@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@ load=@LOAD@p
.option trtol=1
.include dut.inc
* charge meters: a current-controlled source copies each input source's current into 1 F, so the node
* voltage is the charge that source delivered, integrated the way the simulator integrates its own
* charges (an integral of the sampled current is not: the current jumps at every ramp corner)
Fm0 0 qm0 vp0 1
Cm0 qm0 0 1
Rm0 qm0 0 1e6
Fm1 0 qm1 vp1 1
Cm1 qm1 0 1
Rm1 qm1 0 1e6
Fm2 0 qm2 vp2 1
Cm2 qm2 0 1
Rm2 qm2 0 1e6
Fm3 0 qm3 vp3 1
Cm3 qm3 0 1
Rm3 qm3 0 1e6
Fm4 0 qm4 vp4 1
Cm4 qm4 0 1
Rm4 qm4 0 1e6
Fm5 0 qm5 vp5 1
Cm5 qm5 0 1
Rm5 qm5 0 1e6
Fm6 0 qm6 vp6 1
Cm6 qm6 0 1
Rm6 qm6 0 1e6
Fm7 0 qm7 vp7 1
Cm7 qm7 0 1
Rm7 qm7 0 1e6
Fm8 0 qm8 vp8 1
Cm8 qm8 0 1
Rm8 qm8 0 1e6
Fm9 0 qm9 vp9 1
Cm9 qm9 0 1
Rm9 qm9 0 1e6
Fm10 0 qm10 vp10 1
Cm10 qm10 0 1
Rm10 qm10 0 1e6
Fm11 0 qm11 vp11 1
Cm11 qm11 0 1
Rm11 qm11 0 1e6
Fm12 0 qm12 vp12 1
Cm12 qm12 0 1
Rm12 qm12 0 1e6
Fmc 0 qmc vclk 1
Cmc qmc 0 1
Rmc qmc 0 1e6
.control
let g_vdd = @VDD@
let g_slew = @SLEW@e-9
.include init.ctl
let e_tstop = 3400n
let e_tmax = 2n
save i(vvdd) v(qmc) v(qm0) v(qm1) v(qm2) v(qm3) v(qm4) v(qm5) v(qm6) v(qm7) v(qm8) v(qm9) v(qm10) v(qm11) v(qm12)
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
* 3. leakage: clock low, every input 0 (registers hold 0), chip disabled. The nodes the last clock
*    edge left floating relax slowly (the current falls about 2 % per doubling of time after 1 us at
*    tt), so the run idles 3.2 us and averages the supply current over 1.6-3.2 us after the clock fell;
*    the change from the 0.8-1.6 us window is printed, and over 3 % counts as not settled.
let g_tk = g_t0 + 60n
let g_tend = g_tk + 3200n
delete all
stop when time = $&g_tend
resume
* capacitance: charge from 0.1 ns before each rise to 1 ns after it (settled by then), over vdd
let e_p = 0
while e_p lt 13
  let g_a = g_t0 + 2n + 2n*e_p - 0.1n
  let g_b = g_a + 1.1n + 2*e_rh
  meas tran e_m find v(qm{$&e_p}) at=$&g_a
  let g_q0 = e_m
  meas tran e_m find v(qm{$&e_p}) at=$&g_b
  let g_v = abs(e_m - g_q0)/g_vdd
  echo XC cap pin $&e_p low $&g_v
  let g_a = g_tc + 2n + 2n*e_p - 0.1n
  let g_b = g_a + 1.1n + 2*e_rh
  meas tran e_m find v(qm{$&e_p}) at=$&g_a
  let g_q0 = e_m
  meas tran e_m find v(qm{$&e_p}) at=$&g_b
  let g_v = abs(e_m - g_q0)/g_vdd
  echo XC cap pin $&e_p high $&g_v
  let e_p = e_p + 1
end
let g_a = g_tc - 0.1n
let g_b = g_a + 1.1n + 2*e_rh
meas tran e_m find v(qmc) at=$&g_a
let g_q0 = e_m
meas tran e_m find v(qmc) at=$&g_b
let g_v = abs(e_m - g_q0)/g_vdd
echo XC cap clk rise $&g_v
let g_a = g_tk + 800n
let g_b = g_tk + 1600n
meas tran e_m avg i(vvdd) from=$&g_a to=$&g_b
let g_l1 = -e_m*g_vdd
let g_a = g_tk + 1600n
let g_b = g_tk + 3200n
meas tran e_m avg i(vvdd) from=$&g_a to=$&g_b
let g_l2 = -e_m*g_vdd
let g_dr = abs(g_l1 - g_l2)/g_l2
echo XC leakage $&g_l2
echo XC leakage_drift $&g_dr
if g_dr gt 0.03
  echo XC error leakage not settled: $&g_dr change between the last two windows
end
echo XC end
.endc
.end
