* Quasip oscillator point
vsupply vdd 0 pwl(0 0 1n {vdd})
.tran 1p 1.2e-08 0 3p
.end
