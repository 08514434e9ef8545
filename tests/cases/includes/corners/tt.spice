* tt corner
.include ../nested.spice
.param corner_shift = 0
