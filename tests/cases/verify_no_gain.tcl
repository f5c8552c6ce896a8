# Predictions without the amplifier's gain
set prediction {
    condition {tt 1.00 27}
    f0_schematic_mhz 9.1330
    tail_ua 1.1903
}
