* joint.ctl: one observation for the joint setup/hold search j_s of one pin edge, at edge time j_t
* (relative to the clock edge). Setup passes for edges up to s_sp (fails from s_sf); hold fails up to
* s_hf (passes from s_hp). j_o: 1 the new value was captured (setup passes, hold fails), 2 the old one
* (hold passes, setup fails), 0 neither (both fail), -1 inconclusive (no update). An observation against
* an earlier one (outside the bracket it should narrow) sets s_nm.
if j_o eq 1
  if (j_t gt s_sp[j_s]) and (j_t lt s_sf[j_s])
    let s_sp[j_s] = j_t
    let s_osp[j_s] = 1
  end
  if j_t ge s_sf[j_s]
    let s_nm[j_s] = 1
  end
end
if (j_o eq 2) or (j_o eq 0)
  if (j_t lt s_sf[j_s]) and (j_t gt s_sp[j_s])
    let s_sf[j_s] = j_t
    let s_osf[j_s] = 1
  end
  if j_t le s_sp[j_s]
    let s_nm[j_s] = 1
  end
end
if j_o eq 2
  if (j_t lt s_hp[j_s]) and (j_t gt s_hf[j_s])
    let s_hp[j_s] = j_t
    let s_ohp[j_s] = 1
  end
  if j_t le s_hf[j_s]
    let s_nm[j_s] = 1
  end
end
if (j_o eq 1) or (j_o eq 0)
  if (j_t gt s_hf[j_s]) and (j_t lt s_hp[j_s])
    let s_hf[j_s] = j_t
    let s_ohf[j_s] = 1
  end
  if j_t ge s_hp[j_s]
    let s_nm[j_s] = 1
  end
end
* next query: the middle of the wider bracket
let j_ws = s_sf[j_s] - s_sp[j_s]
let j_wh = s_hp[j_s] - s_hf[j_s]
if j_ws ge j_wh
  let s_te[j_s] = floor((s_sp[j_s] + s_sf[j_s])/2*1e12 + 0.5)*1e-12
else
  let s_te[j_s] = floor((s_hf[j_s] + s_hp[j_s])/2*1e12 + 0.5)*1e-12
end
let s_done[j_s] = (j_ws le 1.001*g_res) and (j_wh le 1.001*g_res)
