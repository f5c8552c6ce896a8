[[spec]]
name = "f0_a"
figure = "f0_a_mhz"
min = 4
