# Predictions of a sized pair, cut to what alsize verify reads
set prediction {
    condition {tt 1.00 27}
    f0_mhz 8.0005
    f0_schematic_mhz 9.1330
    tail_ua 1.1903
    amp_gain_db 32.83
}
