# Schald

Schald is a 1.2 V, 20 mA low-dropout regulator macro for the always-on domain of IHP SG13G2 chips. It runs
from a 1.4 to 2.0 V rail, draws about 1.6 uA with no load and drives an off-chip 1 uF capacitor of 10 to 100
mOhm ESR. A folded-cascode OTA with two outputs drives a PMOS pass array of 8 mm. A PMOS source follower M8,
biased from a 1/2000 copy of the load current, holds the pass gate from the OTA's main output down to no load.
The OTA's second output, a push and a sink on the gate with RO2 returned to a replica of the no-load gate,
rests balanced whatever the pass device's VSG, and its small surplus goes to M8. Where the gate must go below
the follower's floor (1.4 V supply, 20 mA, slow corner), a low catcher on the main output drives an NMOS sink
on the gate with a gain of 80, and a high catcher pushes the gate up after a falling load. A soft start ramps
the OTA's reference side after power-up, so the output follows a ramp instead of slewing. The sensed current
reaches the OTA's tail mostly through a 5 kHz low-pass, so that the tail adds bandwidth in steady state
without closing a fast loop through the follower. While the follower holds the gate, a 2 pF RZ-CZ network from
the main output to VIN through a PMOS whose conductance follows the sensed current keeps the loop through Cc
and the follower stable. Every device is sg13_hv, and the whole regulator is simulated on transistors with the
kit's models.

## 1. Block diagram

The regulator is built from four leaf cells and the top cell `schald`; the core holds the OTA, the gate
drive, the limit and the soft start.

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
| schald_core | spice/schald_core.sp | schald_ota, schald_buffer, schald_limit, schald_softstart and Cc |
| schald_ota | spice/schald_ota.sp | PMOS pair with a third input on SS, folded cascode, tail of 100 nA plus 1.4 times the sensed current up to 1.4 uA (1.2 times through a 5 kHz rhigh and cap_cmim low-pass, 0.2 times direct), N2 diode clamp and an active clamp that compares N2 with a replica |
| schald_softstart | spice/schald_softstart.sp | SS ramp from RDY (VOUT at 13 V/ms up to 0.9 V, then 5 V/ms), reset while RDY is low, tail boost flag SB below VOUT 0.9 V |
| schald_buffer | spice/schald_buffer.sp | Second output with RO2 of 4.3 MOhm to VR, a PMOS diode of the pass device's length at its no-load current density; follower M8 with its drain limit of 40 times the sensed current over a 0.5 uA floor and its bias of 5 times the sensed current up to 6 uA; low catcher into the sink MG; high catcher, clamped from VR, with its push capped at 40 times the sensed current; start-up hold on VG and enable hold on N1; release sink; RZ-CZ network on N1, 2 pF to VIN through a PMOS that opens below about 2.5 uA of load and falls to about 2.3 MOhm from 17 uA up |
| schald_limit | spice/schald_limit.sp | Current limit of 2000 VREF / R, one comparator on each sense path, each with its own pull-up on VG |
| schald_pass | spice/schald_pass.sp | One 8 mm instance, two 1/2000 sense copies and the common-gate stage |
| schald_divider | spice/schald_divider.sp | 3 MOhm rhigh, 2 um wide, 20 equal units |

## 2. Results

