# VCO pair architecture

This is the project's copy of the plan, changed where the first delay cell showed it wrong. The changes are the NMOS load capacitors of the delay cell, the stated reference period with the step bench, the phase-noise method, and, after the review of those changes, the replica's loop corners and preset and the corners that set the tail current. The bias blocks then changed the amplifiers (a folded first stage, an output stage that trims the current of a diode on its output node, nested Miller compensation), the replica's preset, and the place of the divider and of the amplifiers' bias branch. The shared plan's load change of 2026-12-21 is taken in as well. The delay cell keeps its topology with a weak diode and a weaker vbp load (section Load sizing across the PMOS threshold spread), and the plan's rules for the diode, the vbp device and the tail current replace the project's earlier ones, which had kept the first cell's 2/1 diode and 4/1 vbp device and set f0 at tt alone. The project's Design review holds the findings that led to these changes and the review of each changed plan.

## The design

The pair is the front end of a force-balanced Wheatstone-bridge readout. VCO A is driven by the sensor branch of the bridge and VCO B by the integral DAC and the proportional ladder. A bang-bang loop (next release) counts until both run at the same frequency, so the bridge is held balanced and the counter holds the sensor value. Supply noise reaches the output only through the difference of the two VCOs, so the pair must match in frequency, tuning gain and supply sensitivity, and each VCO must tune linearly over 10% of VDD.

Both VCOs are 4-stage differential rings of symmetric-load delay cells with replica-bias feedback, in SKY130 nfet_01v8_lvt and pfet_01v8_lvt only, with L of at least 0.35 um, plus res_high_po and res_xhigh_po resistors where a block needs one. Supply is 1.0 V nominal, 0.9 to 1.1 V.

### Why the rings are current controlled

In the classic Maneatis cell the control voltage is the gate bias of the PMOS loads and the output swings from VDD down to the control voltage. That cannot work here. The constant-current thresholds (0.1 uA times W/L, W = 2 um, L = 0.5 um) measured on this kit are:

| corner | Vtn at -40 C | Vtn at 85 C | abs(Vtp) at -40 C | abs(Vtp) at 85 C |
|---|---|---|---|---|
| tt | 0.537 | 0.451 | 0.568 | 0.346 |
| ss | 0.565 | 0.479 | 0.664 | 0.441 |
| ff | 0.509 | 0.423 | 0.472 | 0.250 |
| sf | 0.499 | 0.413 | 0.719 | 0.494 |
| fs | 0.575 | 0.488 | 0.413 | 0.194 |

With V_int = 0.5 V and VDD = 0.9 V the load sees 0.4 V of gate drive, which is more than 300 mV below abs(Vtp) at sf and -40 C, so the ring does not run. At fs and 85 C with VDD = 1.1 V the same load is 0.4 V above threshold. No single sizing keeps the frequency within 4 to 16 MHz across that range.

We therefore set the frequency with the tail current and let the replica-bias loop hold the swing. A first schematic ring (4 cells, loads W/L = 2/1, pair 4/0.5, tail 4/2, ideal 4 uA tails) ran at all 20 points of tt, ss, ff, sf, fs by -40 and 85 C by 0.9 and 1.1 V, between 41 and 81 MHz, with the unregulated swing between 0.39 and 0.82 V. Current control keeps the spread near 2x, and the rest of the window is left for the control converter and the passives.

### Load sizing across the PMOS threshold spread

The first delay cell (input pair 4.5/1 in two fingers, diode loads 2/1, vbp loads 4/1 in two fingers, s = 0.3) showed what the spread of abs(Vtp) costs. abs(Vtp) of the LVT PMOS spreads 0.53 V over the corners (0.19 V at fs and 85 C, 0.72 V at sf and -40 C, in the threshold table above), against 0.16 V for Vtn, and a symmetric PMOS load changes character with it. At the cold corners the diode is off and the vbp device is saturated at the switched end. At fs and 85 C the diode carries 88% of the current (in the study below), the swing grows with the current and the frequency falls as the current rises. On the pair's schematic the first cell gave 3.86 to 14.07 MHz (3.65x against the window's 4x, freq bench, signoff run of 2026-12-21) and 14.0% nonlinearity at fs_hot (tune bench, CI run of 07770e3).

We keep the topology and make the diode a small part of the load, so that the vbp device sets the load at every corner, as it already does at the cold ones. The shared plan's study of 2026-12-21 compared three cells in a schematic ring of four cells, with ideal tails stepped over the +-11.4% that V_int gives at 0.9 V and an ideal replica loop. It was run outside the project, and its decks are not committed.

| cell | frequency spread at 1.19 uA | worst nonlinearity of f(I) | least stage gain | gate line nearest a rail |
|---|---|---|---|---|
| first cell | 2.02x | +9.4%, slope reversed (fs_hot) | 1.78 (sf_cold) | vbp 113 mV below VDD (fs_hot) |
| weak diode: diode 0.42/4, vbp load 1/1, s = 0.3 | 1.30x | +0.74% (sf_cold) | 2.16 (ff_hot_low) | vbp 31 mV above ground (sf_cold) |
| flipped: PMOS pair 24/0.5 and tails, NMOS loads 0.42/5, 66 fF MIM, s = 0.3 | 1.18x | +0.84% (ss_cold_high) | 1.81 (fs_cold) | vbn_load 44 mV below VDD (fs_cold) |

The weak-diode cell is the choice. It keeps the converter, the replica amplifier and the buffer, it has the most gain (which the rings need under mismatch, see below), and its diode carries at most 4.5% of the current at the switched end. The flipped cell has the tighter spread but less gain, a replica that must compare near 0.27 V where no input pair has room, and MIM corners of +-11% on top of the resistor's. A vbp load of 2/1, screened in the same study at four corners (vbp 73 mV at sf_cold, gain 1.96 to 2.13, spread 1.29x), trades gain for room at the amplifier's output. The replica amplifier's reach at sf_cold decides between them, through the load rule of section Replica bias. That rule took 2/1 (alsize size of 2026-12-21). The ring bench's load study (reports/ring.md) shows the cost of a narrower load. A 1/1 load leaves vbp 3.9 mV above the preset's floor at sf_cold, against 45 mV for 2/1.

