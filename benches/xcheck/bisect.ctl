* bisect.ctl: one observation for a plain bisection: the value b_x passed (b_ok = 1) or failed.
* b_hi passes, b_lo fails (b_ohi/b_olo = 1 once seen, not assumed); b_x becomes the next middle.
if b_ok eq 1
  if b_x lt b_hi
    let b_hi = b_x
    let b_ohi = 1
  end
else
  if b_x gt b_lo
    let b_lo = b_x
    let b_olo = 1
  end
end
let b_x = floor((b_lo + b_hi)/2*1e12 + 0.5)*1e-12
let b_done = (b_hi - b_lo) le 1.001*b_res