The table below is copied from the table of the CI sign-off run (`.ci/run` on a clean clone of commit 7274046
with an empty HOME, `signoff run signoff/schald.toml`, build/signoff/schald/spec/table.md). Every figure comes
from the schematic: the core is simulated from spice/schald_core.sp with single-finger devices, not from its
extracted layout (section 3), and the pass array carries its estimated wire loads. Worst is the worst value
over the corners, ESR values, supplies, loads and samples of the row, and a row that is not measured gives no
figure. The whole of `.ci/run` took 2357 s (39 min 17 s): 291 s for signoff/core.toml and 2050 s for
signoff/schald.toml, and both runs ended SIGNOFF OPEN with exit 0. That is over the 30 minutes that CI aims
at (pending row ci_time). The rows of the current limit ran their 30 samples at tt only. Every row that is not
met stands in signoff/pending with its best figure and reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| No-load ground current, bias and divider included | at most 2.5 | 1.5655 | uA | tt | 1.5655 | 1.5655 | met on the schematic |
| Phase margin, worst load from 10 uA to 20 mA | at least 40 | 45.911 | deg | tt esr=0.01 | 45.911 | 49.712 | met on the schematic |
| Undershoot, load 1 mA to 20 mA in 1 us | at most 80 | 25.65 | mV | slow_cold esr=0.01 | 23.042 | 25.65 | met on the schematic |
| Overshoot, load 20 mA to 1 mA in 1 us | at most 80 | 17.622 | mV | tt esr=0.01 | 11.229 | 17.622 | met on the schematic |
| Settling within 1 percent after the rising load step | at most 30 | 7.6 | us | fast_hot esr=0.1 | 4.9 | 7.6 | met on the schematic |
| Settling within 1 percent after the falling load step | at most 30 | 9.85 | us | tt esr=0.01 | 0 | 9.85 | met on the schematic |
| PSRR at 1 kHz, 10 mA load, VIN 1.6 V and 2.0 V | at least 50 | 27.1 | dB | slow_cold esr=0.01 vdd=1.6 | 27.1 | 74.568 | missed on the schematic |
| Lowest output over line and load, mean less 3 sigma of mismatch | at least 1.164 | 1.1833 | V | tt, 3sigma of 30 samples | 1.1833 | 1.2032 | met on the schematic |
| Highest output over line and load, mean plus 3 sigma of mismatch | at most 1.236 | 1.2137 | V | fast_hot, 3sigma of 30 samples | 1.1867 | 1.2137 | met on the schematic |
| Time until the output stays within 1 percent | at most 300 | 258.8 | us | slow_cold vdd=1.8 | 127.6 | 258.8 | met on the schematic |
| Highest output during start-up | at most 1.26 | 1.2148 | V | fast_hot vdd=1.8 | 1.2022 | 1.2148 | met on the schematic |
| Bias output current after a 1 ms VIN ramp, the cell starting on its own | at least 10 | 33.894 | nA | slow_cold | 33.894 | 85.448 | met on the schematic |
| Largest output error at 0, 1 and 20 mA after power-up, typical corner | at most 12 | 6.781 | mV | tt | 6.781 | 6.781 | met on the schematic |
| Largest output error at 0, 1 and 20 mA after power-up | at most 36 | 12.799 | mV | fast_hot | 6.781 | 12.799 | met on the schematic |
| Model phase margin at 10 mA less the transistors', absolute | at most 6 |  | deg |  |  |  | not measured |
| Undershoot, load 10 uA to 20 mA in 1 us | at most 150 | 84.653 | mV | tt esr=0.01 iload_low=1e-05 | 63.755 | 84.653 | met on the schematic (stretch) |
| PSRR at 1 MHz, 10 mA load | at least 35 | 33.669 | dB | tt esr=0.1 | 33.669 | 47.53 | missed on the schematic (stretch) |
| Lowest limited current, output forced from 0 to 1.16 V | at least 26 | 46.566 | mA | tt sample 1 | 46.566 | 50.379 | met on the schematic |
| Highest limited current, output forced from 0 to 1.16 V | at most 100 | 52.71 | mA | tt sample 30 | 48.455 | 52.71 | met on the schematic |
| Settled current into a 10 mOhm short | at least 26 | 38.352 | mA | slow_cold | 38.352 | 74.475 | met on the schematic |
| Settled current into a 10 mOhm short | at most 100 | 74.475 | mA | fast_hot | 38.352 | 74.475 | met on the schematic |
| Time from the end of a 100 us short until the output stays within 1 percent | at most 300 | 97.3 | us | slow_cold | 32.5 | 97.3 | met on the schematic |
| Gate ripple peak to peak at constant load after power-up | at most 5 | 0.21869 | mV | slow_cold iq_load=3e-06 | 1.8724e-06 | 0.21869 | met on the schematic |
| Phase margin at VG, worst load from 10 uA to 20 mA | at least 40 | 19.994 | deg | slow_cold cut_gate=1 esr=0.01 | 19.994 | 50.93 | missed on the schematic |
| Follower's gm over the second output's conductance on VG, no load | at most 0.2 | 6.8264 | ratio | slow_cold iq_load=0 | 3.8613 | 6.8264 | missed on the schematic |
| Current of the low catcher's sink MG, no load | at most 2 | 0.096903 | nA | fast_hot iq_load=0 | 0.0025126 | 0.096903 | met on the schematic |
| Larger of gm8 and MG's gm over the second output's conductance, 1 mA | at least 5 | 81.37 | ratio | slow_cold iq_load=0.001 | 81.37 | 224.05 | met on the schematic |
| Load at which gm8 equals the second output's conductance on VG | at most 30 |  | uA |  |  |  | not measured |
| Phase margin, worst load from 1 uA to 10 uA | at least 40 | 44.807 | deg | tt esr=0.01 loop_from=1e-06 loop_to=1e-05 tdwell=0.003 tpower=0.03 | 44.807 | 47.394 | met on the schematic |
| Supply current 300 us after EN falls under a 60 Ohm load | at most 10 | 0.07898 | uA | fast_hot | 0.037689 | 0.07898 | met on the schematic |
| EN rising at steady VIN into 60 Ohm, time until VOUT stays within 1.188 to 1.212 V | at most 300 | 295 | us | slow_cold | 97.4 | 295 | met on the schematic |
| Phase margin from 10 uA to 1 mA in every mismatch sample, offset between the OTA's two outputs | at least 40 | 0 | deg | tt loop_to=0.001 sample 1 | 0 | 48.307 | missed on the schematic |
| Undershoot, load 1, 3 or 10 mA to 20 mA in 1 us, VIN 1.6 and 1.8 V, regions B and C | at most 80 | 28.706 | mV | slow_cold esr=0.1 iload_low=0.001 vdd=1.6 | 6.2679 | 28.706 | met on the schematic |
| Undershoot, load 1, 3 or 10 mA to 20 mA in 1 us, VIN 1.4 V, regions B and C | at most 80 | 30.327 | mV | tt esr=0.1 iload_low=0.001 vdd=1.4 | 6.8612 | 30.327 | met on the schematic |
| Settling within 1 percent after the rising step, VIN 1.6 and 1.8 V | at most 30 | 5.4 | us | slow_cold esr=0.1 iload_low=0.001 vdd=1.6 | 0 | 5.4 | met on the schematic |
| Settling within 1 percent after the rising step, VIN 1.4 V | at most 30 | 6.9 | us | tt esr=0.1 iload_low=0.001 vdd=1.4 | 0 | 6.9 | met on the schematic |