In every cell of the study the ring swings about half of the replica's level and the swing grows with the current, so f follows I with an offset (f goes as about I^0.8). The nonlinearity over the tuning range is therefore 0.4 to 0.75% at the ring alone, before the converter's own 0.3% (make bias-dc). More stage gain brings the ring closer to full switching and straightens it. The sized cell gives 0.59% (fs_cold) to 0.78% (fs_hot) in the ring bench (make ring of 2026-12-21, schematic), with the middle point above the line at every corner.

The frequency window of the pair at V_int = V_prop = 0.5 V follows from the two extreme corners. For the weak-diode cell, the first two terms below come from the converter's formula and the resistor's sheet values, and the third from the study:

| term | ss_cold_high over ff_hot_low |
|---|---|
| converter current, (0.8 VDD - 0.5 V) / R, VDD 1.1 against 0.9 V | 1.73 |
| res_high_po low against high (277 and 370 ohm/sq) | 1.34 |
| ring at a fixed current (8.46 against 7.68 MHz, which holds the swing's VDD term) | 1.10 |
| product | 2.54 |

A window of 4 to 16 MHz with 10% to spare at both ends (4.4 to 14.4 MHz) allows 3.27x. For the sized cell alsize size predicts 4.715 MHz at ff_hot_low and 13.437 MHz at ss_cold_high with 13.7 fF of wiring, 2.85x, and the pair's schematic spans 5.889 to 13.65 MHz (section Risks).

Rings that stop. With the first cell and its real bias, rings stopped under mismatch. The project's start bench found 12 of 20 samples of each VCO at ss_cold that never started (signoff sim of 2026-12-21). The runs of the load change's review (Design review of the VCO pair plan, section Review of the load change) found 9 of 20 samples of VCO A at ss_cold that never started, and at tt a ring that stopped somewhere in the supply bench's range in 7 of 20 samples (at its own supply, at 0.9 V, or at V_int = 0.55 V). In the same runs, with ideal bias and a 0.3 mV impulse, every one of 40 mismatch samples of that ring at ss_cold and sf_cold started within 0.9 us. The ring alone can oscillate, and it is the bias path that puts it where it cannot. The cell must therefore keep oscillating over the replica's error band. We measure the stage gain and the swing against an error of vbp, and hold that band against 4 sigma of the replica loop's offset and of the preset.

Two rows hold the rule. The error-band row of the delay cell (delay_cell_band) runs the ring bench with vbp offset by -d and by +d, where d is 4 sigma of vbp's error from 20 Monte Carlo samples of the bias blocks at tt and sf_cold, and the ring must keep 0.4 of its swing at both ends at every corner. The Monte Carlo row (vco_running) runs one VCO with its real bias at sf_cold over 20 samples, and the ring must oscillate at every point. The same Monte Carlo is run once at tt and at ss_cold outside CI.

Both rows miss with the weak-diode cell. With d = 36 mV (4 x 8.91 mV, vbp_error study of 2026-12-21), the band ratio is 0.438 at fs_hot and below 0.4 at the other 7 corners, and the ring stops at -d at ss_cold, sf_cold and ss_cold_high (make ring and signoff sim of 2026-12-21, schematic). None of the other vbp loads of the ring bench's load study meets the row either (Delay cell, section Results). One VCO with its real bias and the folded output buffer stops only in sample 15 of 20 at sf_cold, ss_cold and tt, and there its ring decays at 0.9 V (osc bench, signoff sim of 2026-12-21, schematic). With the first buffer 8, 3 and 1 samples stopped at those corners, all but sample 15 with the ring running and the buffer's output at a rail, and with the first cell 14, 12 and 8 (signoff sim of the osc bench on the first cell's netlists, 2026-12-21). The locked pending list takes no row for an own row, so both rows stand as stretch rows in signoff/vco_pair.toml while they miss, with their figures in the pending row alsize:command:size.

### Signal path

| block | cell | what it does |
|---|---|---|
| control converter | vco_control | turns V_int and V_prop into two tail bias voltages, vbn_int and vbn_prop, one converter per input |
| delay cell | vco_delay_cell | NMOS input pair, symmetric PMOS loads (a small diode plus the vbp-biased device that sets the load), tail split into two equal halves on vbn_int and vbn_prop, an NMOS load capacitor on each output |
| replica bias | vco_replica_bias | half-cell replica and amplifier, drives vbp so that the replica's low level sits at VDD minus the target swing |
| output buffer | vco_buffer | differential to CMOS, rail-to-rail output with 40 to 60% duty cycle |
| VCO | vco_core | 4 delay cells with one crossed connection, plus its own control converters, replica bias and buffer |
| pair | vco_pair | VCO A and VCO B mirrored side by side, both replica biases in the middle |

Each delay cell has two control inputs of equal gain by construction, because the two tail halves are identical devices fed by identical converters. The sensor VCO (A) gets V_prop = VDD/2 from outside the pair, so the two VCOs stay identical.

### Control converter

The converter must accept 0.45 to 0.55 V at VDD = 0.9 V at every corner. A gate input cannot do that linearly with these devices. An NMOS pair with its gates at 0.45 V at fs and -40 C has no room for a tail, and a PMOS pair needs more than 0.45 V below VDD. The converter is resistive instead:

- an NMOS-input amplifier holds node X at k times VDD (k = 0.8, from a divider), where NMOS inputs have room
- a PMOS pass device feeds X, and a resistor R runs from X to the control input, so I = (k VDD - V_in) / R
- a second PMOS on the same gate copies I into an NMOS diode, which gives vbn_int (or vbn_prop) for the tails

The amplifier cannot use the plain NMOS pair with a PMOS mirror load. At sf, -40 C, 0.9 V the mirror's diode sits near abs(Vtp) = 0.72 V below VDD (threshold table above), which is below the pair's common source (about 0.22 V with the inputs at 0.72 V, review row R2), and at fs, 85 C, 1.1 V, where abs(Vtp) is 0.19 V, the same diode at tens of nA works with less drain voltage than its saturation needs, where the mirror's ratio is lost. Its first stage is therefore folded: the pair's drains take two PMOS current sources and feed an NMOS mirror, so the first stage's output (o1) sits at an NMOS gate voltage at every corner, a level that the second stage's NMOS gate needs.

The second stage is an NMOS common-source device into a PMOS mirror. Its output current trims the current of a diode-connected PMOS on the pass gate, a small copy of the pass device, while a fixed NMOS sink draws more current out of the pass gate than that diode ever needs. The pass gate therefore sits one diode voltage below VDD and cannot rail. At sf, -40 C, 0.9 V it reaches about 0.10 V, above the 0.06 V that the sink alone would pull it to (make bias-dc), while a single-stage output could not fall below the input pair's common source at about 0.22 V. Both amplifiers have this form, so the loops hold three gain stages: the folded stage (high impedance at o1), the common-source stage and mirror into the diode node (low impedance), and the pass device into R or the replica half-cell. An outer Miller capacitor runs from X (or the replica's low level) to o1, and a nested one from X to the diode node. Both are PMOS devices whose gate sits on the lower node and whose well sits on X or rn. The outer one alone leaves a loop through o1, the mirror, the pass gate and X with three poles near 10 MHz. An earlier version of the cells without the nested capacitor kept ringing at about 11 MHz after a step of the control input (benches/step.spice on that version), and a loop gain taken with the same opening at the common-source stage, in a script outside the project, gave it a margin near zero. Neither run is committed. The nested capacitor makes the diode node dominant within that loop.

R is res_high_po. ngspice drops the temperature coefficient of res_xhigh_po, whose body is an expression resistor (a 0.35 by 50 um device reads 368.6 kohm at -40, 27 and 85 C, while its model card gives -2.5e-3 per K), so every sign-off figure would hide a 1.36x spread of current over temperature. res_high_po is modelled with its coefficient (about +5e-4 per K) and moves little. Where res_xhigh_po is used for area (dividers, where only the ratio matters and the coefficient cancels, and the bias branch of the amplifiers, where the current needs no accuracy), our own runs apply the card's coefficient by lengthening the resistor, and a test deck compares ngspice with the card and lists the gap.

The current is linear in V_in and set by a resistor. With V_in a fixed fraction of VDD (as in the bridge) and the swing a fixed fraction of VDD, f = I / (2 N eta C Vsw) does not depend on VDD to first order, which helps the pair's supply rejection. The tuning gain is negative (higher V_in, lower f). The control input sinks the converter's current (1.10 uA at tt, 0.5 V, with the sizes of alsize size), which the ideal sources of the benches and the resistive DAC and bridge of the next release can supply, and the loading is equal on both VCOs. A divider that sets a control input must be stiff against that current.

Each VCO has one divider string, a res_xhigh_po string of ten equal segments in the replica-bias cell with taps at 0.8 VDD (vref, for both converters) and 0.7 VDD (the replica target), and one bias branch, a res_xhigh_po into an NMOS diode (vbias), which sets the tails and current sources of all three amplifiers and the fixed sinks of the converters. A resistor-fed branch has no zero-current state, so the amplifiers are biased from the moment VDD rises. This is the start-up path of the converters, whose loop starts from any state because X starts at V_in, below k VDD. The replica's preset sinks follow the converters' tail lines, so the replica starts once they do. Start-up within 2 us at ss, -40 C, 0.9 V is the binding case.

### Replica bias

A half-cell replica carries the same tail current as one delay cell. The amplifier compares the replica's low level with the divider tap at (1 - s) VDD, s = 0.3, and drives vbp. With the diode a small part of the load, vbp alone sets the load, and in the plan's study it must come down to 31 mV (vbp load 1/1) to 73 mV (2/1) at sf_cold and 0.9 V. The amplifier's NMOS common-source output stage and the preset must reach that low, and the choice of the vbp load follows from what they reach.

The diode and the vbp device of the load are sized apart, each at the condition that binds it:

- The diode is the widest on the width grid, at the L that the spec gives it (4 um), whose current at the switched end, with VSG equal to the target swing, is at most 5% of the tail current at the hot condition (fs, 1.1 V, 85 C). There abs(Vtp) is lowest and the diode conducts most.
- The vbp device (L = 1 um, two fingers) is the narrowest whose needed vbp at the cold conditions (ss and sf, 0.9 V, -40 C, with the lowest control input) stays a margin that the spec states above the floor that the preset can reach. A narrower device gives more stage gain and needs a lower vbp, so the rule takes the most gain that the preset and the amplifier's output stage can still serve.

These replace the rules of the first cell, whose 2/1 diode kept its own swing 10% above the target at fs, 85 C and whose 4/1 vbp device kept its VSG a fixed 45 mV below the preset diode's when cold.

vbp is preset at power-up to an open-loop estimate and the loop trims it. The preset diode is a diode-connected copy of one finger of the vbp device, and two fixed sinks on vbn_int and vbn_prop, each with the geometry of a tail half, draw the tail current out of vbp. With the amplifier's output stage off, the diode carries all of it and vbp sits at its floor. At a low vbp the sinks leave saturation and draw less than the tail current, which raises the floor, and the load rule takes the floor with that loss. The loop can only raise vbp above the floor, so the margin between the floor and the needed vbp must outlast mismatch between the preset diode and the vbp device and between the sinks and the tails. The preset must also sit where the ring still oscillates, so that the ring starts while the loop settles, and the loop's offset must stay within the ring's error band (section Load sizing across the PMOS threshold spread). The review of the bias blocks found that a ring at the floor does not oscillate (Design review, row D2). With the weak-diode cell the floor lies 49 to 50 mV below the loop's vbp at sf_cold and 56 to 58 mV at ss_cold (make bias-dc of 2026-12-21), and the floor's own standard deviation under mismatch is up to 13.1 mV (Replica bias, section Results).

The amplifier's output stage sources part of the sinks' current back into vbp and so trims it, over the wide range from the cold corners to the hot ones, where abs(Vtp) is lowest and vbp lies highest. The plan first preset the diode at 1.15 times the tail current with no trim below it, which at the hot corners would leave nothing for the loop to act on. Because vbp is a diode node, it cannot rail, and the amplifier only has to move its output stage's current, not slew a large node from a rail.

The replica stage's gain from vbp to its low level spreads widely between the corners. With the first cell it spread about 45x, from about 35 at ss_cold_high and 31 at ss_cold to 0.7 at fs_hot (Design review, row C4). The replica half-cell carries no load capacitor. It only has to match the cell's DC levels, and a capacitor would put its node pole below 1 MHz at ss_cold. The loop is compensated at the corner of highest loop gain and checked at all eight corners with the real vbp load of all four cells, opened both at the amplifier's input and at the common-source stage, through which every loop of the cell passes (phase margin 45 degrees or more at both). With the weak-diode cell make loop of 2026-12-21 gives 50.4 degrees or more at the common-source stage (ss_cold_high) and 73.9 degrees or more at the amplifier's input.

### Output buffer

The ring's outputs sit near VDD with about 0.12 V of single-ended swing at the cold corners, where a PMOS diode in series with an NMOS pair has no room. The buffer's NMOS pair is therefore folded, as the amplifiers' first stage is: two PMOS sources of 1.25 tail currents each feed the pair's drains, and an NMOS mirror takes what the pair leaves, so its output b moves with the difference of the pair's currents and has no dead zone. b falls only to the pair's common source, so a weak NMOS against a PMOS source of one tail half restores it to the rails, and one inverter drives the output. The first buffer switched two sources onto an integrating node through PMOS switches driven from the comparator's drains, which at sf, -40 C, 0.9 V conduct only weakly (a gate drive of about 0.64 V against abs(Vtp) of 0.72 V), and its output stuck at a rail under mismatch while the ring ran (Output buffer, section Earlier buffers). The duty cycle is not balanced yet: the restorer falls faster than it rises, which puts the duty 2 to 5 points above 50% (freq bench, signoff sim of 2026-12-21, schematic).

## Operating point and budgets

Starting values, which alsize size refines:

| quantity | value | reason |
|---|---|---|
| f0 at V_int = V_prop = 0.5 V, tt, 1.0 V, 27 C | near 8 MHz | the geometric centre of 4 to 16 MHz, while the tail current is finally set from the pair of corners ff_hot_low and ss_cold_high, which span nearly the whole window |
| swing | 0.3 VDD | below the diode swing at fs, 85 C, 1.1 V |
| tail current per cell | 1.2997 uA at tt (alsize size of 2026-12-21, build/predictions.tcl) | I = 2 N f eta C Vsw with eta fitted at ff_hot_low and ss_cold_high and 13.7 fF of wiring in C, so that f0 at those corners lies centred in 4.4 to 14.4 MHz (section Sizing) |
| load capacitance | an NMOS capacitor of about 12 um2 on each output | sets C near 100 fF with little change over bias and corner, where the gate and junction capacitances of the signal devices alone give about a third of that |
| converter reference k | 0.8 | the NMOS amplifier's tail keeps about 0.17 V at fs, -40 C, 0.9 V |

Every current set through the converter grows with VDD at a fixed 0.5 V input ((0.88 - 0.5) / (0.8 - 0.5) = 1.27 at 1.1 V) and with the low resistor corner (about 1/0.85). With res_xhigh_po and its real coefficient that reaches 1.70x of tt at ff, 85 C, 1.1 V, so the budget is set at tt and scaled by 1.7 whatever resistor is chosen:

| branch | tt (uA) | ff, 85 C, 1.1 V (uA) |
|---|---|---|
| 4 delay cells | 5.6 | 9.5 |
| replica half-cell | 1.4 | 2.4 |
| two control converters with their copies | 4.2 | 7.1 |
| amplifiers (two stages each, with their reference legs), fixed sinks, preset, divider and bias branch | 6 | 10 |
| buffer | 4 | 6 |
| total | 21.2 | 35 |

make bias-dc of 2026-12-21 measures one VCO without its buffer at 15.76 uA at tt and 23.73 uA at ff_hot, against 17.2 and 29 uA above. With its buffer one VCO draws 11.37 to 27.45 uA (ff_hot) on the pair's schematic in the first whole signoff run of the weak-diode cell, and 12.07 to 29.01 uA with the folded buffer (freq bench, signoff sim of 2026-12-21).

Area: 0.02 mm2 for the pair. Each VCO block with its guard ring gets about 85 um by 85 um, which leaves about 5,500 um2 for the middle column (converter resistors, one divider string per VCO, both replica biases). Matching sets the floor on device area. alsize size estimates the area from its sizes before any layout, and the offsets of the amplifiers from the kit's mismatch coefficients. With the amplifiers as built, the folded stage's PMOS sources dominate each offset (19.5 mV one sigma in the converter, 14.9 mV in the replica bias), delta has a standard deviation of 57.4 mV against the 9.6 mV that 90% of samples at 36 dB need, and the matched pairs of the six amplifiers would need 4078 um2 instead of 115 um2 (build/predictions.tcl of the committed spec). That does not fit the middle column, so the amplifiers need a topology with less offset per area before psr_mc can pass.

Run time: CI must finish within 60 minutes on a machine of 2 cores. Loading the combined models takes about 9 s for each ngspice process, and a netlist the size of the pair simulates at about 3.4 s per microsecond on one thread. The sign-off runs 8 corners of freq, tune and supply, 20 Monte Carlo samples of supply at tt and 20 of start at ss_cold, plus DRC, LVS, extraction and the faults, which adds up to about 65 CPU minutes before resistance extraction. The benches therefore start from the DC solution where start-up is not the figure, measure over fixed counts of periods, take phase noise from the phase spectrum of a noisy run, and together stay within 35 minutes on 2 cores. With the freq, tune and start benches on the pair's schematic a whole CI run took 1778 s on 2 cores, of which signoff's spec check took 1312 s and its faults 274 s, and with the weak-diode cell, its band runs and the osc bench 2448 s, of which the spec check took 1890 s (Design review, section Run time). The tune bench takes about 4 minutes of one core a corner and the supply deck about 2 minutes a run, so the supply rows did not fit. Each bench's cost a run is therefore to be measured and cut (fewer periods once the window has settled, one process for all points of a corner, a time step that the resolution test allows), and the table of those costs will stand in the review's run-time row (Design review, row R10). The costs of the ring bench's band runs and of the osc bench are given with those benches (section Benches and figures), and the other benches' costs have not been measured yet. Phase noise is the exception to the short runs. Cycle jitter over 200 periods would read the loop-filtered converter noise and flicker noise up to 9 dB low, so the pnoise bench takes its figure from the phase spectrum, which needs a long record and runs at the three corners of its stretch row only.

## Benches and figures

Benches are plain ngspice decks in benches/, with a title line, one .control block, figures printed as `name = value`. The same decks serve signoff (which supplies models, corner, seed and cells) and alsize sim (which supplies them itself for the full grid).

| bench | what it runs | figures |
|---|---|---|
| freq | both VCOs at V_int = V_prop = 0.5 V, after settling | f0_a_mhz, f0_b_mhz, idd_a_ua, idd_b_ua, and duty_a_pct, duty_b_pct with no row |
| tune | V_int at 0.45, 0.475, 0.5, 0.525, 0.55 V with V_prop = 0.5 V, then V_prop stepped | nonlin_a_pct, nonlin_b_pct, kratio_a, kratio_b |
| supply | controls from VDD/2 dividers, VDD at 0.9 and at 1.1 V, Kvco from two V_int points | psr_db, psr_pass |
| start | VDD ramp to 0.9 V, controls from dividers | t_start_a_us, t_start_b_us, duty_a_pct, duty_b_pct |
| pnoise | trnoise sources sized from .noise on a static case, with flicker, on the ring's nodes and on the converter's resistor, pass and copy devices, the tails and the amplifiers, whose current noise the plan's own estimate finds dominant. The phase is taken from the crossing times with the mean removed per segment (no linear fit), over 40 us Hann segments with 50% overlap and a record of at least 120 us after settling, and 100 kHz is read from bin 4 | l100k_dbc, with its expected scatter (about 3 dB) |
| step | a 50 mV step of the control input of one converter, at tt and ss_cold | t_settle_ns (the time for vbn to settle within 1% of its change; reported, not bounded) |
| amp | replica-bias amplifier open loop, .ac | gain_db (for the proof, not a row) |

Definitions that verification needs:

- The tuning gain is negative, so every figure uses magnitudes. Nonlinearity is the largest distance of f(V_int) from the straight line through its end points, in percent of abs(f(0.55) - f(0.45)).
- Kvco is the V_int gain of the same VCO at the same corner, from 0.45 and 0.55 V, and psr uses abs(Kvco).
- psr_db = 20 log10(0.2 V / (abs(delta(f_a - f_b)) / abs(Kvco))). Identical VCOs give a delta of zero, so abs(delta) is floored at the bench's frequency resolution (found by repeating the run at half the time step) and the figure is printed as resolution-limited. psr_pass is 1 when psr_db meets the psr row of the locked limits, which the bench reads from that file.
- Frequencies are taken with reltol 1e-4 and a time step of at most T/150, over at least 16 periods, in a window that opens once two successive 8-period frequencies agree within 0.02%. Two identical VCOs started apart must read at least 60 dB.
- Start-up time runs from VDD reaching 90% to the first edge of the buffered output after which every period is within 5% of the settled period. Duty cycle is taken at VDD/2 over 8 settled periods.
- A noiseless simulation measures how long numerical noise takes to seed the ring, not how long the circuit takes. In the plan's study, with ideal bias and no perturbation, 10 to 18 of 20 mismatch samples of the three studied cells started by 2 us, and with a 0.3 mV impulse (near kT/C on 66 fF) all 120 started within 0.9 us. The start bench therefore carries the circuit's own noise, as trnoise current sources on the ring's output nodes sized from .noise at the DC operating point of that sample and corner (the same sources serve the phase-noise bench), and a test holds the injected level against kT/C. Nothing else kicks the ring (no .ic on its nodes). The benches whose figure is not the start (freq, tune, supply) keep their fixed imbalance, so that their run time never waits on numerical noise.
- Each VCO has its own supply pin (vdd_a, vdd_b) so that its current is measured on its own.

The freq and tune decks share two control-language files, which ngspice and signoff both read in with .include. benches/pair_estimate.ctl runs 1.5 us with a coarse step and counts the buffered edges of each VCO, which sets the time step (1/150 of the shortest estimated period less 3%, with the tune deck's estimate taken at V_int = 0.45 V, where f is highest) and a stop time of 38 periods. A VCO with fewer than four edges in it has stopped, and freq then prints a frequency of 0 and the current of the estimate run's last 0.5 us, so that a ring that does not run fails its rows with a figure. benches/pair_point.ctl runs one operating point from the DC solution, with each ring held apart by .ic. Each VCO's window opens at the first rising edge of its buffered output where the two 8-period frequencies before it agree within 0.02%, and the frequency, supply current and duty cycle come from the next 16 periods (the duty cycle from the first 8 of them). A point whose window does not open is run once more at twice the stop time, and one that still fails stops the deck with an error. The tune deck runs its seven points in one ngspice process with alter and prints the frequency of each VCO at each point. benches/tune_post.tcl, which signoff runs after the deck, computes the nonlinearity, the end-point gains and kratio from those lines (lib/alsize/figures.tcl, tests/figures.test) and fails on a missing, repeated or garbled value.

The supply deck sets both controls of each VCO from 1 kohm over 1 kohm dividers on its own supply. It takes Kvco from two short runs with V_int at 0.45 and 0.55 V at the corner's own supply (8 periods from the fourth rising edge, because Kvco only scales psr), then runs VDD at 0.9 and 1.1 V with pair_point.ctl's full window, and repeats the 1.1 V point at half the time step. The larger change of either VCO's frequency between the two steps is the resolution at which abs(delta) is floored. benches/supply_post.tcl computes psr_db, psr_limited and psr_pass, with the psr row's minimum read from the locked limits file (tests/supply_start.test). The deck takes about 2 minutes of one core, so its 8 corners and the 20 samples of psr_mc would take CI past the hour on 2 cores next to the tune bench. It is therefore not yet in signoff's configuration, and alsize sim runs it over the grid.

The start deck ramps both supplies from 0 V to the corner's VDD in 1 us with the same dividers and runs to 5 us with a 1 ns step, from the DC solution at 0 V, so nothing but the circuit and numerical noise starts the rings. It prints every rising and falling edge of both outputs at VDD/2, and benches/start_post.tcl finds the start time from VDD at 90% and the duty cycle over the last 8 periods. A VCO that never starts reads 4.1 us and a duty cycle of 0 or 100%, the rail its output rests at. The deck does not carry the noise sources of the definitions above yet, so its start times so far include the time that numerical noise takes. They come with step 5 of the order of work, in the issue on supply rejection and start-up.

The ring deck (benches/ring.spice) runs four delay cells with one crossed connection at the sized tail current, with vbp from an ideal replica loop, for the own rows delay_cell_ring, delay_cell_gain and delay_cell_band. For the error band the ring cells take vbp through a series source, which the deck steps to -d and then to +d after the run at the replica's vbp. Each offset runs 3 us from the same start, and the swing over the last 1 us, over the swing at the replica's vbp, is the ratio at that end. The band ratio is the lesser of the two, and a ratio below 0.01 is marked as stopped. d is 36 mV, four times the largest standard deviation of vbp in the vbp_error study (signoff sim of signoff/bias_study.toml with benches/vbp_error.spice, 20 samples at tt and at sf_cold, both controls at 0.45 and at 0.5 V), which is 8.91 mV at tt and 0.5 V. The band runs add about 6 to 7 s of one core a corner (runs of 2026-12-21).

The osc deck runs one vco_core with its own replica bias and converters, both control inputs on one ideal source, at V_int = V_prop = 0.45 and 0.55 V, each at VDD = 0.9 and 1.1 V, in one ngspice process with alterparam and reset (which keep a sample's mismatch). Each point starts from the DC solution with p1 and n1 held 0.2 VDD apart by .ic and runs 1.2 us with a step of at most 4 ns. benches/osc_post.tcl counts a point as running when, over the late window from 0.8 to 1.2 us, the swing of p1 - n1 is at least 0.1 VDD (running rings swing 0.21 to 0.25 VDD at tt and the cold corners) and at least 1/1.2 of its swing from 0.4 to 0.8 us, and the buffered output rises and falls in the late window and rises twice from 0.4 us on. It prints each point's frequency and swing, points_running, rings_swinging (the points whose ring meets both swing conditions, whether or not the output toggles) and a line for each point that stops (lib/alsize/figures.tcl, tests/osc.test). The row vco_running asks for all four points in each of 20 samples at sf_cold, where the loads have the least gate drive. It is held on vco_core's schematic, a [[cell]] without a layout taken from build/vco_pair.spice, and it is a stretch row for now because the locked pending list has no key under which its open items could stand. A sample takes about 12 to 14 s of one core (runs of 2026-12-21).

## Corners and Monte Carlo

The lock names 8 corners: tt at 1.0 V and 27 C, and seven extremes and crossings (ss and sf and fs cold at 0.9 V, ff and fs hot at 1.1 V, ff hot at 0.9 V with high passives, ss cold at 1.1 V with low passives). alsize sim covers the whole grid of 5 process corners by -40, 27 and 85 C by 0.9, 1.0 and 1.1 V outside CI. It runs the decks that signoff runs, with their post scripts, on the pair's schematic with nominal passives, one ngspice process with one thread per point and bench in its own folder, and writes the worst value of every figure that a row binds, where it occurs and the row's limit to reports/sim.md. Its aggregation (lib/alsize/aggregate.tcl) takes the value with the least margin to the row's limits, and tests/aggregate.test holds it, with the planted fault corner_minmax_swap. Rows with samples are judged there on the nominal run at every point, and rows that signoff judges at named corners over the whole grid.

Mismatch uses the kit's mc_mm_switch. The models are loaded from libs.tech/combined/sky130.lib.spice once per corner, and every Monte Carlo sample is a new ngspice process, so the models are parsed again and the sample's seed is set before parsing. Seeds are fixed: sample n of a run with seed S uses S + n. alsize mc -runs 40 -seed 11 is the default, make mc-long runs 400.

## Sizing

alsize char runs ngspice DC sweeps of both devices at one corner, supply and temperature, for L of 0.35, 0.5, 1, 2, 3, 4, 5, 6, 8, 10 and 12 um, and writes gm/ID, ID/W at VDD/2 and at 0.2 VDD, VDSAT, Cgg/W, the overlap capacitance, gds/ID and the triode resistance to build/char/. alsize fit, at the same condition, runs the fit ring and takes eta = td I / (C Vsw) with C from the tables, so that eta carries whatever the table model of C leaves out (drain junctions, the Miller part). The fit ring is the weak-diode cell with sizes from before alsize size (4.5/1 input pair, 0.42/4 diode, 2/1 vbp device, 3.5/2 tail halves, 4/3 capacitor, 1.19 uA tails), because a 2/1 diode carries most of the current at the hot corners and would set a different eta there. The fits of 2026-12-21 give eta of 0.590 at tt, 0.612 at ss_cold, 0.585 at sf_cold, 0.624 at fs_hot, 0.690 at ff_hot_low and 0.503 at ss_cold_high. alsize fit also measures both poly resistors per um. alsize size reads spec/pair.tcl, the designer's targets, with the tables and fits of the conditions it names (tt, 1.0 V, 27 C for sizing and the proof, ff_hot_low and ss_cold_high for the tail current, ss and sf at 0.9 V, -40 C for the vbp device and the output floors, fs at 1.1 V, 85 C for the diode), and:

1. sets the tail current so that f0 at ff_hot_low and at ss_cold_high both keep 10% to the 4 to 16 MHz window, from f = 1 / (2 N td), td = eta C Vsw / I, with eta fitted at those two corners and the extracted wiring of one output node added to C, iterating because the widths, and with them C, follow the current,
2. sizes the input pair and the tail halves from gm/ID at half the tail current, and the diode and the vbp device by the load rules of section Replica bias. The vbp device's rule takes the preset's floor with the sinks out of saturation at low vbp, and the amplifier's output stage must reach the same low vbp (review R2). It checks from the VDSAT table that the vbp device stays saturated at the low level. The load capacitor is the designer's,
3. sizes the converter: the resistor for (k VDD - 0.5 V) / I with the copy's and the tail half's drain voltages taken from the tables' two saturated points, the pass device from gm/ID, its copy at half and its gate diode at an eighth, and the NMOS diode at the tail half's geometry. It checks that the pass gate's need lies above its floor at both cold conditions,
4. copies the delay cell's devices into the replica half-cell and the preset, and takes the amplifiers, their bias and the compensation from the spec, where the loop bench holds them,
5. predicts the replica amplifier's gain from gm/ID and gds/ID at the operating point that the bias branch sets, each input-referred offset from the kit's mismatch coefficients, the share of typical samples that meet the psr row, and each cell's area from its device footprints,
6. writes the netlists (the templates of cells/ with the sizes filled in), build/sizes.tcl for the layout scripts and build/predictions.tcl.

The psr row depends on the amplifiers' offsets and not, to first order, on the mirrors. With both controls at VDD/2 the tail current is proportional to (0.3 VDD + the converters' offsets) and the swing to (0.3 VDD - the replica's offset), so psr = 20 log10(VDD / abs(delta)), where delta is the difference between the VCOs of the sum of both converters' offsets and twice the replica's. A ratio error of a mirror scales f and Kvco alike and cancels.

The sizes of the committed spec (alsize size of 2026-12-21, build/sizes.tcl) and the sizer's figures for the delay cell are in Delay cell, sections Devices and Operating point. Without the wiring the sizer predicts 5.377 MHz at ff_hot_low and 15.250 MHz at ss_cold_high, and the pair's schematic in the first whole signoff run of the weak-diode cell lies 9.5% above the first and 10.5% below the second (section Risks). At the cold conditions with V_int at 0.45 V the vbp device keeps 0.147 V (ss) and 0.155 V (sf) above its VDSAT, and the pass gate needs 0.162 and 0.112 V against floors of 0.102 and 0.041 V.

The proof (alsize verify) holds the predictions against ngspice at tt: f0 of the schematic ring at the sized tail current within 25%, and the amplifier's gain within 3 dB. Misses are printed as a list. Its run of 2026-12-21 gives 9.193 MHz against 9.266 MHz predicted (-0.8%) and 32.90 dB against 34.17 dB (reports/proof.md).

## Layout

Magic Tcl, run as magic -dnull -noconsole with the kit's magicrc, one script per cell, reading the sizes file. Floorplan of the pair, from left to right: VCO A, the middle column (replica bias and converters of A, then of B), VCO B mirrored. Each ring row has dummy devices at both ends. Each VCO has a closed p+ substrate guard ring tied to vss, and supply straps are symmetric about the centre line. All ports are labelled on metal in the top cell. Sub-cell names never begin with vco_pair.

| port | direction | meaning |
|---|---|---|
| vdd_a, vdd_b | supply | supply of VCO A and of VCO B |
| vss | ground | the one ground, which taps the substrate |
| vint_a, vprop_a, vint_b, vprop_b | input | control voltages |
| out_a, out_b | output | buffered CMOS outputs |

Devices come from the kit's generators, which run under -dnull (for example `magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xn1 w 2 l 0.5 nf 2 guard 1` drew a DRC-clean device here, and `extract all` with `ext2spice lvs` gave its netlist).

A Tcl check (alsize verify) loads the layout in Magic and proves that a closed ring of substrate contact surrounds each VCO and connects to vss. Extraction cannot see a missing ring, so only this check does.

## Verification

signoff/vco_pair.toml includes the locked signoff/vco_pair.limits.toml and names the cells, benches, faults and views. CI builds every netlist and layout from source and runs `signoff run signoff/vco_pair.toml` whole. The project writes no check that signoff makes.

Own checks, each with short tests: the guard-ring check, the corner aggregation of alsize sim, the proof, the figures the benches compute (nonlinearity, psr, duty, start time, each compared once with a hand calculation), and the Verilog-A model against the transistor netlist at one point.

Planted faults, each a patch that a test applies to a copy and whose first lines say it is a deliberate test bug:

| fault | what it changes | caught by |
|---|---|---|
| tail_width_x4 | the sizing code multiplies the tail W by four | spec f0 rows: the replica keeps the sized tails, so the rings stop |
| corner_minmax_swap | min and max swapped in the corner aggregation | own test of alsize sim |
| control_output_short | metal from a control input to an output | lvs |
| cut_spacing | two contact cuts too close | drc |
| guard_ring_removed | one VCO's ring deleted | guard-ring check |
| load_width_past_tolerance | the diode load xd1 asked 1.5% wider in the layout (2.03 um for 2 um; 0.43 um for 0.42 um, as the kit's grid draws it) | lvs |
| ports_swapped | vbp and vbn_int of the delay cell swapped | lvs |

Both LVS faults avoid a symmetry. Swapping vbn_int with vbn_prop only renames two identical tail halves, and changing one finger of a multi-finger load is diluted below 1% once parallel devices are merged, so neither would be caught.

## Views

LEF from Magic, a Verilog-A model with f0 and Kvco per corner compiled by OpenVAF, and a Markdown datasheet whose figures name the run that made them. The paper's 31.24 uW per VCO and about 8 MHz are printed beside ours as context.

## Order of work

1. Skeleton, alsize char, the delay cell through layout and signoff in CI.
2. Replica bias and control converter, with start-up, through layout and signoff, the amplifier bench and the step bench.
3. alsize size with the proof, and the tail_width_x4 fault once the current row can be judged.
4. Buffer, one VCO and the pair schematic, benches freq, tune, supply and start, alsize sim with the aggregation fault.
5. The weak-diode cell with its replica bias, the rings' error band against the bias offsets, the start bench's noise sources, and the supply rows by design (each VCO's own supply sensitivity and the offsets that turn into a difference), through layout and signoff, with benches cheap enough for the supply rows in CI.
6. Pair layout with rings, dummies and straps, the guard-ring check and the layout faults that need the pair (the delay cell's layout faults come with the delay cell).
7. Post-layout sign-off of every row, alsize mc and make mc-long.
8. Views and datasheet.
9. Stretch rows and the crossing study.
10. Next release: phase detector, counter with PWM, R-2R DAC, bridge, closed-loop co-simulation.

## Risks

- The converter and replica amplifiers at 0.9 V, sf and fs at -40 C, where outputs and inputs have the least room. With the weak-diode cell vbp comes down to 0.107 V at sf_cold, 49 mV above its floor, and the least drain room of an input pair is 0.131 V in the converter and 0.160 V in the replica (make bias-dc of 2026-12-21).
- Rings that stop under mismatch. With its real bias the first cell's rings stopped at ss_cold (the project's start bench) and at tt and ss_cold (the runs of the load change's review). The weak-diode cell misses both rows of the error band's rule, although with its real bias and the folded buffer only one sample of 20 stops at sf_cold, ss_cold and tt, where its ring decays (section Load sizing across the PMOS threshold spread).
- The output buffer at the cold corners. The first buffer's output stuck at a rail under mismatch while the ring ran, because its PMOS switches saw a gate drive of about 0.64 V against abs(Vtp) of 0.72 V at sf, -40 C. With the folded comparator that replaced it (section Output buffer above), the osc bench stops only sample 15 at sf_cold, ss_cold and tt, and that sample's ring itself decays, against 8, 3 and 1 stopped samples with the first buffer (signoff sim of 2026-12-21, schematic, 20 samples). The new buffer's duty cycle sits 2 to 5 points above 50% in the freq bench at every corner.
- Pair supply rejection. With the first cell, 1 of the 13 typical samples that gave a figure reached 36 dB (13.2 to 48.6 dB) in the runs of the load change's review, because the amplifiers' offsets against VDD-ratioed targets turn into a supply sensitivity of each VCO. The offsets are sized against the psr budget, and each VCO's own sensitivity with the controls at VDD/2 is measured and kept small so that a mismatch of it matters less.
- Pair rejection depends on matching, so device area competes with the 0.02 mm2 limit.
- Start-up of three self-biased loops at ss, -40 C, 0.9 V within 2 us. With the folded output buffer the start bench (signoff sim of 2026-12-21, schematic, 20 samples at ss_cold, without noise sources) starts every sample of VCO A, 4 of them after 2 us (2.089 to 2.516 us), and every sample of VCO B except sample 8. One sample of each VCO has a duty cycle outside 40 to 60% (68.8% in sample 15 of A, 0% in sample 8 of B). With the first buffer 1 sample of A and 3 of B never started, 4 of A and 2 of B started late, and 4 of each lay outside the duty range (first whole signoff run of the weak-diode cell). With the first cell 12 of 20 of each VCO never started.
- Phase noise. Frequency follows the control current, and the weak-inversion mirrors that headroom forces give about -86 dBc/Hz at 100 kHz at tt in the first noise budget (Design review of the VCO pair plan, section R8), so the stretch row of -90 is likely out of reach within 40 uA unless the mirrors can be degenerated.
- Temperature behaviour of res_xhigh_po, which ngspice does not model.
- Speed of V_prop. The reference of the next release's bang-bang loop is VCO A at 8 MHz, so the reference period is 125 ns, and the proportional path flips V_prop once a period. The converter follows only as fast as its amplifier loop, a few hundred kHz at these currents. The step bench (make step) finds that vbn_prop settles to 1% of a 50 mV step of V_prop in 538 ns at tt and 1160 ns at ss_cold (run of 2026-12-21), 4 and 9 reference periods, with the sized cells and their nested compensation. It is therefore too slow for a proportional path that flips every period, and the proportional path of the next release must switch vbn_prop directly between two levels made by static converter copies, and the V_prop converter serves this release's analog V_prop input (the tune bench and the gain-ratio rows) alone. The delay cell serves both schemes unchanged, because vbn_prop is only a gate line: driven through 20 kohm, the tail half of a cell follows a step of vbn_prop to within 1% in 18.3 ns at tt with five cells on the line (make tail-step).
- The frequency window and the tuning line at the hot corners. With the first cell the ring did not reach the replica's swing at most corners, so its frequency per unit of current followed the swing it did reach. On the pair's schematic f0 spanned 3.86 MHz at ff_hot_low to 14.07 MHz at ss_cold_high, 3.65 times against the window's 4, and the tuning line bent at the hot corners (14.0% of span at fs_hot, 1.40% at ff_hot_low) while the converter's current stayed linear within 0.3% (reports/pair_schematic.md, reports/bias_dc.md). Over the grid of alsize sim the bend appeared at every fs and ff point at 85 C, and at sf, 0.9 V, 85 C the rings stopped at V_int = 0.55 V, so the bend is the ring nearing the current below which it does not oscillate (reports/sim.md). With the weak-diode cell the pair's schematic spans 5.889 MHz (ff_hot_low) to 13.65 MHz (ss_cold_high) and bends at most 0.356% (sf_cold), and both f0 and the nonlinearity are met at all 8 corners (first whole signoff run of the weak-diode cell, 2026-12-21). With the folded buffer the span is 5.889 to 13.694 MHz and the bend at most 0.527% (sf_cold, CI run of 28f517a). alsize sim has not run with it yet (reports/sim.md is the first cell's), and the pair's layout is not drawn.
- CI run time on a 2-core machine, against the accuracy the supply bench needs.

A change to this architecture gets the same review by one fresh reviewer, recorded in the project's Design review.
