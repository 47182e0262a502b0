* parameters of section tt
.param vth_shift = 0
+ mob_mult = 1.0
.option scale=1.0u