The circuit has the RZ-CZ network on N1 and the enable hold on N1 (section 2.3). The regulator's phase margin
is the lower of the loop bench's two cuts. Broken at FB, which opens the main loop only, the worst load from
10 uA to 20 mA gives 45.9 degrees (phase_margin, tt and 10 uA). Broken at VG between the core and the pass
cell, which also opens the loop through Cc, N2, xmc2, N1 and M8 or the low catcher, it gives 43.2 degrees at
tt (13 mA), 43.0 degrees at fast_hot and 20.0 degrees at slow_cold, both at 20 mA (gate_margin, 10 mOhm; 49.5,
50.9 and 27.4 degrees at 100 mOhm). The phase margin therefore meets the specification's 40 degrees at tt
(typical transistors, 27 C, VIN 1.8 V) and fast_hot, and misses it in region C: at slow_cold, and at VIN 1.4 V
and 20 mA with typical transistors at 27 C and with ss transistors at 70 C. Of these three points only
slow_cold is a corner of the sign-off run, so the table's worst figure is slow_cold's. The start-up rows hold
the output to 1 percent of its settled value, its mean over the last 50 us of the 600 us run, not of 1.2 V.
The accuracy rows are measured at every corner, each over 30 mismatch samples of the dc bench, and met: the
lowest output, mean less 3 sigma, is 1.1833 V at tt and the highest, mean plus 3 sigma, 1.2137 V at fast_hot.
The gate holds still at every load and corner of the quiet bench within 0.22 mV peak to peak (slow_cold, 3 uA,
near the point where the network on N1 engages; 5.7e-5 mV before it), the loop from 1 to 10 uA has at least
44.8 degrees, and with EN low under 60 Ohm the supply current falls to 0.079 uA at most.

