[[cell]]
name = "inv_8"
class = "combinational"
inputs = ["A"]
output = "Y"
function = "!A"
