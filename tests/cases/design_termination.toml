# Frozen [termination] for the netlist cases, so the cases keep their meaning when the design moves.
kit = "ihp-sg13g2"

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
