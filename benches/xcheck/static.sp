* xcheck static: clk->dout and dout transition (every bit), and leakage (clock low, chip disabled,
* settled).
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
.include macro.ctl
.include init.ctl
let e_tstop = 3400n
let e_tmax = 2n
save i(vvdd)
* 1. every word written (0 = 00, 1 = ff, the rest aa/55: no cell left at its start-up state), then
*    read 0, 1 (every bit rises), 0 (every bit falls) with the clock high 5 ns and low 4 ns
let g_i = 0
while g_i lt g_nw
  let a_we = 1
  let a_ad = g_i
  let a_dw = g_55 + (g_aa - g_55)*(g_i - 2*floor(g_i/2) eq 0)
  if g_i eq 0
    let a_dw = 0
  end
  if g_i eq 1
    let a_dw = g_ff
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
* the reads rising and falling are the cycles after the g_nw writes and the first read
let g_tr = r_e[g_nw + 1]
let g_tf = r_e[g_nw + 2]
let g_b = 0
while g_b lt g_nd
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
* 2. leakage: clock low, every input 0 (registers hold 0), chip disabled. The nodes the last clock
*    edge left floating relax slowly (the current falls about 2 % per doubling of time after 1 us at
*    tt), so the run idles 3.2 us and averages the supply current over 1.6-3.2 us after the clock fell;
*    the change from the 0.8-1.6 us window is printed, and over 3 % counts as not settled.
let g_tk = e_f[g_nw + 3]
let g_tend = g_tk + 3200n
delete all
stop when time = $&g_tend
stop when time > $&g_tend
resume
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