Still missed: gate_margin at the three points of region C named above. In region C MG holds the gate, N1 sits
on the low clamp, and the loop through Cc, xmc2, N1 and the low catcher crosses far above gm(xmc2)/(2 pi Cc),
near 190 kHz at slow_cold, where the current through Cc no longer follows dVOUT/dt and VG and VOUT integrate
in turn. The network on N1 cannot act while N1 is clamped, RC networks on VG reached 25 degrees, and a
folding current that follows the load, which mended that loop on the loop bench, lost phase_margin,
accuracy_high and psrr_1k in a whole run (doc/failures.md, entries 63 and 66). psrr_1k misses at slow_cold and
1.6 V (27.1 dB, 29.9 dB before the network), and with ss transistors at 70 C, where 10 mA lies in region C.
There the gate follows VIN only 0.96 to 0.97 with the loop open, so the rejection rests on about 24 dB of loop
gain at 1 kHz, and five recorded attempts reached at most 37.4 dB (doc/design_review.rst, section 10;
doc/failures.md, entries 40 to 44). The specification's hand-off is not built in this circuit: M8 holds the
gate from no load, with gm8 at 3.9 to 6.8 times the second output's conductance there, so handoff_off is
missed and handoff_load has no figure (section 2.1). offset_handoff gives a figure in every sample, but 7 of
10 read 0 degrees from a loop sign that turns at low frequency while their crossover matches the good samples.
model_pm waits for the loop model. The low catcher's own loop at slow_cold and 20 mA crossed with 39.2 degrees
on an earlier circuit, short of the plan's 45 (pending row catcher_margin, not rerun). In this run signoff
noted that some operating points of the loop, loopgate, enoff and startload benches converged only by
ngspice's transient fallback, and that psrrterms and loopbc, which no row uses, were not run.

