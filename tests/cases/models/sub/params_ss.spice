* parameters of section ss
.param vth_shift = 0.05
+ mob_mult = 0.9
.option scale=1.0u
