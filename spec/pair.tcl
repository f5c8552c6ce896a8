# Targets of the VCO pair that alsize size reads (doc/architecture.md, section
# Sizing). Each value is a designer's choice; alsize size checks each one
# against its bound and stops on a value past it.

# KIT AND TABLES
# Each condition is process, VDD (V) and temperature (C); alsize char and
# alsize fit must have run at each of them.
set kit sky130A
set condition {tt 1.0 27}           ;# sizing, f0 and the proof
set cold {{ss 0.9 -40} {sf 0.9 -40}} ;# the amplifiers' output floors (review R2)
set hot {fs 1.1 85}                 ;# the diode load's share of the tail, where abs(Vtp) is lowest
set lengths {0.35 0.5 1 2 3 4 5 6 8 10 12}
set width_grid 0.5                  ;# um, sized widths are whole multiples of it

# RING
# f0 at V_int = V_prop = 0.5 V, after extraction, must keep window_margin to
# the f0 row's limits at each window corner (process, VDD, temperature and
# passives); the tail current is centred between them.
set window {{ff 0.9 85 high} {ss 1.1 -40 low}}
set window_margin 0.1
set stages 4
set swing 0.3                       ;# of VDD, set by the replica bias
set wire_ff 13.7                    ;# the extracted wiring on one output node, in the model's terms
set controls {0.45 0.5 0.55}        ;# V, lowest, middle and highest control input

# CURRENT BUDGET OF ONE VCO AT THE SIZING CONDITION (uA)
# Every branch set through the converter grows to hot_scale times its value at
# ff, 85 C, 1.1 V; the total there must stay within the current row's limit.
set budget {ring 5.6 replica 1.4 converters 4.2 amplifiers 6 buffer 4}
set hot_scale 1.7

# DELAY CELL
set pair {l 1 nf 2 gm_id 23}        ;# input pair, gm/ID at the balanced point
set tail {l 2 nf 2 gm_id 21}        ;# each tail half at half the tail current
set diode {l 4 nf 1 share 0.05}     ;# widest that carries at most share of the tail at the switched end when hot
set load {l 1 nf 2 margin 0.03}     ;# narrowest whose vbp stays margin V above the preset's floor when cold
set cap {w 4 l 3 nf 1}              ;# NMOS load capacitor, about 12 um2

# CONTROL CONVERTER
set reference 0.8                   ;# vref over VDD
set pass {l 2 nf 2 gm_id 12}        ;# pass device at the converter's current, moderate inversion
set copy 0.5                        ;# copy over pass, so the copy carries one tail half
set pass_diode 0.125                ;# pass-gate diode over pass device
set pass_margin 0.03                ;# V, the pass gate's floor below the gate voltage needed when cold
set converter_resistor {device res_high_po_0p35 segments 7}

# FIXED DEVICES
# The amplifiers, their bias and the compensation are held by the loop bench
# (make loop); their sizes are the designer's.
set fixed(vco_control) {
    xms {w 1 l 4 nf 1}  xmr {w 1 l 2 nf 1}
    xfs {w 6 l 4 nf 1}
    xm1 {w 0.42 l 10 nf 1}  xm2 {w 0.42 l 10 nf 1}  xm5 {w 1 l 4 nf 1}
    xm3 {w 1 l 2 nf 1}  xm4 {w 1 l 2 nf 1}
    xm9 {w 0.42 l 8 nf 1}  xm10 {w 0.42 l 8 nf 1}
    xm6 {w 2 l 8 nf 1}  xm8 {w 2 l 1 nf 1}  xm7 {w 2 l 1 nf 1}
    xc {w 8 l 8 nf 1}  xcn {w 6 l 6 nf 1}
}
set fixed(vco_replica_bias) {
    xmb {w 4 l 4 nf 1}  xms {w 1 l 4 nf 1}  xmr {w 1 l 2 nf 1}
    xm1 {w 0.84 l 5 nf 1}  xm2 {w 0.84 l 5 nf 1}  xm5 {w 1 l 4 nf 1}
    xm3 {w 1 l 2 nf 1}  xm4 {w 1 l 2 nf 1}
    xm9 {w 0.42 l 8 nf 1}  xm10 {w 0.42 l 8 nf 1}
    xm6 {w 3 l 8 nf 1}  xm8 {w 2 l 1 nf 1}  xm7 {w 2 l 1 nf 1}
    xc {w 8 l 12 nf 1}  xcn {w 6 l 6 nf 1}
}
set divider {device res_xhigh_po_0p35 l 50 count 10} ;# vref after 2, the replica's low level after 3
set bias_resistor {device res_xhigh_po_0p35 l 200 segments 4}

# MATCHING
# The psr row is read from the locked limits. Its Monte Carlo row asks that
# yield of the typical samples meet it.
set psr_yield 0.9

# AREA (um2)
# The plan gives each VCO block about 85 by 85 um and the middle column the rest
# of the pair's area row. packing is drawn area over the sum of device
# footprints, from the delay cell as drawn before sizing (220.85 um2, signoff
# run of 2026-12-20).
set area {block 7225 middle 5500 packing 1.91}
