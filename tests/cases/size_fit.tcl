# A fit with round numbers for the reading tests
set fit {
    condition {tt 1.00 27}
    eta 0.56
    ring {f_mhz 10 swing_v 0.126 a0 1.87 current_ua 1.4 c_model_ff 104}
    resistors {res_high_po_0p35 {ohm_per_um 1000 ohm_ends 1000} res_xhigh_po_0p35 {ohm_per_um 7400 ohm_ends -200}}
}
