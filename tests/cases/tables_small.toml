# a small sweep of one NMOS for the tests of the table reader: one length, one width, three gate voltages

[tables]
library = "libs.tech/combined/sky130.lib.spice"
sections = ["tt"]
passive_sections = ["tt", "hh", "ll"]
temperatures = [27.0]

[tables.mos]
devices = ["nfet_g5v0d10v5"]
lengths_um = [1.0]
finger_widths_um = [4.0]
source_v = [0.0]
tied_source_v = 1.8
gate_step_v = 0.5
gate_top_v = 1.0
drain_v = 1.0
second_drain_v = 1.1
threshold_current_a = 1e-7

[tables.passives]
low_v = 0.1
short_length_um = 4.6
short_body_v = [1.5, 5.4]
mim_sizes_um = [[10.0, 10.0], [20.0, 20.0], [40.0, 10.0]]
mim_frequency_hz = 1e6

[[tables.passives.resistors]]
device = "res_xhigh_po"
widths_um = [0.35, 1.41, 5.73]
lengths_um = [10.0, 20.0, 40.0]

[[tables.passives.resistors]]
device = "res_high_po"
widths_um = [0.35, 1.41, 5.73]
lengths_um = [10.0, 20.0, 40.0]

[tables.mismatch]
section = "tt_mm"
temperature = 27.0
seed = 7
copies = 200
gate_v = 1.5
drain_v = 1.0
resistor_v = 0.1
mos_areas_um = [[1.0, 0.5], [4.0, 1.0], [20.0, 4.0]]

[[tables.mismatch.resistor_areas]]
device = "res_xhigh_po"
areas_um = [[0.35, 8.0], [1.41, 10.0], [5.73, 20.0]]

[[tables.mismatch.resistor_areas]]
device = "res_high_po"
areas_um = [[0.35, 8.0], [1.41, 10.0], [5.73, 20.0]]

# an area between those of the fit, in a run of its own seed
[tables.mismatch.held_out]
device = "res_xhigh_po"
width_um = 2.85
length_um = 7.0
seed = 19
tolerance = 0.25

# direct operating points of each device at one table point, and of a resistor and a MIM
# capacitor of sizes that the fits did not see
[tables.checks]
section = "tt"
temperature = 27.0
length_um = 1.0
finger_width_um = 4.0
source_v = 1.2
gate_v = 2.0
tolerance = 0.02
gds_tolerance = 0.1
vth_tolerance_v = 0.002
resistor_device = "res_xhigh_po"
resistor_width_um = 1.41
resistor_length_um = 30.0
mim_size_um = [30.0, 15.0]
passive_tolerance = 0.01
kit_mismatch_tolerance = 0.15
