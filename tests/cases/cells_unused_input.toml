# B1 is listed but the function does not read it
[[cell]]
name = "a21oi_2"
class = "combinational"
inputs = ["A1", "A2", "B1"]
output = "Y"
function = "!(A1&A2)"
