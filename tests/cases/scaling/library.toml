# Networks of the scaling study (make bench-solve): every core gate of the plan at its
# start widths, and the four networks that the Metal1-only model could not route.
# Until folding exists, every device must fit its window (0.77 um N, 1.40 um P):
# TH24COMP and TH33 take the full windows, and TH33NR, which the plan sizes at the
# Ko load, takes them too.

kit = "ihp-sg13g2"
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
length = 130

[[cell]]
name = "NAND2"
kind = "logic"
inputs = ["A", "B"]
output = "Y"
set = "A & B"
inverted = true
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "OAI22"
kind = "logic"
inputs = ["A", "B", "C", "D"]
output = "Y"
set = "(A | B) & (C | D)"
inverted = true
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "OAI222"
kind = "logic"
inputs = ["A", "B", "C", "D", "E", "F"]
output = "Y"
set = "(A | B) & (C | D) & (E | F)"
inverted = true
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "AOI2222"
kind = "logic"
inputs = ["A", "B", "C", "D", "E", "F", "G", "H"]
output = "Y"
set = "(A & B) | (C & D) | (E & F) | (G & H)"
inverted = true
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "TH22"
kind = "logic"
inputs = ["A", "B"]
output = "Y"
set = "A & B"
hysteresis = true
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "TH22N"
kind = "logic"
inputs = ["A", "B"]
output = "Y"
set = "A & B"
inverted = true
hysteresis = true
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "TH22R"
kind = "logic"
inputs = ["A", "B"]
output = "Y"
set = "A & B"
hysteresis = true
reset = "RESET_B"
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "TH24COMP"
kind = "logic"
inputs = ["A", "B", "C", "D"]
output = "Y"
set = "(A | B) & (C | D)"
hysteresis = true
nmos_width = 770
pmos_width = 1400

[[cell]]
name = "TH23"
kind = "logic"
inputs = ["A", "B", "C"]
output = "Y"
set = "(A & (B | C)) | (B & C)"
hysteresis = true
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "TH33"
kind = "logic"
inputs = ["A", "B", "C"]
output = "Y"
set = "A & B & C"
hysteresis = true
nmos_width = 770
pmos_width = 1400

[[cell]]
name = "TH33NR"
kind = "logic"
inputs = ["A", "B", "C"]
output = "Y"
set = "A & B & C"
inverted = true
hysteresis = true
reset = "RESET_B"
nmos_width = 770
pmos_width = 1400
