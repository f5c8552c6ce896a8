# Constant-current thresholds

We take the threshold of nfet_01v8_lvt and pfet_01v8_lvt as the gate-source voltage at which the drain current reaches 0.1 uA times W/L, with W = 2 um, L = 0.5 um, abs(VDS) = 50 mV and the body tied to the source. `alsize char` sweeps VGS from 0 to VDD in 1 mV steps on that device, reads the model's drain current (the `id` operating-point value, as a magnitude) and interpolates linearly between the two points that bound 0.4 uA. The models are the kit's combined library at each process section, and VDD is 1.0 V.

All figures below come from one run, made from the repository root (68 s wall time, at most two ngspice processes at a time):

```
for c in tt ss ff sf fs; do for t in -40 85; do
    bin/alsize char -corner $c -vdd 1.0 -temp $t -jobs 2
done; done
```

The plan's figures are those of the table in VCO pair architecture, section "Why the rings are current controlled". The difference is ours minus the plan's.

## NMOS

| corner | ours at -40 C (V) | plan at -40 C (V) | difference (mV) | ours at 85 C (V) | plan at 85 C (V) | difference (mV) |
|---|---|---|---|---|---|---|
| tt | 0.5369 | 0.537 | -0.1 | 0.4507 | 0.451 | -0.3 |
| ss | 0.5641 | 0.565 | -0.9 | 0.4782 | 0.479 | -0.8 |
| ff | 0.5098 | 0.509 | +0.8 | 0.4234 | 0.423 | +0.4 |
| sf | 0.4991 | 0.499 | +0.1 | 0.4130 | 0.413 | 0.0 |
| fs | 0.5747 | 0.575 | -0.3 | 0.4884 | 0.488 | +0.4 |

## PMOS

| corner | ours at -40 C (V) | plan at -40 C (V) | difference (mV) | ours at 85 C (V) | plan at 85 C (V) | difference (mV) |
|---|---|---|---|---|---|---|
| tt | 0.5677 | 0.568 | -0.3 | 0.3455 | 0.346 | -0.5 |
| ss | 0.6636 | 0.664 | -0.4 | 0.4410 | 0.441 | 0.0 |
| ff | 0.4724 | 0.472 | +0.4 | 0.2503 | 0.250 | +0.3 |
| sf | 0.7190 | 0.719 | 0.0 | 0.4937 | 0.494 | -0.3 |
| fs | 0.4134 | 0.413 | +0.4 | 0.1939 | 0.194 | -0.1 |

PMOS figures are abs(Vtp).

## Agreement

No difference exceeds 5 mV. The largest is 0.9 mV (NMOS at ss and -40 C). The plan gives three decimals, so up to 0.5 mV of each difference is its rounding. The plan does not state its sweep step or which current it read, so we do not assign the remainder to either.

Note that the kit's sf section lowers Vtn and raises abs(Vtp) of these two devices (its sw_vth0 shifts are -0.027 V for the NMOS and -0.149 V for the PMOS, and fs has +0.027 V and +0.155 V). That is fast NMOS with slow PMOS, the opposite of the library's header comment for sf. Our figures and the plan's agree on it, so the corner names in the plan's argument mean the kit's sections as they are.
