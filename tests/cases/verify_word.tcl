# Predictions whose tail current is a word
set prediction {
    condition {tt 1.00 27}
    f0_schematic_mhz 9.1330
    tail_ua about_one
    amp_gain_db 32.83
}
