* xdout.ctl: x_max = slowest dout bit's 50 % crossing after time x_t (x_dir 1 rising, 0 falling),
* less x_t; x_bad = 1 when a bit does not cross.
let x_vh = g_vdd/2
let x_max = -1
let x_bad = 0
let x_b = 0
while x_b lt g_nd
  let e_m = -1
  if x_dir eq 1
    meas tran e_m when v(q{$&x_b})=$&x_vh rise=1 td=$&x_t
  else
    meas tran e_m when v(q{$&x_b})=$&x_vh fall=1 td=$&x_t
  end
  if e_m lt 0
    let x_bad = 1
  else
    if e_m - x_t gt x_max
      let x_max = e_m - x_t
    end
  end
  let x_b = x_b + 1
end
