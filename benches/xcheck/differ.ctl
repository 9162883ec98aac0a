* differ.ctl: h_d = how many of the g_nd bits of words h_a and h_b differ
let h_d = 0
let h_i = 0
while h_i lt g_nd
  let h_d = h_d + abs(floor(h_a/2^h_i) - 2*floor(h_a/2^(h_i + 1)) - floor(h_b/2^h_i) + 2*floor(h_b/2^(h_i + 1)))
  let h_i = h_i + 1
end
