# bias_mirror case: other values than driver40, so the checks are seen to read the file
kit = "ihp-sg13g2"

[bias_mirror]
iref_ua = 80.0
unit_width_um = 8.0
unit_length_um = 1.5
unit_fingers = 2
diode_units = 2
ratio = 4