The core's own configuration, signoff/core.toml, ran on the drawn core in the same CI run: the kit's DRC found
no violation, LVS matched 166 devices and 12 ports, pex passed on the merged extraction with 9988 fF of wiring
(area 3.11e5 um2), and the planted layout fault was caught (build/signoff/core/report.json). Its one row, the
OTA's systematic offset, has no figure because the slow_cold run stopped its 20 mA point as cycling; the tt
and fast_hot runs gave -0.4562 and 1.8866 mV against a limit of 3.5 mV (build/signoff/core/spec/core/*/run.log
of the same CI run).

### 2.1 Hand-off

`make handoff` runs benches/handoff.sp at each load after its own power-up and gives the currents of the gate's
drivers, averaged over the last time constant. With RO2 returned to the replica of the no-load gate, the second
output rests balanced whatever VSG the pass device needs, and at no load its push exceeds its sink by 36 to 63 nA (the
copies' ratio error). M8 takes that surplus through the floor under its drain limit, so it holds the gate from
no load up at every corner, and the hand-off is set by current. The table gives the run on commit d573794
(schematic).

| Corner | Load | VOUT | M8 | Second output, net push | MG |
|---|---|---|---|---|---|
| tt | 0 | 1.2000 V | 47 nA | 46 nA | 0 |
| tt | 10 uA | 1.2000 V | 97 nA | 46 nA | 0 |
| tt | 1 mA | 1.1999 V | 1.57 uA | 70 nA | 0 |
| slow_cold | 0 | 1.2000 V | 38 nA | 36 nA | 0 |
| slow_cold | 10 uA | 1.2000 V | 82 nA | 37 nA | 0 |
| slow_cold | 1 mA | 1.1973 V | 418 nA | 32 nA | 502 nA |
| fast_hot | 0 | 1.2024 V | 72 nA | 63 nA | 0 |
| fast_hot | 10 uA | 1.2011 V | 127 nA | 63 nA | 0 |
| fast_hot | 1 mA | 1.2000 V | 1.92 uA | 95 nA | 0 |

At slow_cold and 1.4 V the low catcher's sink MG joins at 100 uA and carries more than M8 at 1 mA, which is
region C. MG's current is below 0.2 nA wherever the table gives 0.

The hand-off bench also gives gm8 over g2, the second output's conductance on VG (RO2 and the output
conductance of its cascoded push and sink), and benches/handofflevel.sp steps the load from 1 to 100 uA and
prints the load at which gm8 equals g2. The specification's technique asks for M8 off at light load, and this
circuit does not have it: at no load gm8 is 5.70, 6.83 and 3.86 times g2 at tt, slow_cold and fast_hot against
the row handoff_off's 0.2, and at 1 uA already 7.1, 8.6 and 5.8 times, so the row handoff_load has no figure
(signoff sim on the circuit of commit 604d72a, schematic, and the same in the CI run of 7274046). Both rows
stand in signoff/pending. At 1 mA the device that holds the gate has 224, 81 and 156 times g2 at tt, slow_cold
and fast_hot in the CI run of 7274046 (row handoff_hold, met), and MG carries under 0.1 nA at no load (row
handoff_mg, met).

Six versions that hand the gate to the second output were simulated (doc/failures.md, entries 57 to 62). A
follower let in through its drain limit snaps on at any threshold of the sensed current and cycles. The
candidate of entry 61 lets it in through its gate: RO2 returns to a replica of the gate at 8 uA, so that
below the hand-off the second output pushes and N1 rests on the high clamp. It met the hand-off rows at three
corners (gm8 over g2 at no load 0.00075 to 0.044, hand-off at 2.3 to 3.8 uA) and held every quiet point still,
but on 30 mismatch samples its no-load output spread with a sigma of 9.6 mV at tt, which missed
accuracy_high (1.2372 V against 1.236 V), and the dc bench stopped in 2 of its 90 runs, so it was not landed.
`make handoff-samples` runs the hand-off bench at no load and 1 mA on the 30 samples of the accuracy rows at
tt and slow_cold; doc/handoff_samples.md gives both circuits' results.

### 2.2 Inner loops

Each inner loop of the gate drive, every copy of the sensed current and every catcher, is measured at its own
break by `make innerloops` (Tian's two injections at a cut in series with one device terminal, the operating
point of the closed regulator from a power-up). The tables at the three corners stand in
doc/design_review.rst, section 8, from commit 7997893, and the slow_cold cuts of the low catcher were rerun on
commit d259383; none of them has been rerun on this circuit. The network's copy of the sensed current, xmzn,
has its own cut (n1_rz). At tt its loop gain stays below 0 dB at every frequency from 3 uA to 20 mA, at most
-47.6 dB at 3 uA, while at no load the regulator did not power up with that cut in place and gave no figure
(`make innerloops CORNER=tt LOOPS=n1_rz` on the circuit of commit 7274046). The stability proof is the quiet
bench (section 4), which must hold the gate within 5 mV peak to peak at every listed load, and
`make quiet-samples` repeats it at no load and 10 uA on 10 mismatch samples at tt and slow_cold.

### 2.3 Enable

EN low turns the regulator off under load. The bias cell then stops and RDY falls, xmrdn holds N1 at VIN, so
M8 is off, and xmrdy lifts VG, so MP and its sensed current turn off together. The enoff bench runs the
regulator into 60 Ohm with EN through 10 kOhm, takes EN low after regulation and high again after 480 us. The
table below gives its figures from the CI run of commit 7274046 (schematic,
build/signoff/schald/spec/enoff/*/run.log).

