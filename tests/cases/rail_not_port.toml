# the design file with the pair's rail missing from its ports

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
ports = ["REF", "FB", "DREF", "DFB", "TAIL"]

[[row.device]]
name = "mref"
letter = "A"
gate = "REF"
drain = "DREF"
source = "TAIL"
fingers = 4

[[row.device]]
name = "mfb"
letter = "B"
gate = "FB"
drain = "DFB"
source = "TAIL"
fingers = 4

# PMOS load of the current-mirror OTA: a diode on each drain of the pair, each
# mirrored 1:1; the REF side sources the output, the FB side feeds the NMOS mirror
[[row]]
cell = "vreg_mirror"
kind = "pfet_g5v0d10v5"
finger_width_um = 5.0
length_um = 2.0
pattern = "D A B C E E C B A D"
rail = "VIN"
ports = ["DREF", "DFB", "OUT", "NM", "VIN"]

[[row.device]]
name = "mdref"
letter = "A"
gate = "DREF"
drain = "DREF"
source = "VIN"
fingers = 4

[[row.device]]
name = "mdfb"
letter = "B"
gate = "DFB"
drain = "DFB"
source = "VIN"
fingers = 4

[[row.device]]
name = "moref"
letter = "C"
gate = "DREF"
drain = "OUT"
source = "VIN"
fingers = 4

[[row.device]]
name = "mofb"
letter = "E"
gate = "DFB"
drain = "NM"
source = "VIN"
fingers = 4
