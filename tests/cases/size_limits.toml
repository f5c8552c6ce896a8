# A limits file whose f0_a row has a word for its minimum
[[spec]]
name = "f0_a"
min = "four"
max = 16
unit = "MHz"
