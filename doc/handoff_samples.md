# Schald hand-off on mismatch samples

## 1. Landed circuit

`make handoff-samples` runs benches/handoff.sp at no load and at 1 mA on the 30 fixed-seed mismatch samples
of the accuracy rows, at tt and slow_cold. On the landed circuit (the schematic of commit 604d72a, run with
the benches of commit 92c12eb, 120 runs, all through) the follower holds the gate at no load in every sample, as
it does without mismatch. The ranges over the 30 samples are listed in the following table.

| Corner | Load | VOUT | M8 | MG | gm8 / g2 | Holder's gm / g2 |
|---|---|---|---|---|---|---|
| tt | 0 | 1.1895 to 1.2137 V | 11.4 to 89.9 nA | 2.3 to 3.5 pA | 1.39 to 11.1 | 1.39 to 11.1 |
| tt | 1 mA | 1.1926 to 1.2097 V | 1.22 to 1.83 uA | 55 to 94 pA | 142 to 207 | 142 to 207 |
| slow_cold | 0 | 1.1890 to 1.2140 V | 10.3 to 72.5 nA | 1.6 to 2.7 pA | 1.85 to 13.1 | 1.85 to 13.1 |
| slow_cold | 1 mA | 1.1902 to 1.2067 V | 321 to 556 nA | 368 to 634 nA | 55 to 93 | 60 to 93 |

No sample meets the 0.2 that the row handoff_off asks of gm8 / g2 at no load. At 1 mA every sample holds the
gate with at least 55 times the second output's conductance, through M8 at tt and through MG or M8 at
slow_cold, where 1 mA lies in region C.

## 2. Candidate of the failure notes

The same target on the hand-off candidate of doc/failures.md, entry 61 (the schematic of commit 795e38a, RO2
returned to a replica of the gate at 8 uA, 120 runs, all through) gave the ranges below. In 24 of the 30 samples at each corner gm8 / g2 stays
at or below 0.2 at no load. In the other 6 the second output's copy errors leave it nothing to push, N1
comes down and M8 holds the gate.

| Corner | Load | VOUT | M8 | MG | gm8 / g2 | Holder's gm / g2 |
|---|---|---|---|---|---|---|
| tt | 0 | 1.1929 to 1.2313 V | 0.2 pA to 41.8 nA | 2.4 to 3.6 pA | 4.0e-5 to 10.2 | 6.3e-4 to 10.2 |
| tt | 1 mA | 1.1933 to 1.2080 V | 1.15 to 1.61 uA | 62 to 115 pA | 266 to 357 | 266 to 357 |
| slow_cold | 0 | 1.1929 to 1.2314 V | 2 fA to 34.2 nA | 1.7 to 2.8 pA | 7.6e-7 to 12.3 | 6.3e-4 to 12.3 |
| slow_cold | 1 mA | 1.1909 to 1.2061 V | 308 to 442 nA | 350 to 527 nA | 101 to 142 | 115 to 143 |

The no-load output spreads over 38 mV there, against 24 mV on the landed circuit, because below the hand-off
the output error is the second output's, whose copies of the folding sink and the replica diode are small
(doc/design_review.rst, section 12, R31).
