# Schald

Schald is a 1.2 V, 20 mA low-dropout regulator macro for the always-on domain of IHP SG13G2 chips. It runs
from a 1.4 to 2.0 V rail, draws about 1.4 uA with no load and drives an off-chip 1 uF capacitor of 10 to
100 mOhm ESR. A folded-cascode OTA with two outputs drives a PMOS pass array of 8 mm. At light load the
OTA's second output holds the pass gate directly. Above a few microamperes a PMOS source follower, biased
from a 1/2000 copy of the load current, takes the gate from the OTA's main output. Every device is sg13_hv,
and the whole regulator is simulated on transistors with the kit's models.

## 1. Block diagram

The regulator is built from four leaf cells and the top cell `schald`.

```
 VIN ─────┬──────────────┬────────────────────────────┬─────────────┐
     ┌────┴────┐   ┌─────┴───────────────────────┐  ┌─┴───────────┐ │
 EN ─┤ bias    ├───┤ core                        │  │ pass        │ │
     │ beta    │IBP│  OTA: PMOS pair, folded     │VG│  MP 8 mm    ├─┴─ VOUT ─┬─ 1 uF
     │ mult.   │IBN│  cascode, adaptive tail     ├─►│  sense 1/2000│         │  off-chip
     │ rhigh   │RDY│  drive: second output,      │◄─┤  ISNS, IBC  │          │
     │ start-up├───┤  follower M8, limit, release│  └─────────────┘          │
     └─────────┘   │  Cc 60 pF cap_cmim   ◄──────┼──────────── VOUT ─────────┤
 VREF ─────────────┤  INP            INN ◄───────┼── FB ──┐                  │
                   └─────────────────────────────┘   ┌────┴────┐             │
                                                     │ divider ├─────────────┘
                                                     │ rhigh   │
                                                     └─────────┘
```

The cells are listed in the table below.

| Cell | File | Contents |
|---|---|---|
| schald_bias | spice/schald_bias.sp | Beta multiplier on rhigh (K = 4, 750 kOhm), start-up, EN, RDY, 50 nA outputs IBP and IBN |
| schald_core | spice/schald_core.sp | schald_ota, schald_buffer and Cc |
| schald_ota | spice/schald_ota.sp | PMOS pair, folded cascode, tail of 100 nA plus 1.4 times the sensed current up to 1.4 uA, N2 clamp |
| schald_buffer | spice/schald_buffer.sp | Second output with RO2 of 4.3 MOhm to VIN, follower M8 with its drain limit, start-up hold, current limit, release sink |
| schald_pass | spice/schald_pass.sp | One 8 mm instance, two 1/2000 sense copies and the common-gate stage |
| schald_divider | spice/schald_divider.sp | 3 MOhm rhigh, 2 um wide, 20 equal units |

## 2. Results

Every figure below comes from the schematic (transistors with estimated wire loads, no layout), from
`signoff sim` runs of the benches in benches/ on the circuit of commit ec90a0b (later commits change only
comments and the iq bench, whose figure is from commit de83237). A figure in bold misses its limit.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| No-load ground current (iq) | at most 2.5 uA | 1.42 uA | not a row | not a row |
| Phase margin, 10 uA to 20 mA, worst (loop) | at least 40 deg | 44.9 deg at 10 uA, region B | **not measured**: VOUT out of the 1% band above 2.4 mA | **not measured**: no operating point at 10 uA |
| Undershoot, 1 to 20 mA (step) | at most 80 mV | 35.4 mV | **485 mV** | 44.5 mV |
| Overshoot, 20 to 1 mA (step) | at most 80 mV | 22.1 mV | 6.7 mV | 26.3 mV |
| Settling after the rise (step) | at most 30 us | 7.7 us | **100 us** | 8.6 us |
| Settling after the fall (step) | at most 30 us | **36.9 us** | **72.4 us** | **41.7 us** |
| PSRR at 1 kHz, 10 mA, 1.6 and 2.0 V (psrr) | at least 50 dB | 66.7 dB | **25.0 dB** at 1.6 V | 69.9 dB |
| Start-up settling (startup) | at most 300 us | **432 us** | 110 us | 31.8 us |
| Start-up peak (startup) | at most 1.26 V | 1.207 V | 1.186 V | 1.234 V |
| Bias current after a 1 ms ramp (bias) | at least 10 nA | 50.1 nA | 33.9 nA | 85.5 nA |
| Output error at 0, 1 and 20 mA (function) | at most 12 mV at tt, 36 mV | 5.8 mV | **1632 mV** (VOUT collapses at 20 mA) | **68.9 mV** (1.269 V at no load) |
| Stretch: undershoot, 10 uA to 20 mA (step) | at most 150 mV | 62.8 mV | not run | not run |
| Stretch: PSRR at 1 MHz, 10 mA (psrr) | at least 35 dB | 48.6 dB | **30.6 dB** | 36.0 dB |

