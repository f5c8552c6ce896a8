# Width of the vbp load device

The plan first sized the vbp device of the delay cell's load wide (16/1 or more) so that vbp would stay above 0.15 V at sf, -40 C, 0.9 V. This study holds the cell's own 4/1 device against 16/1 and 20/1, made by placing a 12 or 16 um wide device in parallel with each load of every cell (the extra device's gate is at VDD, which turns it off, for the 4/1 rows).

Each run biases the tails with ideal 0.7 uA currents into diode copies of the tail half (1.4 uA a cell) and sets vbp with an ideal replica loop, so that a half-cell replica's low level sits at 0.7 VDD. It then measures the small-signal differential gain of one stage at its balanced point (a0) and runs a four-stage ring with one crossing for 8 us from an imbalance. The swing is the single-ended peak-to-peak of one output between 7 and 8 us, and the growth is that swing over the one between 3 and 4 us.

The figures come from `make load-width` (deck benches/load_width.spice, one ngspice run a row), run on 2026-12-20. The res and cap of a corner do not apply, because the deck holds MOS devices only.

| process | VDD (V) | T (C) | vbp device | a0 | vbp (V) | ring swing (mV) | growth |
|---|---|---|---|---|---|---|---|
| tt | 1.0 | 27 | 4/1 (the cell) | 2.00 | 0.469 | 140 | 1.000 |
| tt | 1.0 | 27 | 16/1 | 1.46 | 0.545 | 63 | 1.000 |
| tt | 1.0 | 27 | 20/1 | 1.41 | 0.557 | 44 | 1.000 |
| sf | 0.9 | -40 | 4/1 (the cell) | 1.96 | 0.110 | 122 | 1.000 |
| sf | 0.9 | -40 | 16/1 | 1.47 | 0.173 | 61 | 1.000 |
| sf | 0.9 | -40 | 20/1 | 1.43 | 0.184 | 49 | 1.000 |
| ss | 0.9 | -40 | 4/1 (the cell) | 1.98 | 0.167 | 123 | 1.000 |
| ss | 0.9 | -40 | 16/1 | 1.47 | 0.230 | 61 | 1.000 |
| ss | 0.9 | -40 | 20/1 | 1.42 | 0.241 | 47 | 1.000 |
| fs | 0.9 | -40 | 4/1 (the cell) | 2.06 | 0.407 | 130 | 1.000 |
| fs | 0.9 | -40 | 16/1 | 1.56 | 0.467 | 78 | 1.000 |
| fs | 0.9 | -40 | 20/1 | 1.50 | 0.477 | 68 | 1.000 |
| fs | 1.1 | 85 | 4/1 (the cell) | 2.74 | 0.925 | 260 | 1.000 |
| fs | 1.1 | 85 | 16/1 | 2.83 | 0.986 | 276 | 1.000 |
| fs | 1.1 | 85 | 20/1 | 2.85 | 0.997 | 278 | 1.000 |
| ff | 1.1 | 85 | 4/1 (the cell) | 5.31 | 0.794 | 303 | 1.000 |
| ff | 1.1 | 85 | 16/1 | 6.04 | 0.871 | 305 | 1.000 |
| ff | 1.1 | 85 | 20/1 | 6.11 | 0.884 | 305 | 1.000 |

Every ring runs in steady state (a growth of 1.000). With the wide devices, a0 at tt and at the cold corners is 1.41 to 1.56, barely above the sqrt(2) that a four-stage ring needs, and the ring settles at 44 to 78 mV, a third to a half of the 4/1 cell's 122 to 140 mV. The cause is weak inversion. At the cold corners abs(Vtp) is near 0.72 V, the diode is off, and a wide vbp device carries the load current far below its threshold current, where its conductance at half the tail current is about I/UT while the input pair gives only I/(n UT). Such a ring has no gain margin left for mismatch, and its swing does not switch the input pair fully. The 4/1 device stays in moderate inversion and gives a0 of 1.96 or more at every corner of the study.

The price is vbp: 0.110 V at sf, -40 C, 0.9 V and 0.167 V at ss, -40 C, 0.9 V with the 4/1 device, against 0.173 V and 0.230 V with 16/1. The replica amplifier's NMOS common-source output stage must reach 0.11 V with margin.
