* a nested model file
.param nested_value = 1
