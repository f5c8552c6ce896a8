# A spec with a key that alsize size does not know
set kit sky130A
set colour red
