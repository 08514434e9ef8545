[[cell]]
name = "inv_8"
class = "combinational"
inputs = ["A"]
output = "Y"
function = "!A"

[[cell]]
name = "a21oi_2"
class = "combinational"
inputs = ["A1", "A2", "B1"]
output = "Y"
function = "!((A1&A2)|B1)"

[[cell]]
name = "dfrtp_1"
class = "sequential"
inputs = ["CLK", "D", "RESET_B"]
output = "Q"
function = "IQ"
ff = { state = "IQ", clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }
