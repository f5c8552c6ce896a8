# Predictions of a made-up sizing run at another condition than tt
set prediction {
    condition {ss 0.90 -40}
    f0_mhz 8.0000
    f0_schematic_mhz 9.0000
    tail_ua 1.2
    window_f0_schematic_mhz {ff_0.90_85_high 5.0 ss_1.10_-40_low 14.0}
}
