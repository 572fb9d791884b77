# Frozen design for the bias_generator netlist cases, so the cases keep their meaning when the design moves.
kit = "ihp-sg13g2"

[gain_cell]
nx = 8
cell_current_ma = 10.0
re_ohm = 25.93
re_branches = 2
re_width_um = 6.5
re_length_um = 1.03
branch_current_ma = 5.0
cas_cap_pf = 3.0
cas_cap_width_um = 44.7
cas_cap_length_um = 44.7

[driver]
cells = 8
input_width_um = 2.0
input_segment_um = 239.5
output_segment_um = 322.2
output_widths_um = [16.1, 15.4, 14.7, 13.95, 13.25, 13.95, 14.7, 15.4, 16.1]
extension_width_um = 16.1
line_cell_current_ma = 11.5

[termination]
fingers = 6
finger_ohm = 273.9
finger_width_um = 19.2
finger_length_um = 19.965
finger_pitch_um = 25.0
self_biased_ma = 100.0
finger_peak_ma = 16.7
vterm_bus_width_um = 8.0
lead_lengths_um = [409.0, 795.0]
lead_widths_um = [60.0, 8.1]

[bias_mirror]
iref_ua = 100.0
unit_width_um = 10.0
unit_length_um = 2.0
unit_fingers = 2
diode_units = 2
ratio = 5

[bias]
cas_drop_v = 0.46

[bias_generator]
input_termination_ohm = 50.0
replica_nx = 1
replica_re_width_um = 1.7
replica_re_length_um = 1.17
replica_wiring_ohm = 1.51
base_resistor_width_um = 0.5
base_resistor_length_um = 6.0
pmos_unit_width_um = 40.0
pmos_unit_length_um = 2.0
pmos_unit_fingers = 4
pmos_diode_units = 8
pmos_replica_units = 20
follower_units = 10
follower_nx = 1
replica_cap_width_um = 40.0
vbb_cap_width_um = 40.0
reference_units = 4
reference_top_width_um = 0.5
reference_top_length_um = 9.4
reference_bottom_width_um = 0.5
reference_bottom_length_um = 15.4
pair_width_um = 10.0
pair_length_um = 1.0
pair_fingers = 2
pair_units = 2
load_width_um = 10.0
load_length_um = 1.0
load_fingers = 2
load_units = 1
tail_units = 2
pass_width_um = 20.0
pass_length_um = 0.5
pass_fingers = 4
pass_units = 7
miller_cap_width_um = 70.0
divider_width_um = 10.0
divider_lengths_um = [1.42, 4.82, 8.48, 12.38, 14.795, 16.825, 18.63, 9.455]   # CAS2 to CAS1 first
divider_units = 20
