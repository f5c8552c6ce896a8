# Width of the vbp load device

The plan first sized the vbp device of the delay cell's load wide (16/1 or more) so that vbp would stay above 0.15 V at sf, -40 C, 0.9 V. This study holds the cell's own 4/1 device against 16/1 and 20/1, made by placing a 12 or 16 um wide device (L = 1 um) in parallel with each load of every cell. In the 4/1 rows the extra device's gate is at VDD, which turns it off.

Each run biases the tails with ideal 0.7 uA currents into diode copies of the tail half (1.4 uA a cell) and sets vbp with an ideal replica loop, so that a half-cell replica's low level sits at 0.7 VDD. It then measures the small-signal differential gain of one stage at its balanced point (a0) and runs a four-stage ring with one crossing for 8 us from an imbalance. The swing is the single-ended peak-to-peak of one output between 7 and 8 us, and the growth is that swing over the one between 3 and 4 us.

The figures come from `make -j3 load-width` (deck benches/load_width.spice, one ngspice run a row, with the kit's spinit as .spiceinit), run on 2026-12-20, and `make -j4 load-width` gave every figure again after alsize size was built. The study's cell is the delay cell with its first sizes, from before alsize size (6/1 input pair, 2/1 diode, 4/1 vbp device, 4/2 tail halves, 4/3 capacitor), the fit ring's cell of `alsize fit`. The sized cell of alsize size keeps the 4/1 vbp device. The res and cap of a corner do not apply, because the deck holds MOS devices only.

| process | VDD (V) | T (C) | vbp device | a0 | vbp (V) | ring swing (mV) | growth |
|---|---|---|---|---|---|---|---|
| tt | 1.0 | 27 | 4/1 (the cell) | 1.87 | 0.474 | 126 | 1.000 |
| tt | 1.0 | 27 | 16/1 | 1.42 | 0.547 | 51 | 1.000 |
| tt | 1.0 | 27 | 20/1 | 1.38 | 0.559 | 28 | 0.999 |
| sf | 0.9 | -40 | 4/1 (the cell) | 1.84 | 0.114 | 109 | 1.000 |
| sf | 0.9 | -40 | 16/1 | 1.45 | 0.175 | 53 | 1.000 |
| sf | 0.9 | -40 | 20/1 | 1.41 | 0.185 | 41 | 1.000 |
| ss | 0.9 | -40 | 4/1 (the cell) | 1.85 | 0.170 | 109 | 1.000 |
| ss | 0.9 | -40 | 16/1 | 1.44 | 0.231 | 51 | 1.000 |
| ss | 0.9 | -40 | 20/1 | 1.40 | 0.242 | 38 | 1.000 |
| fs | 0.9 | -40 | 4/1 (the cell) | 1.98 | 0.402 | 121 | 1.000 |
| fs | 0.9 | -40 | 16/1 | 1.52 | 0.466 | 69 | 1.000 |
| fs | 0.9 | -40 | 20/1 | 1.47 | 0.476 | 60 | 1.000 |
| fs | 1.1 | 85 | 4/1 (the cell) | 2.77 | 0.934 | 266 | 1.000 |
| fs | 1.1 | 85 | 16/1 | 2.85 | 0.988 | 279 | 1.000 |
| fs | 1.1 | 85 | 20/1 | 2.86 | 0.999 | 280 | 1.000 |
| ff | 1.1 | 85 | 4/1 (the cell) | 5.40 | 0.803 | 303 | 1.000 |
| ff | 1.1 | 85 | 16/1 | 6.00 | 0.873 | 305 | 1.000 |
| ff | 1.1 | 85 | 20/1 | 6.08 | 0.885 | 305 | 1.000 |

Every ring reaches a steady state (a growth within 0.2% of 1). With the wide devices, a0 at tt and at the cold corners is 1.38 to 1.52, at or below the sqrt(2) that a four-stage ring needs, and the ring settles at 28 to 69 mV, a quarter to a half of the 4/1 cell's 109 to 126 mV. At the cold corners abs(Vtp) is near 0.72 V, the diode is off, and the vbp device alone is the load. A wide device carries the load current nearer weak inversion, where its conductance at half the tail current approaches I/UT while the input pair gives at most I/(n UT). Such a ring has no gain margin left for mismatch, and its swing does not switch the input pair fully. The 4/1 device gives a0 of 1.84 or more at every corner of the study.

The price is vbp: 0.114 V at sf, -40 C, 0.9 V and 0.170 V at ss, -40 C, 0.9 V with the 4/1 device, against 0.175 V and 0.231 V with 16/1. The replica amplifier's NMOS common-source output stage must reach 0.11 V with margin.
