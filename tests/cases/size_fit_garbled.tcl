# A fit cut off inside its dict
set fit {
    condition {tt 1.00 27}
    eta 0.56
