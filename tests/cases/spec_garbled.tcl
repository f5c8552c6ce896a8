# A spec whose brace is never closed
set kit sky130A
set condition {tt 1.0 27}
set f0_mhz {8
set stages 4
