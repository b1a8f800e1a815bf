* VBE multiplier clamp across Q2C, about 1.3 V at typical 27 C
.param rcl1=31k rcl2=50k
xqcl k2 bcl c2 0 npn13G2 Nx=4
rcl1 k2 bcl {rcl1}
rcl2 bcl c2 {rcl2}
