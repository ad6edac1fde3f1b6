kit = "ihp-sg13g2"
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
length = 130

[[cell]]
name = "INV_FULL"
kind = "logic"
inputs = ["A"]
output = "Y"
set = "A"
inverted = true
hysteresis = false
nmos_width = 770         # fills the NMOS window
pmos_width = 1400        # fills the PMOS window

[[cell]]
name = "TAP"
kind = "tap"
