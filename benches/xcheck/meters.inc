* meters.inc: charge meters: a current-controlled source copies each input source's current into 1 nF, so the node
* voltage x 1 nF is the charge that source delivered, integrated the way the simulator integrates its
* own charges (an integral of the sampled current is not: the current jumps at every ramp corner).
* 1 MOhm keeps the node defined at DC (time constant 1 ms); with 1 F the 1e-14 V steps were lost.
Fm0 0 qm0 vp0 1
Cm0 qm0 0 1n
Rm0 qm0 0 1e6
Fm1 0 qm1 vp1 1
Cm1 qm1 0 1n
Rm1 qm1 0 1e6
Fm2 0 qm2 vp2 1
Cm2 qm2 0 1n
Rm2 qm2 0 1e6
Fm3 0 qm3 vp3 1
Cm3 qm3 0 1n
Rm3 qm3 0 1e6
Fm4 0 qm4 vp4 1
Cm4 qm4 0 1n
Rm4 qm4 0 1e6
Fm5 0 qm5 vp5 1
Cm5 qm5 0 1n
Rm5 qm5 0 1e6
Fm6 0 qm6 vp6 1
Cm6 qm6 0 1n
Rm6 qm6 0 1e6
Fm7 0 qm7 vp7 1
Cm7 qm7 0 1n
Rm7 qm7 0 1e6
Fm8 0 qm8 vp8 1
Cm8 qm8 0 1n
Rm8 qm8 0 1e6
Fm9 0 qm9 vp9 1
Cm9 qm9 0 1n
Rm9 qm9 0 1e6
Fm10 0 qm10 vp10 1
Cm10 qm10 0 1n
Rm10 qm10 0 1e6
Fm11 0 qm11 vp11 1
Cm11 qm11 0 1n
Rm11 qm11 0 1e6
Fm12 0 qm12 vp12 1
Cm12 qm12 0 1n
Rm12 qm12 0 1e6
Fmc 0 qmc vclk 1
Cmc qmc 0 1n
Rmc qmc 0 1e6