The whole sign-off run of commit fd1a3f9 (`signoff run` inside `.ci/run` on a clean clone, 73 minutes, SIGNOFF
OPEN) gave the same figures, except function at tt, 7.7 mV. In that run the accuracy rows (30 mismatch
samples at each corner) are not measured, because some samples found no operating point, and the stretch
rows are not measured at slow_cold. Its table is left in build/signoff/schald/spec/table.md. Every row that is not
met stands in signoff/pending with its best figure.

### 2.1 Hand-off

The hand-off sweep (`make handoff`, an operating point at each load, schematic) gives the device that holds
the pass gate. Region A is the second output alone with M8 off, region B is the follower M8, and region C is
the follower at its floor (N1 below 0.15 V), where the second output's sink must hold the gate.

The sweep at tt and 1.8 V is given in the following table. M8 is off at no load and holds the gate from
10 uA up, its current rising from 37 nA to 3.2 uA.

| Load | VG | N1 | I(M8) | Region |
|---|---|---|---|---|
| 0 | 1.513 V | 1.738 V | 0 | A |
| 10 uA | 1.388 V | 1.042 V | 37 nA | B |
| 100 uA | 1.299 V | 0.876 V | 276 nA | B |
| 1 mA | 1.197 V | 0.707 V | 1.49 uA | B |
| 20 mA | 0.938 V | 0.415 V | 3.20 uA | B |

The sweep at slow_cold and 1.4 V is given in the following table. ngspice found no operating point at no
load, and above 3 mA VOUT is out of regulation, so region C does not yet hold the gate.

| Load | VG | N1 | I(M8) | Region |
|---|---|---|---|---|
| 0 | no operating point | | | |
| 10 uA | 0.876 V | 0.392 V | 64 nA | B |
| 300 uA | 0.753 V | 0.188 V | 624 nA | B |
| 1 mA | 0.699 V | 0.109 V | 1.25 uA | C |
| 3 mA | 0.637 V | 0.043 V | 1.38 uA | C, VOUT 1.166 V |
| 10 mA | | | | VOUT 1.074 V |
| 20 mA | | | | VOUT 0.976 V |

## 3. Use

The project needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, and
`signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off;
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make sim       # every regulator bench at tt, figures printed (CORNER=slow_cold for another corner)
    make test      # pytest, then signoff run on every configuration in signoff/, then signoff/pending

Other targets: `make tables` remakes the gm/ID tables in tables/, `make pass` remakes the pass array
netlist, and `make handoff` prints the hand-off sweep.

## 4. Verification

The benches are plain ngspice decks in benches/ that share board.inc (the 1 uF capacitor with ESR and 1 nH,
the 0.1 Ohm and 1 nH supply feed, and the 10 kOhm sources of VREF and EN). Loads are current sources with
1 us edges in the transient benches and resistors in the DC and AC benches. The loop bench injects by
Tian's method at FB, at 28 loads from 10 uA to 20 mA, and schald/loopgain.py turns its output into the
phase margin. Every DC and AC bench prints its operating point's VOUT and bias current and withholds its
figures when VOUT is more than 1% off or the bias is below 10 nA.

The DC and AC benches tie RDY to VIN. With the start-up hold in place, ngspice's operating point did not
converge at any corner, so the tie is a simulator aid in those benches only. The transient benches (step,
startup, function) run RDY as built.

A planted fault, tests/faults/bias_kick_on_pgate.patch, wires the bias cell's start-up kick to the wrong
gate line, and the bias bench must fail with it.