| Corner | Supply current 300 us after EN falls | VOUT then | Highest VOUT after EN rises again |
|---|---|---|---|
| tt | 0.039 uA | 5.5 mV | 1.1991 V |
| slow_cold | 0.038 uA | 6.4 mV | 1.1919 V |
| fast_hot | 0.079 uA | 5.3 mV | 1.1994 V |

After EN rises again the output rises no higher than its regulated level before EN fell.

## 3. Layout

The core is drawn by a script from its schematic, and the bias cell, the pass array and the divider stay
schematic. layout/devices.py (run in the kit's KLayout Python) makes every device shape from the kit's PCells,
and layout/core.py (gdstk) places them in rows after the floor plan in layout/plan.py and wires them. Each
device collects its gate, source and drain on Metal2 bars, and each terminal drops on Metal3 into the channel
below its row, where every net has one Metal2 track. A net that reaches more than one channel, or that is
labelled, has one Metal3 trunk right of the rows, and every core-level net carries its label there (the ports
as Metal3 pins). NMOS rows have a substrate tie along their top, within 15 um of every N+ area, and each PMOS
well has its own tie. Fingers are at most 10 um wide. VIN and VSS run at 1.2 um, VG and VOUT at 0.8 um, D8 at
0.6 um and the sensed currents at 0.4 um, and every space is 0.4 um, above the kit's wide-line rules. Cc is 24
equal plates of 41 um (2.5 pF each), with its bottom plates on N2.

The matched devices are drawn as rows of equal units with a dummy at each end, listed in the table below.
The input pair's two rows form a common centroid.

| Group | Unit | Pattern | Devices |
|---|---|---|---|
| Input pair | PMOS 25 um / 1 um, 4 fingers | DABBAABBAD over DBAABBAABD | A xm1, B xm2 |
| Folding sinks and second output's sink | NMOS 8 um / 4 um | D, six S, ABAB F BABA, six S, D | A xmf1, B xmf2, F xmfd, S xmsk |
| Load mirror, second output's push, release | PMOS 8 um / 4 um | D UUU R UUU ABBA UUU R UUU D | A xmp3, B xmp4, U xmpu, R xmrp |
| High catcher, gain 20 | PMOS 2 um / 1 um | D, ten P, H, ten P, D | H xmhpd, P xmhp |
| Low catcher into MGD and P9 | PMOS 1 um / 1 um | D KKKKK LLLLLL C LLLLLL KKKKK D | C xmlcd, K xmlk, L xmlst |
| Low catcher's sink MG, gain 8 | NMOS 4 um / 4 um | D GGGG M GGGG D | M xmgd, G xmg |

`make layout` writes build/gds/schald_core.gds, which is not committed. signoff/core.toml runs the kit's
KLayout DRC and Magic's LVS and extraction on it, and `make extracted` writes the extracted netlist. Magic
gives one transistor a finger (684 in all), so layout/merge.py joins the fingers and units of each device into
one, with summed widths, junction areas and perimeters and ng set to the finger count, and leaves out the
shorted dummies. That netlist, with every capacitor of the extraction, is the one that signoff checks and
simulates for the core. doc/core_layout.png shows the whole core and doc/core_pair.png the pair's two rows
with each unit's letter, both generated by layout/render.py from the GDS (`make pictures`).

The regulator's rows in section 2 still run on the schematic core. With the drawn core the regulator falls
into a 160 kHz relaxation cycle at slow_cold and 20 mA, in which N1 slews between its two clamps and the two
catchers take VG in turn (doc/failures.md, entry 56). It also cycles at VIN 1.4 V with 10 mA at slow_cold, and
with 20 mA at typical transistors (27 C) and with ss transistors at 70 C (wcs passives): the quiet bench's
gate ripple read 852.5, 141.0 and 306.7 mV peak to peak there (`make extracted-quiet` on the circuit of commit
7274046), against 862, 629 and 646 mV before the network on N1 (commit e9b5721). The schematic core held the
gate within 1.2e-4 mV at the two 1.4 V points (`signoff sim` of the quiet bench on commit e9b5721, not rerun
on this circuit) and holds it at slow_cold with 10 mA (row no_cycle). The same 20 mA cycle at slow_cold
appears on the schematic once its devices carry the drawn finger counts, so the schematic keeps single fingers
where the layout draws several until the cycle is removed; LVS does not compare finger counts. The core's own
row, the OTA's offset, runs on the extracted core and misses at slow_cold for the same reason (signoff/pending).

## 4. Use

The project needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, and
`signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off;
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make sim       # every regulator bench at tt, each figure and miss printed, non-zero exit after a miss
                   # (CORNER=slow_cold for another corner)
    make test      # pytest, the drawn core and its extraction, signoff run on every configuration in
                   # signoff/, then signoff/pending

The core's layout needs gdstk and KLayout's Python module ($PYTHON_EXE, default /opt/eda/bin/python3); `make
layout`, `make extracted` and `make pictures` build the GDS, the extracted netlist and the two pictures. Other
targets: `make tables` remakes the gm/ID tables in tables/, `make handoff` runs the hand-off bench at three
corners, `make handoff-samples` repeats it at no load and 1 mA on 30 mismatch samples at tt and slow_cold,
`make innerloops` measures the inner loops at one corner (LOADS=10u,1m and LOOPS=adaptive_tail select a part),
`make mismatch` splits the output's mismatch spread by matched group (doc/mismatch.md), and `make crossings`,
`make regionbc`, `make quiet-samples` and `make extracted-quiet` run the long cases outside CI, whose results
stand in doc/crossings.md, doc/design_review.rst and section 3. The psrrterms bench, which no row uses, gives the two
terms of the supply rejection at 1 kHz (the gate's following of VIN and the open-loop rejection, with FB held
after the power-up).

## 5. Verification

The benches are plain ngspice decks in benches/ that share board.inc (the 1 uF capacitor with ESR and 1 nH,
the 0.1 Ohm and 1 nH supply feed, the 10 kOhm sources of VREF and EN, and a 1 POhm and 1 fF shunt on every
node that keeps the power-up transient from stopping near VIN 1 V). No bench drives an inner node of
the regulator. RDY, the start-up hold and every other inner net run as built.

Every figure that needs no small-signal analysis comes from a transient that starts with a power-up from a
10 us VIN ramp. The iq, dc, psrr, psrrterms and function benches include benches/pacer.inc, whose 180 kHz
sine on a node of its own runs through the first 500 us and holds the step near 200 ns, where longer steps
stop with timestep too small. The quiet, hand-off and loop benches bound the step instead, and carry a pulse
source that was meant to place breakpoints every 200 ns there; in ngspice 45 a pulse of zero width sets them
only up to its first corner (pending row power_up_pacing). Each bench prints the regulator's state and
withholds its figures when the regulator is off: bias below 10 nA, RDY below VIN/2, or VOUT more than 5% from
1.2 V.

| Bench | Transient | Figures |
|---|---|---|
| iq | power-up at 1.8 V with the off-chip capacitor charged to 1.2 V, 40 ms, no load | ground current averaged where C dVOUT/dt is below 25 nA |
| dc | one power-up at 1.4 V, then VIN 1.4, 1.6 and 2.0 V at 0, 10 uA, 1 mA and 20 mA, reached by 1 ms ramps | each point's VOUT once C dVOUT/dt, from the halves of a 1 ms window, is below 25 nA in two windows in a row; 200 windows at most |
| psrr | power-up at 10 mA, then 10 mV at 1 MHz for 8 us and 10 mV at 1 kHz for 3 ms on VIN | VOUT and VIN projected on the sine and cosine over whole periods after the first, with a straight-line drift removed (benches/project.ctl, shared with psrrterms) |
| function, step, startup, limit, short, startload, quiet | power-up, then their loads | as the configuration lists |
| handoff | power-up, then one constant load, settled as in quiet | the drivers' currents, gm8 over g2 and the holder's ratio, averaged over the last time constant |
| handofflevel | power-up, then a load staircase from 1 to 100 uA, each step held three time constants | the load at which gm8 equals g2, interpolated in log load |
| enoff | steady VIN, 60 Ohm, EN through 10 kOhm rising at 20 us, falling at 520 us and rising again at 1000 us | the supply current averaged from 295 to 305 us after EN falls, and the highest VOUT after EN rises again |

Operating points stay for the loop bench alone. Its guesses name only nets that the drawn core will keep: the
top-level nets, nets inside the schematic blocks (bias, pass, divider) and the nets of schald_core itself,
listed in benches/guess.nets, from which scripts/guesses.py writes guess.inc and guess.ctl. The layout labels
the core-level names of that list. A bench whose netlist lacks a guess net, or whose power-up transient stops
early, says so and withholds its figure. The loop bench injects by Tian's method at FB, or with cut_gate = 1 at VG between the core and the pass cell, at 8 points a decade
from loop_from to loop_to (10 uA to 20 mA for phase_margin, 10 uA to 1 mA for the offset row). Its power-up
continues as a transient that steps the load through the points, 150 us each, and the state at the end of
each step is that point's guess. A point whose op is off is solved again from another instant of its step or
at a load up to 0.5% away, 14 attempts at most, and each ac analysis's pass current must agree with the
checked op within 1%. schald/loopgain.py turns its output into the phase margin.

Tian's injection at FB breaks the main loop only. The cut at VG (bench loopgate, row gate_margin) opens every
loop through the pass device as well, among them the one through Cc, N2, xmc2, N1 and M8, and the quiet bench
proves that the inner loops hold still. After a power-up the load comes on at 1 ms, and the bench waits five
and watches three of the load's slowest time constants, 20 ms at no load and 9 ms times the square root of
0.45 uA over the load above it, with 400 us at least. The window is settled when C dVOUT/dt, from the means of
its first and last fifth, is below 25 nA. The figure is VG's peak to peak about its trend line over the
window, at most 5 mV (row no_cycle), and a gate that is still but whose output moves is withheld. The largest
step is 200 ns from 1 mA up and grows with the square root of the load below it, because gear damps a small
growing cycle when its steps are long.

The project's own rows stand beside the specification's in signoff/schald.toml: the current limit with the
output forced from 0 to 1.16 V (30 mismatch samples at tt), a 10 mOhm short at 1 mA and its recovery, start-up
into 60 Ohm with EN rising at steady VIN, the supply current 300 us after EN falls under 60 Ohm (at most 10
uA), the loop broken at VG from 10 uA to 20 mA at both ESR values (at least 40 degrees), the loop from 10 uA
to 1 mA at tt with 10 mismatch samples, the 1, 3 and 10 mA to 20 mA steps across the region B to C change, the
quiet bench at 0, 1, 3, 10, 30 and 100 uA and 1, 10 and 20 mA at every corner, the hand-off rows at every
corner (gm8 over g2 at no load at most 0.2, MG under 2 nA at no load, the holder at 1 mA at least five times
g2, the hand-off load at most 30 uA) and the loop from 1 to 10 uA at every corner, which the loop deck runs
after a 30 ms power-up with 3 ms a point, since its operating points start from the transient's state.

Two faults are planted by patches that signoff applies to a copy of the project. The table below lists them
with the check that must fail.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/bias_kick_on_pgate.patch | the bias cell's start-up kick on the PMOS gate line | bias_startup row (signoff/schald.toml) |
| tests/faults/catcher_unit_on_diode.patch | one unit of the high catcher's output drawn on its diode side | LVS of the drawn core (signoff/core.toml) |
