* ff corner
.param corner_shift = 1
