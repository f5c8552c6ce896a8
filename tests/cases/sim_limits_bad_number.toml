[[spec]]
name = "f0_a"
figure = "freq.f0_a_mhz"
min = four
max = 16
