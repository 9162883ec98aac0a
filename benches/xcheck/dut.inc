* dut.inc: the macro under test, its supplies, one PWL source per input (the engine rewrites them each
* round) and the dout load. Pin sources: vp0 ce, vp1 we, vp2..vp4 addr[0..2], vp5..vp12 din[0..7].
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vclk clk 0 pwl(0 0)
Vp0 ce 0 pwl(0 0)
Vp1 we 0 pwl(0 0)
Vp2 a0 0 pwl(0 0)
Vp3 a1 0 pwl(0 0)
Vp4 a2 0 pwl(0 0)
Vp5 d0 0 pwl(0 0)
Vp6 d1 0 pwl(0 0)
Vp7 d2 0 pwl(0 0)
Vp8 d3 0 pwl(0 0)
Vp9 d4 0 pwl(0 0)
Vp10 d5 0 pwl(0 0)
Vp11 d6 0 pwl(0 0)
Vp12 d7 0 pwl(0 0)
Xdut clk ce we a0 a1 a2 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss attile_sram_8x8_m1
Cq0 q0 0 {load}
Cq1 q1 0 {load}
Cq2 q2 0 {load}
Cq3 q3 0 {load}
Cq4 q4 0 {load}
Cq5 q5 0 {load}
Cq6 q6 0 {load}
Cq7 q7 0 {load}
