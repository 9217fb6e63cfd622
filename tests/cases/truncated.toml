# the design file cut off inside a device table

kit = "sky130"
block = "vreg"

# input pair of the current-mirror OTA, sources on the tail node
[[row]]
cell = "vreg_pair"
kind = "nfet_g5v0d10v5"
finger_width_um = 5.0
length_um = 2.0
pattern = "D A B B A D"
rail = "GND"
ports = ["REF", "FB", "DREF", "DFB", "TAIL", "GND"]

[[row.device]]
name 