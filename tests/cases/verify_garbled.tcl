# Predictions cut off inside their dict
set prediction {
    condition {tt 1.00 27}
    f0_schematic_mhz 9.1330
