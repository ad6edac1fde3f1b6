kit = "ihp-sg13g2"
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
length = 130

[[cell]]
name = "INV_X1"
kind = "logic"
inputs = ["A"]
output = "Y"
set = "A"
inverted = true
hysteresis = false
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "INV_N770"
kind = "logic"
inputs = ["A"]
output = "Y"
set = "A"
inverted = true
hysteresis = false
nmos_width = 770         # fills the NMOS window, top 140 below the gate contact
pmos_width = 1120

[[cell]]
name = "NAND2_X1"
kind = "logic"
inputs = ["A", "B"]
output = "Y"
set = "A & B"
inverted = true
hysteresis = false
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "TH22_X1"
kind = "logic"
inputs = ["A", "B"]
output = "Y"
set = "A & B"
hysteresis = true
nmos_width = 740
pmos_width = 1120

[[cell]]
name = "BUF_X2"
kind = "logic"
inputs = ["A"]
output = "Y"
set = "A"
inverted = false
hysteresis = false
nmos_width = 640         # narrower than each output finger, so shared columns step
pmos_width = 1000
output_nmos_width = 1480
output_pmos_width = 2240

[[cell]]
name = "INV_F2"
kind = "logic"
inputs = ["A"]
output = "Y"
set = "A"
inverted = true
hysteresis = false
nmos_width = 1480        # two fingers a row, twin lines
pmos_width = 2240

[[cell]]
name = "NAND2_P2"
kind = "logic"
inputs = ["A", "B"]
output = "Y"
set = "A & B"
inverted = true
hysteresis = false
nmos_width = 740
pmos_width = 2800        # two PMOS fingers a gate, so two lines have no NMOS
