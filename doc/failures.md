# Schald design failures

Each entry is a version that was simulated and did not work, with its cause and the fix that followed. Every
figure here comes from the schematic in ngspice: scratch decks or `signoff sim` runs made during design, at
the corner named, on the version the entry describes. Phase margins in entry 1 come from voltage injection
at FB, not from the loop bench.

## 1. Loop phase margin of 24 to 39 degrees below 1 mA (core, first cut)

The first core had Cc = 20 pF. Voltage injection at FB at tt gave 24 degrees at 10 uA rising to 39 degrees at
1 mA, with a second pole near 0.7 kHz at 10 uA that did not move with Cc. A 1 pF capacitor added on N1 lowered
the margin everywhere, and a smaller follower or doubled folding currents changed it by a degree or two.
Cause: the pole splitting that Cc gives is too weak at light load. Fix: Cc raised to 40 pF and then 60 pF,
which gave 38 and 46 degrees at 10 uA.

## 2. Follower gated by a current threshold, N1 resting low

A second core folded the diode side into 0.7 T and the output side into 2 T, fed N1 from a fixed source, and
enabled the follower only above 15 nA of sensed current, so that N1 rested low below the hand-off. At tt the
operating point latched with VOUT at 1.23 V and the release sink drawing 0.4 mA at no load. Cause: with N1 low,
the starved follower is a current sink proportional to the load, which is positive feedback on the gate
(a loop gain near 40 at 30 uA), and the release sink's own current raised the sensed current further. Fix:
the first core was kept, with N1 resting high below the hand-off and the follower's drain limit raised to
40 times the sensed current.

## 3. Limit cycle after a 0 to 1 mA load step

With the follower's drain limit at 10 times the sensed current, a transient at tt oscillated with a period of
about 200 us after the load rose from 0 to 1 mA: the limit alternately engaged and released. Cause: the
second output can push up to 6 T into the gate, more than the follower could sink at 1 mA. Fix: the drain
limit was raised to 40 times the sensed current.

## 4. Operating point not found with the start-up hold

With the full bias cell in place, every DC and AC deck fell back to ngspice's transient operating point,
which is a snapshot 10 us into a power-up and left VOUT near 0 V. Removing the PMOS that holds VG at VIN
until RDY made the operating point converge at once, and a weaker hold (0.5 um by 10 um) converged at tt but
not at slow_cold. Cause: the RDY inverter chain drives the gate of the pass device through the hold, and
Newton's method does not cross that gain. Fix: the hold stays, weak, and the DC and AC benches tie RDY to
VIN; the transient benches run RDY as built.

## 5. Cc's charge flips the input pair at start-up

With Cc at 60 pF, VOUT rose to VIN during start-up at tt. The fast rise of VOUT pumped Cc's charge into N2
until the drain junction of the pair's VREF side forward-biased into the tail, which steered the tail to the
FB side, cut the push of the second output and let the sink pull VG down. Fix: an NMOS diode clamp on N2.
The charge left on N2 below the clamp still takes about 200 us to drain, which is why startup_time is not
met.

## 6. Sense path blind below 0.8 V

During start-up the pass device carried about 60 mA while ISNS stayed near zero, because the common-gate
stage that holds the sense drain at VOUT has no headroom while VOUT is low. Neither the current limit nor
the follower bias saw the inrush. The current limit mirror with a 17.5 um long device also did not track the
sense diode. Fix: the limit now scales the sensed current in two mirrors of equal length; a start-up limit
that works at low VOUT is not built.

## 7. Follower bias trade-off

A follower bias of five times the sensed current braked the pass device at the end of start-up (peak 1.21 V)
but at 1.4 V and 20 mA pushed the gate up with 50 uA against a 6 uA sink, so VOUT fell to 0.65 V, and the
sensed current carried supply ripple to the gate (44.5 dB at 1.6 V, tt). A cap of 1.5 uA fixed both but let
start-up overshoot to 1.34 V, and starved M8 at 20 mA so that a buffer pole near 190 kHz gave -42 degrees
with 0.1 Ohm ESR. Fix: cap at 3 uA, and the part of the second output's sink that sets the light-load offset
made a fixed 125 nA instead of a share of the tail, so M8 keeps 3.2 uA at 20 mA.

## 8. Release sink on at no load

With its threshold at 0.54 of the tail, the release sink drew 1.33 uA at no load and tt, and iq read
2.76 uA. Cause: the diode-side branch rests at about 0.6 of the tail, not 0.5, because of the folding
mirror's error. Fix: threshold at 0.7 of the tail, and iq fell to 1.42 uA.

## 9. Region C at slow_cold

At slow_cold and 1.4 V, VOUT leaves the 1% band above about 2.4 mA, the 1 to 20 mA step undershoots by
485 mV and PSRR at 1.6 V is 25 dB. Cause: below the follower's floor only the second output's sink holds
the gate, and that sink scales with the tail, which is capped at 1.5 uA. Not fixed; the rows are pending.

## 10. Current limit from the beta multiplier

The first limit compared 1/175 of the sensed current with 100 nA from IBN. At slow_cold and 1.4 V the
staircase transient held VOUT at 0.73 V at 20 mA, because the limit sat below 20 mA there. Cause: the beta
multiplier's current spreads 2.5 to 1 over the corners, and the plain sense path reads high at 1.4 V.
Fix: each sensed current runs into its own rhigh resistor and is compared with VREF, so the limit is
2000 VREF / R (45 to 53 mA at tt and 66 to 77 mA at fast_hot over 30 mismatch samples, `signoff sim
limit`).

## 11. Weak limit pull-up, then a limit cycle

Two comparators through a PMOS diode onto a 40 um pull-up gave 70 to 97 mA at fast_hot, with the pull-up
stuck at 0.89 mA against the follower's 40 times the sensed current. A 200 um pull-up driven straight from
the comparator then swung the forced-output transient from 0 to 250 mA with a period near 3.5 us. Cause: the
comparator output and VG are two integrators in one loop. Fix: a 0.6 pF Miller capacitor from VG to each
pull-up gate.

## 12. Forced-output DC sweep and an ideal short switch

A DC sweep of the forced output flipped between 27.9 and 51 mA on alternate points at tt, and found no
operating point at slow_cold. An ideal switch for the short stopped the time step at fast_hot. Fix: the
limit bench powers up and steps the forced output in held steps, and the short is a 10 mOhm conductance
that ramps in over 1 us.

## 13. Class-AB gate drive, first cut

The low catcher (NMOS on N1, gate 0.19 V above a 25 nA reference) fed MG on VG with a gain of 20, and a PMOS
copy of the catcher current at 80 times took over the follower bias diode's current. In a staircase
transient at slow_cold and 1.4 V (scratch deck, current limit removed), VOUT swung between 1.16 and 1.25 V
at 10 and 20 mA and VG between 0.22 and 0.80 V. A gain of 10 or 5 into MG did not change it, while a copy
of 8 times regulated to 20 mA (VOUT 1.191 V) and 16 times gave 1.194 V. At 30 times VOUT fell to 1.178 V at 20 mA. Cause:
the takeover adds its own gain to the catcher path, about 400 at 80 times, so the local loop through Cc and
the catcher was unstable. Fix: 12 times. Without the takeover VOUT fell to 1.177 V at 20 mA, which confirms
that the follower bias must be turned off in region C.

## 14. MG pulling the gate before RDY

With the first cut, a VIN ramp at tt took VOUT to 1.75 V at 37 us. Cause: once the bias ran, N1 sat on the
low clamp and MG sank 30 uA before RDY, which overpowered the weak start-up hold. Fix: an NMOS switch on
RDY in MG's mirror, after which the peak was 1.16 V at tt and 1.27 V at slow_cold and 1.4 V.

## 15. Class-AB first cut misses function_typical

With the catchers, the new current limit and the MG switch, the function deck at tt read 1.2163 V at no load
(16.3 mV) against 1.2067 V (6.7 mV) with the old gate drive, while slow_cold regulated at 20 mA (1.1805 V,
19.5 mV). A no-load transient at tt showed VOUT reaching 1.2165 V by 0.5 ms and falling by 0.3 mV a ms, the
divider's rate, with the release sink off. Cause: the end of start-up overshoots by about 16 mV, and the
release sink needs about 14 mV at FB (28 mV at VOUT) before it conducts (entry 8). Removing MG or the
takeover alone left it at 1.2177 V, removing the high catcher raised it to 1.235 V, and a high catcher push
capped at 100 instead of 40 times the sensed current gave a 41 to 45 mV error at the function deck's loads.
Not fixed. The class-AB gate drive is not in the regulator, because function_typical is met with the old
gate drive and must stay met.

## 16. Draining Cc's charge from N2

A detector at about 0.3 V on N2 switched a sink onto N2 after start-up. VOUT went to 1.8 V at tt. Cause: any
current drawn from N2 flows through the cascode from N1, so it pulls the gate down, which is positive
feedback while VOUT is high. Matched sinks on N2 and F1, so that the pair's output saw common mode only,
gave a 1.45 V overshoot and 1.26 V at 8 ms. Not fixed, and startup_time stays pending.

## 17. Operating points without the RDY tie

With the source on RDY removed, `op` at slow_cold fell to ngspice's transient snapshot with the bias off,
whether the deck gave no guess, guesses on the bias nets and RDY, the node values of a settled power-up
transient for every net, `itl1=500` or a gshunt of 1e-14 to 1e-12. Newton's singular-matrix warnings name
the internal nodes of the RO2 and divider rhigh segments. An `op` after `alter` also restarts from ngspice's
own guess in ngspice 45, so a sweep of loads reuses nothing. Cause: not found. Fix so far: the loop bench
sweeps the load in a DC sweep, where each point starts from the last, and passes that solution to each loop
point as `.nodeset` values through `alterparam` and `reset`; at tt all 28 points converge at once. The
transient benches start from a power-up instead, and the dc bench skips its sweeps once its no-load point
is off. The no-load point at slow_cold is still not found in the dc and loop benches.

## 18. An ac analysis on another operating point

At tt, 1.8 V and ESR 0.1, the psrr deck's ac analysis re-solved its operating point and landed at 36.6 mA of
pass current instead of the checked 10 mA, and the old deck printed 21.9 dB. `.options noopac` is ignored
for a nonlinear circuit. Fix: the psrr and loop benches compare the pass current after each ac with the
checked operating point and withhold the figure beyond 1%.

## 19. Offset between the two outputs, loop sign at 10 mHz

In the offset bench (loop from 10 uA to 1 mA at tt, 10 mismatch samples), 3 samples read 0 degrees because
the reader sees a reversed loop sign at 10 mHz, still about -7700 at -180 degrees down to 10 uHz, and 6
samples lose a load point to a failed operating point. Cause: not found (positive feedback at DC in those
samples, or a pole pair below the sweep; no transient was run). Not fixed.

## 20. Soft start, first cuts

The plan brakes the start-up ramp at FB near VREF and removes the rest with the release sink. With the
class-AB gate drive the ramp braked at 1.08 V at tt, and Cc's charge on N2 held the main path off until
0.25 ms, after which VOUT overshot to 1.2165 V and stayed (entry 15). A third input transistor on the OTA's
reference side, its gate on a ramp SS, makes the loop follow SS instead of slewing. Three cuts failed in
scratch transients at tt and 1.8 V on the schematic (class-AB drive, no load):

- SS from 25 nA into 5 pF alone: VOUT jumped to 0.33 V when RDY released the gate, then stalled at 0.36 V
  while SS rose, and stalled again at 1.13 V. Cause: below VOUT 0.8 V the common-gate sense has no
  headroom, so the adaptive tail sat at 0.1 uA and the pair could not carry Cc's current for the ramp.
- a start-up tail boost switched off by an inverter on SS near VIN / 2: VOUT ended at 1.2247 V. Cause: the
  boost fell within about 2 us, the folding sinks followed later than the pair, and N1 and VG dropped.
- the boost fading through a PMOS on SS: VOUT ended at 1.2156 V, the pass still carrying about 100 uA
  for 150 us after the ramp, because the fading tail weakened the second output while the follower, which
  only sinks, could not hold VG up.

Fix (spice/schald_softstart.sp): the boost flag trips as SS passes one NMOS threshold (VOUT about 0.9 V),
where the sensed charging current already holds the tail at its cap, and SS rises at 75 nA / 12 pF below
that and at 25 nA / 12 pF above it. The reference-side transistor is twice xm1, so at equal gates the pass
stays off when the ramp starts. The CI sign-off run of commit 2952928 (schematic) then gave 196.2 us at tt,
251.2 us at slow_cold and 140 us at fast_hot, with peaks of at most 1.217 V.

## 21. Class-AB gate drive with the soft start

With the soft start, the class-AB first cut (the circuit of commit 5bbf500, branch classab-softstart)
met function at every corner in `signoff sim` runs on the schematic (tt 9.66 mV,
slow_cold 22.1 mV, fast_hot 23.4 mV), startup_time at every corner, and undershoot at slow_cold (55.4 mV
against 184 mV). It missed short_recovery at slow_cold, 357.3 us against 280.8 us with the old gate drive and
a limit of 300 us: after the short, VOUT rose at the limit to 1.126 V, Cc's charge took N2 to 0.58 V, and
the main path stayed off for about 200 us while the 0.1 uA tail drained it. Attempts:

- a PMOS from SS to ground with its gate on FB, to restart the ramp after a short: no change, because
  during the short the OTA is saturated and the ramp cannot act before VOUT has jumped.
- an NMOS from SS to FB with its gate on VREF: too weak at slow_cold to empty the 12 pF within the 100 us
  short; no change.
- a tail boost from the high catcher into the adaptive tail (10 x): short_recovery 184.3 us, but the
  start-up ended latched at 1.26 V at tt and function read 66.4 mV. Cause: the boost also raises the
  folding replica and so the second output's sink, and the catcher, the boost and N1 hold each other on.
- a wider N2 clamp (200, 600 and 2000 um against 20 um): short_recovery 316.6, 295.1 and 274.7 us, but at
  fast_hot the clamp's leakage at N2's resting 0.2 V lifted VOUT at no load, and function read 36.7 and
  69.9 mV for the two widest.

Not fixed in that run; entry 23 gives the fix.

## 22. Operating points with the soft start

With SS, SB and the soft-start switch nodes added, `op` from a guess on VOUT alone failed at tt, and ngspice's
fallback returned a 10 us transient snapshot (VOUT 0.67 V, SS 0.02 V). A 4 ms transient fallback (`optran`)
gave 1.2097 V at tt but not a DC solution, so the iq bench found no quiet stretch, and it stopped with
timestep too small at fast_hot. Figures from scratch decks and `signoff sim` runs on the schematic. Fix: the iq, psrr and loop
benches build the regulator from its blocks, power it up from a 10 us VIN ramp, copy the end point of that
transient into `.nodeset` guesses (benches/guess.inc and guess.ctl), reset and solve. A 2 ms power-up was too
short for the loop bench at tt (op off); 5 ms works. The dc bench was not converted: its per-load sweeps start
from the guesses each time, and an op at 10 uA from the no-load guesses failed, so it keeps VOUT and SS
guesses only, finds the no-load point off and skips its sweeps.

## 23. Active N2 clamp

Entry 21 left N2 charged to 0.58 V after a short. Fourth attempt: a clamp that holds N2 within the
cascode's range. The circuit of entry 21 plus the clamp was run with `signoff sim` on the schematic.

- First cut: an NMOS copy of xmc2 (gate NCAS, source N2, twice its width) with a 5 nA PMOS load on its drain,
  whose rise turns on a sink on N2. short_recovery at slow_cold fell from 357.3 to 105.4 us. With a matched
  copy on F1 for balance, function at fast_hot read 31.3 mV against 23.4 mV: the second output mirrors F1's
  branch six times and took the copy's current as an error. Without the F1 copy function read 7.0, 21.3 and
  19.2 mV at tt, slow_cold and fast_hot, but the loop bench at tt read a reversed loop sign (positive feedback
  at low frequency) from 10 uA to 4.2 mA, and a margin of 0 degrees where the circuit without the clamp gave
  44.1 degrees. Scratch runs of the loop deck at 10 uA and 1 mA: with the copy's load current off the sign
  was right again; with the sink off, or the load at 1 nA, or a matched 5 nA sink on N2 to cancel the load,
  it stayed reversed. Cause: the copy's drain current enters N2, the node whose impedance sets the first
  output's gain, and the loop's sign at DC depends on that gain; the mechanism was not traced further.
- Fix: a replica NREF of N2 with xmc2 at 5 nA (an NMOS like xmc2 from NCAS, a 5 nA sink) and a PMOS pair
  that compares N2 with NREF at its gates, driving the stacked sink. No DC current enters N2. In the loop
  deck at 10 uA and 1 mA the DC point and the loop matched the circuit without the clamp. `signoff sim`:
  short_recovery 128 us at slow_cold, 88.5 us at tt, 45.8 us at fast_hot; function 9.67, 22.4 and 23.4 mV;
  phase_margin 44.09 degrees at tt; undershoot 54.9 mV at slow_cold.

## 24. Region C at slow_cold, a 30 to 50 us cycle

With the class-AB gate drive, the step from 1 to 20 mA at slow_cold and 1.4 V never settled: VOUT cycled
between 1.14 and 1.22 V with a period of 40 to 50 us, and settling_rise read 100 us (`signoff sim`,
schematic). Series-meter scratch runs on the VG net showed MG sinking at most 0.5 uA where 30 uA was intended.
Cause: MG's enable switch sat in series above the mirror diode as a source follower with its gate on RDY, so
at VIN 1.4 V and 0 C it held MGD near 0.64 V. Attempts: the current limit's pull-ups taken off VG (no change,
so the limit was not the cause), a path from the high catcher that empties MGD (no change), and MG's gain at
5, 8 and 10 (the cycle stayed). Fix: the enable switch moved into MG's source, leaving the diode at VSS, and
the gain raised. At a gain of 20 the cycle stayed at ESR 10 mOhm (30.95 us at 100 mOhm); at 40, settling_rise
read 35.6 us; at 80 (xmlk x 10, MG x 8) it read 10.05 us, with undershoot 35.4 mV, overshoot 20.7 mV,
settling_fall 22.7 us and function 8.5 mV at slow_cold. A first placement of the switch under the diode as
well let MGD float up while RDY was low, and the power-up of the iq, limit and startup benches stopped with
timestep too small near VIN 1 V.

## 25. Timestep too small near VIN 1 V of the power-up

Several benches stopped at 4.8 to 5.4 us of the 10 us VIN ramp with 'timestep too small, trouble with node
vout' after small circuit changes (a 10 pF cap at the OTA's tail mirror, the MG switch), while the same deck
ran through with a 20 us ramp, with the trapezoidal method or with a shunt on every node, and a stop at 5.4 us
ran through 5.34 us. Nothing in the circuit moves fast there (VOUT still 0 V, RDY low). Fix: board.inc sets
`rshunt=1e15`, 1 POhm from every node to ground, under 1 pA in all.

## 26. A 470 kHz cycle at 1 mA

At 1 mA the gate drive holds a cycle of about 2.1 us: VG swings from 1.13 to 1.30 V and N1 from 0.61 to
1.20 V at tt, with 1 mV at VOUT. It was there before the class-AB gate drive too (commit 1029576). In scratch
runs it stopped when the adaptive tail's input (xmsa) was held at its DC value, and not when the follower
bias, the M8 sink, the high catcher's cap or the release detector were held. A 10 pF capacitor on the tail
mirror's diode (PA) stopped it and brought settling_fall at tt to 23.05 us and phase_margin at tt to 50.5
degrees, and an RC of 1 MOhm and 1 pF before xmsa stopped it too, but with either, the step from no load to
1 mA in the function bench at tt set off a relaxation cycle (VOUT 1.21 to 1.29 V, VG 0.65 to 1.79 V) in which
the low catcher and the release sink take turns. An RC of 300 or 500 kOhm and 1 pF before xmsa left both the
cycle and the relaxation, and halving or quartering xmsa left the cycle. Not fixed; settling_fall stays
pending.

## 27. Operating points at slow_cold after the power-up

At slow_cold the op from the power-up guesses fell to the bias core's zero-current state in the loop bench
and in some psrr runs. A scratch deck with `.nodeset` on every net of a settled power-up found the op at 10
uA, and removing nets from that list showed that only the enable nets (xbias.en_b, xbias.en_buf) were
needed. Without them Newton's method starts with the power-down clamps on. At 3 uA the output cycles at
slow_cold (1.7 ms period, 1.197 to 1.201 V), so the loop bench's old 3 uA power-up gave no op. Its DC load
sweep from 10 uA then left the solution at random loads between 60 and 300 uA, with any step size and with
`itl2` up to 1000, and ops chained from one load point to the next failed as often. Fix: guess.ctl and
guess.inc carry the enable nets. The loop bench powers up at 10 uA and steps the load in the same transient,
and each point's op starts from the end of its step. At slow_cold a few exact loads still fail from good
guesses while a load 0.23% away converges, and above 10 mA, where the output cycles, the instant of the
guess matters, so the bench retries both. `signoff sim`: phase_margin 44.1 deg at tt, 48.6 deg at slow_cold
with ESR 0.01; with ESR 0.1 no op was found at 13.3 and 17.8 mA. psrr_1k at slow_cold now reads 25.8 dB at
1.6 V and 67.1 dB at 2.0 V.

## 28. Start-up into 60 Ohm at slow_cold

With the class-AB gate drive and the MG fix, start-up into 60 Ohm with EN rising at steady VIN took 301 us at
slow_cold against 300 us (`signoff sim`, schematic; 498.8 us before the MG fix). During the fast part of the
ramp the load and Cout's charging current together reach the slow_cold limit (31 to 41 mA), so that part
cannot be sped up. Fix: the slow part of the ramp, after SB falls, runs at 30 nA instead of 25 nA, 5 V/ms at
VOUT. startup_into_load read 278.6, 156 and 95.6 us at slow_cold, tt and fast_hot, startup_peak stayed at
most 1.2157 V, and function_typical at tt rose from 9.67 to 10.6 mV.

## 29. Quiet bench power-up stopped at 5.3 us

The first quiet bench stopped with 'timestep too small, trouble with node vout' at 5.34 us of the VIN ramp at
3 uA and tt (`signoff sim`, schematic), and ran through with other step limits. The raw data showed the bias
cell's kick node (between the limiter and the kick device, both off while VIN is below one threshold) at
-2.74 V a few steps before the stop. Cause: a node with no conductance but the 1 POhm shunt, which Newton's
method cannot place. Fix: board.inc adds `cshunt=1e-15`, 1 fF from every node to ground; with it, or with 0.1
and 10 fF, the same deck ran through.

## 30. Sensed current low-passed at the tail, relaxation at 1 mA

With the sensed current low-passed at xmsa's gate (3.4 MOhm rhigh and 10 pF, about 5 kHz), the 130 kHz cycle
at 100 uA (VG 101 mV peak to peak at tt before) settled to under 0.3 mV, but the function bench at tt read
39.9 mV: after the step from no load to 1 mA a 90 us relaxation ran at constant load, VOUT 1.18 to 1.28 V
(`signoff sim` and a scratch transient, schematic). In each turn N1 fell onto the low clamp, MG pulled VG
from 1.41 to 0.77 V within 6 us, VOUT overshot, the gate went to 1.75 V with MP off, and VOUT fell back at
the load's 1 mV/us. M8 could not bring VG down on the way back, because its drain limit is 40 times the
sensed current, which is zero while MP is off, so the catcher had to take the gate every time. Without the
low-pass, the tail's fast step into N1 on a surge of the sensed current had ended the catcher's pull before
it overshot, which is the same path that holds the 470 kHz cycle.

## 31. Half the PL side's folding sink delayed instead

Keeping the tail fast, half of the PL side's folding sink was driven through a 1 MOhm, 5 pF RC (5 us, about
Cc/gm(xmc2) at 1 mA), so that a tail step stays common-mode at N1. The function bench at tt read 70.6 mV and
VOUT sat at 1.26 V at 1 mA, because the second output's push follows the PL side and its sink did not; with
the sink and the release detector moved onto the delayed replica too, function read 63.1 mV and the gate
relaxed with 1.15 V peak to peak at 1 mA (tt, `signoff sim`, schematic). Cause: as in entry 30, nothing
ended the catcher's pull once the tail's step no longer reached N1.

## 32. Lower catcher gain against the relaxation

On top of the low-pass of entry 30, MG at 4 units instead of 8 and xmlst at 6 um instead of 12 (k_eff about
70) left the relaxation: function 28.7 mV at tt (`signoff sim`, schematic).

## 33. A floor under M8's drain limit

On top of the low-pass of entry 30, a fixed 0.5 uA sink from IBP beside xm18 (the floor draws nothing while M8
is off) ended the relaxation: function 9.16 mV at tt, 7.92 mV at slow_cold and 22.85 mV at fast_hot, and
settling_fall at tt fell from 35.7 to 2.85 us (`signoff sim`, schematic). Giving xm18 half of its width on the
low-passed sense current instead of a floor, so that the limit outlives a short turn-off of MP, brought the
relaxation back (46.2 mV at tt), because in the relaxation MP conducts only in short pulses and the low-passed
copy stays near zero. The floor has a cost at fast_hot with no load: M8 leaks about 30 nA at VSG 0.22 V
(estimated from D8 and the sinks' triode conductance in a scratch transient), which the 40 x sense limit used
to starve, so the no-load output there reads 1.255 V after 160 ms against 1.242 V before and settles with a 20
ms time constant (quiet bench, `signoff sim`, schematic). This belongs to the second output's rest balance,
which is still to be repaired.

## 34. The whole sensed current low-passed, region C cycling at slow_cold

With all of the sensed current low-passed (entry 30) and the floor of entry 33, the step from 1 to 20 mA at
slow_cold, 1.4 V and ESR 10 mOhm never settled (settling_rise 100 us, the end of the bench's window; 15.5 us
before), and at a constant 20 mA the gate cycled with 629 mV peak to peak at a period near 7.5 us, with both
current-limit pull-ups taking part (quiet bench and a scratch transient, `signoff sim`, schematic). Raising
the low-pass corner to 20 kHz left the cycle. Cause: the tail's fast step into N1 also ends the catcher's pull
in region C. Fix: a seventh of the adaptive tail stays direct (xmsf, 0.2 x the sensed current) and the rest
is low-passed (xmsa, 1.2 x). The direct part's loop is a seventh of the old 26.7 dB. settling_rise at slow_cold
and 10 mOhm read 4.25 us, and 10 and 20 mA held still at slow_cold.

## 35. Quiet bench, slow runs and a figure judged unscaled

The first quiet bench forced its small steps in the window with a pulse source of 1 ns edges on a node of
its own. Each edge is a breakpoint after which ngspice restarts with a tiny step, so a run held 110,000 to
128,000 points and took 300 to 680 s even at 20 mA. Fix: the largest step is given to the transient
instead (200 ns from 1 mA up, longer with the square root of the load below it), and a run takes 17 to 68 s
at tt. With the gate still, the bench printed ripples of 2e-6 to 0.07 mV, which signoff reads as a figure
that lacks its unit's prefix, so no_cycle was not measured. The quiet bench lists vg_ripple_mv in as_printed.

## 36. Quiet bench power-up with long steps

With the largest step grown for light loads (entry 35), the power-up stopped with 'timestep too small' at
4.6 us at fast_hot and 3 uA (the bias cell's kick node at -1.85 V just before, as in entry 29, which the
1 fF shunt no longer prevented) and at 104 us at tt with no load in one of 10 mismatch samples (`signoff
sim`, schematic). Both steps were 3.6 and 20 us long there. Fix: a pulse source on a node of its own gives
breakpoints every 200 ns through the first 500 us, so the power-up runs with short steps whatever the
load; both cases then ran through (0.032 mV at fast_hot and 3 uA, and every one of the 10 samples).

## 37. Loop bench at slow_cold after the tail's low-pass

In the first clean-clone CI of this circuit (commit 2bd77db) the loop bench found no operating point at
20 mA at slow_cold with ESR 10 mOhm in any of its 8 attempts, so phase_margin was not measured there and
CI failed. Adding the low-pass nets (SAG and the seven nodes of its resistor) to the guesses made it worse:
5.6 mA at ESR 100 mOhm then failed all 14 attempts (`signoff sim`, schematic). Fix: the guesses are left as
they were, and six more attempts, from other instants of the step and at loads within 0.5 %, are allowed.
`signoff sim` then found every point at slow_cold, 63.16 and 63.18 degrees.

## 38. RO2 to a replica of the no-load gate, high clamp still referred to VIN

With the fixed 125 nA sink removed and RO2 returned to a PMOS diode of MP's length and fingers at MP's no-load
density (50 nA in 924 um, VR), the no-load output at fast_hot fell from 1.255 to 1.2229 V after 160 ms, and tt
read 1.2000 V (quiet bench, `signoff sim`, schematic). The rest of the error came from M8: N1 rested on the high
clamp at 1.61 V, 0.39 V below VIN, while VG sat at 1.858 V, so M8 ran at VSG 0.25 V and carried 134 nA through
the 0.86 uA floor under its drain limit. The pair stood 21 nA apart to push that back (probes on the same deck).
Fix: the high clamp's reference diode takes its 25 nA from VR instead of VIN, so the clamp follows the no-load
gate (entry 39).

## 39. High catcher's clamp device at four times the reference's W/L

With the clamp reference on VR, a catcher of 1 um by 4 um (four times the 0.5 um by 8 um diode's W/L) still
left N1 0.237 V below VG at fast_hot, M8 at 105 nA and VOUT at 1.2124 V. The long narrow diode runs in moderate
inversion at 25 nA and the shorter catcher near weak inversion, so their VSG differ by 0.23 V rather than the
55 mV that a weak-inversion estimate gave. Fix: the catcher is two widths of the diode at the same length (1 um
by 8 um), so N1 rests near VR. The no-load output then read 1.2072 V at fast_hot, 1.2001 V at tt and 1.2000 V at
slow_cold, and the step bench at fast_hot and 10 mOhm gave 10.8 mV overshoot and no settling time after the fall.

## 40. Supply rejection in region C, a larger adaptive tail

At slow_cold, 1.6 V and 10 mA the transient psrr bench read 30.3 dB. The psrrterms bench (FB held after the
power-up) gave an open-loop rejection of 5.9 dB with the gate following VIN by 0.972 in phase and 0.047 in
quadrature, gmp 94 mS and gds 1.21 mS, so |gmp (1 - a) + gds| is near 5.8 mS against the gds of 1.2 mS alone.
The loop bench gave 24.4 dB of loop gain at 1 kHz with -87 degrees, an integrator set by Cc and the capped tail.
The tail's cap raised from 1.4 to 5.6 uA gave 35.0 dB: the tail reached only 3.1 uA, with its node 0.36 V
below VIN (probes on the same deck). Not kept.

## 41. Supply rejection in region C, a wider follower

M8 at 300 um instead of 100 um, to lower the follower's floor so that 10 mA at slow_cold and 1.6 V stays nearer
region B, gave 33.7 dB. M8 and MG then shared the gate (0.9 and 0.4 uA in the run of entry 40's cap), and the
gate's following of VIN did not improve. Not kept.

## 42. Supply rejection in region C, both, with the tail's mirror widened

The cap at 5.6 uA with the tail mirror (xmpa, xmta, xmtar) four times wider for headroom, and M8 at 300 um,
gave 37.4 dB, the best of the three. psrrterms put the open-loop rejection at 3.8 dB (a = 0.960 in phase and
0.058 in quadrature), so the loop gain at 1 kHz rose by about 9 dB to 33.6 dB and the gate drive lost 2 dB.
Twenty more decibels of loop gain at 1 kHz would put the crossover near 170 kHz, against region C's gate pole
k gmp Cc/(CG CL) near 290 kHz at this load, and the gate would have to follow VIN to within 0.6 % of 1 + gds/gmp
for the other route. Not kept; psrr_1k at slow_cold and 1.6 V stays pending.

## 43. Supply rejection in region C, a low RO2

RO2 cut from ten segments to one (about 430 kOhm), so that a VIN-referred conductance of about 2 uS would hold
VG to VIN against the 2 pF wire load and MG, gave 28.5 dB. The open-loop following did not move (a = 0.962 in
phase and 0.056 in quadrature, psrrterms), so RO2 is not the admittance that refers VG in region C: the inner
loops through the sensed current and M8, whose source follower holds VG with 33 uS to a clamped N1, set it.
Not kept.

## 44. Supply rejection in region C, a tail ten times larger

The cap at 14 uA, the adaptive copy at 3 times the sensed current (xmsa 28 um) and the tail mirror ten times
wider gave no psrr figure: the transient at slow_cold and 1.6 V had not reached 1.5 ms after 5 minutes and was
stopped, and psrrterms read a gate moving 6.4 times VIN in antiphase with FB held, so an inner loop was no longer
damped. Not kept.

## 45. Guesses on the labelled nets alone

The drawn core keeps only the nets it labels at the level of schald_core, so the guess list was cut to the
top-level nets, the nets inside xbias and xpass and the core's own nets (N1, N2, PL, NF, NCAS, PCAS, SS, SB), 32
in all, down from 61. With the default 100 Newton iterations the loop bench at tt and ESR 10 mOhm took 9 min
4 s against 1 min 17 s before: 72 op attempts for 28 points, 45 of them ended in failed source stepping, and
the 13.3 mA point found none in 14 attempts (`signoff sim`, schematic). A scratch deck that solved one op a point
showed that the 29 inner nets alone were not the cause. At slow_cold, from 10 us before each step's end, 5
of 10 points came out on with the 32 nets and 6 of 10 with all 61, and with 1000 Newton iterations 7 of 10
in both cases. Fix: itl1 = 1000 in the loop bench, and more nets brought up to the core's level (entry 46).

## 46. Too few core-level guess nets in region C at tt

With itl1 = 1000, the limit's comparator outputs GA and GB and its resistor node SA as core-level nets made
Newton's method converge directly at 17 of 18 points at tt instead of 14 (scratch deck, one attempt a
point), but the loop bench at tt still found no point at 13.3 mA in its 14 attempts: every op fell to the
bias core's zero-current state (`signoff sim`, schematic, ESR 10 mOhm). Adding the catcher's diode nodes LCD
and MGD and the follower bias gate P9 left 13.3 mA off and took 10 mA six attempts, and adding the high
catcher's diode node HP and the adaptive tail's mirror gate PA left 13.3 mA off. Cause: the change from
region B to C lies there at tt, and ngspice starts every net without a guess at 0 V, which turns on each
PMOS whose gate net is missing. Fix: D8, MGS, HREF and HCD of the buffer and TAIL and CAP of the OTA became
core-level nets as well (46 guess nets in all). The loop bench then solved each of the 28 points at tt in its
first attempt (61 s) and needed 36 attempts for 28 points at slow_cold (3 min 4 s).

## 47. Offset row on the shared loop deck

The offset row on the loop deck (10 uA to 1 mA, 10 samples at tt) gave 58.2 and 55.1 degrees in samples 5
and 8 and 0 degrees in samples 2, 3, 4, 6, 9 and 10, where the reader sees a reversed loop sign at every
load as in entry 19. In samples 1 and 7 the power-up stopped with 'timestep too small' near 110 us on VOUT,
and every op then started from the truncated transient and found the regulator off, 14 attempts a point
(`signoff sim`, schematic, 5 min 45 s with two jobs). Fix: breakpoints every 200 ns through the first 500 us
of the loop bench's power-up, and no figure when its transient stops early. Every one of the 10 samples then
ran through and gave a figure, 3 of them 58 to 67 degrees and 7 the 0 degrees of a reversed sign (`signoff
sim`, tt, commit 84f49b4).

## 48. DC bench power-up, breakpoints and long steps

The first dc bench built from transients powers up once and then moves line and load in the same run. With
the quiet bench's 200 ns breakpoints through the first 500 us (entry 36), the power-up alone took 59 s at tt
(15,752 accepted and 10,882 rejected time points in its first millisecond), because ngspice starts again
at a tenth of the gap after every breakpoint. Without any bound on the step (50 us at most), 3 of 60
mismatch samples at slow_cold and fast_hot with VIN 1.4 V stopped with 'timestep too small, trouble with
node vout': at 5.9 us of the ramp, and at 65 and 139 us while the current limit cycled the gate with a
period near 4 us (`signoff sim` and a scratch rerun of the sample, schematic). A 200 ns largest step ran
two of them through. Fix: a 180 kHz sine drives 1 nF through 1 Ohm on a node of its own until 500 us, so
the truncation error holds the step near 200 ns without restarts and leaves it free after the sine fades.
Every one of 90 power-ups (30 samples at each corner, 1.4 V) then ran through, in 12 s on average.

## 49. DC bench line and load stepped between pauses

The run pauses at each point (stop and resume) and the control block changes the sources. A DC load source
stepped from no load to 20 mA at 1.4 V and tt stopped with 'timestep too small' at the first step after the
pause, both at 1 ms and at 2 ms after the power-up, while steps to 5 and 10 mA ran; the load's control
through a 1 or 10 us RC made no difference. With a 100 us RC, an order of points that never jumps from no
load to 20 mA, and a 200 us largest step, the step from 1 to 20 mA stopped 18 us into it, since the first
step after a pause is a tenth of the largest step. A 1 ms RC ran through but let the test pass at 20 mA
3 ms after the change, with 5 % of the load still to come. Fix: line and load follow 1 ms linear ramps,
written into PWL sources at each pause, and settling is judged only from the end of the ramp.

## 50. DC bench averages over a fifth of the window

The first dc bench read C dVOUT/dt from the means of the first and last fifths of each 1 ms window. With
steps of up to 200 us, a fifth of the window held no time point at least once in each of 90 sample runs,
so the measure failed and kept its last value, and signoff gave none of the runs a value. Fix: the means
are taken over the two halves of the window, which always hold a time point.

## 51. DC bench with a 200 us largest step

With steps of up to 200 us between points, one of 90 sample runs (slow_cold, sample 4) stopped with
'timestep too small, trouble with node vout' 0.7 ms after the ramp from 1 mA to 10 uA at 1.6 V. The step
had grown to 95 us while N1 turned back from 1.26 V as M8 took the gate again, and no shorter step
converged after the one that failed (`signoff sim` and a rerun with every step saved, schematic). The same
sample ran through with trtol = 1, in 37 s instead of 18 s, and with a 100 us largest step in 20 s. Fix: the
largest step is 100 us; all 90 runs (30 samples at each corner) then ran through, 19 s a run on average
and 28 s at most.

## 52. Folding sinks at 512 um2

With the folding sinks and every device on NF at four times their length and width (xmf1 and xmf2 64 um by
8 um, 512 um2, the plan's figure) and the load mirror with its copies at 26 um by 6.5 um (169 um2), the output
spread at tt and 1.4 V fell from 7.07 to 2.47 mV sigma at no load (28 of 30 samples, `make mismatch`), but the
gate cycled at constant load: 452 mV peak to peak at 100 uA and 796 mV at 1 mA at tt (quiet bench, `signoff
sim`, schematic). With the load mirror back at 64 um2 the cycles stayed (470 and 823 mV). Cause: the gate
capacitance on NF, sixteen times the old, slows the tail's path into the folding sinks and the second output's
sink, against the sensed-current loops that cross near 100 kHz at those loads. Fix: the sinks and every NF
device at twice their length and width (128 um2), and the load mirror and its copies likewise (64 um2). Every
load of the quiet bench then held still at all three corners, the loop at tt read 61.7 degrees and the spread
3.62, 3.14 and 2.87 mV sigma at 0, 1 and 20 mA.

## 53. First drawn core against the kit's DRC

The first GDS from layout/core.py failed two rules in `signoff run` (KLayout deck of the kit). NW.e1 (51
places): the NWell around each PMOS run enclosed its N+ tie by 0.3 um, where 0.62 um is needed inside
ThickGateOx. V2.c1 (210 places): each MIM plate's drop placed a Via2 at its top end, where the via stack
starts on Metal3 and there is no Metal2. Fix: ties inset 0.7 um from the well's ends and the well 1.1 um
above the tie, and no Via2 at the top of a drop that starts on a via stack. LVS then matched 158 devices
and 12 ports on the first run.

## 54. Via arrays on 0.6 um wires

Widening D8, the follower's drain, to 0.6 um broke V2.c, V2.c1, M3.c and M3.c1 (56 places): the cut array
filled the wire edge to edge, two 0.19 um vias with 0.22 um between them. Fix: every cut array keeps 0.05
um inside its box, so a 0.6 um wire gets one via.

## 55. Extracted core with one transistor a finger

Magic writes every finger of a multi-finger PCell, and every unit of a matched group, as its own transistor:
721 devices against the schematic's 104, 522 of them PMOS (231 fingers of the gate replica alone), each a
model evaluation in every step of every bench. That netlist was not simulated. Fix:
layout/merge.py joins fingers and units with the same terminals, model and length into one device with
summed widths, junction areas and perimeters and ng set to the finger count, and drops the 26 dummies whose
terminals are all on one net. That netlist is the `extracted` view of both configurations, which signoff
checks against the schematic and against Magic's capacitance. The iq bench on it took 20 s against 16 s on
the schematic (`signoff sim`, tt).

## 56. Relaxation cycle at slow_cold and 20 mA with the drawn fingers

With the extracted core in the regulator, the quiet bench at slow_cold and 20 mA did not settle. Probes of that
bench (its run deck from `signoff sim`, cut to a 1.8 ms transient with 20 mA from 1 ms and run by hand in
ngspice) showed a cycle of about 6.5 us. VG bottoms at 0.18 V and VOUT rises, the current through Cc turns N1
around, and N1 slews from 0.2 to 1.3 V in about 1.5 us while the low catcher shuts off and M8 is off. Near 1.3
V the high catcher pushes VG to 0.9 V and VOUT falls; N1 slews back down, and at 0.09 V the low catcher pulls
VG to 0.18 V again. The same cycle appeared on the schematic once each device carried the drawn finger count
(every width, length, finger count and connection equal to the extraction's), and on the extracted netlist
with every wiring capacitor left out. The unit mirrors' real ratios moved with the finger width (a dc run at
ss and 0 C): the low catcher's xmlk/xmlcd from 8.9 to 10.0, xmhp/xmhpd from 19.3 to 20.0, xmg/xmgd from 8.3
to 8.0 and the second output's sink from 11.7 to 12.0.

Cause: an inner loop with too little margin, VOUT through Cc, N2 and xmc2 to N1, the low catcher, VG, the
pass device and back to VOUT. xmc2 runs at 0.47 uA, so above about 38 kHz the current through Cc no longer
follows dVOUT/dt, and the loop is a double integrator near -160 degrees from 30 to 200 kHz. Broken at Cc's
bottom plate with FB held, it crossed at 224 kHz with 12 degrees on the schematic with the drawn fingers and
at 237 kHz with -29 degrees on the extracted netlist, where LCD's 139 fF of wiring tips it over: the extracted
equilibrium grows from a 1 uA kick even with the main loop open. On the schematic the equilibrium is stable
but the cycle coexists with it; the schematic with single fingers also falls into it after an 8 mA, 2 us kick
on VOUT. Tian's injection at FB reads about 94 degrees there, with a resonance near 224 kHz that leaves 3 dB
of gain margin.

Attempts, all still cycling on the extracted netlist: MG at 6 or 4 units, xmlst at 6 or 8 units, xmlk at 5
units, xmlcd at 2 to 4 units, MG at 4 with the high catcher at 10 units, xm8 at a fifth, the tail cap doubled
or quadrupled, xm9 at two or three times with xmlst halved (which held the schematic still at 5, 10 and 20 mA,
1.6 V and tt), 0.6 or 1.35 pF from N1 to VOUT, and the wiring capacitance on N1, on every buffer net or on N2
left out. Raising xmc2's current by doubling the folding sinks (with xmpu at a third, xm9 doubled and xmlst
halved) lifted the loop to 30 degrees on the schematic and 14 degrees extracted and held both still, but the
larger diode-side branch trips the release comparator, whose sink then draws 0.66 mA at tt with no load;
re-ratioing xmrn seemed to break the start-up, but that probe had also resized the soft start's RDY inverter,
which shares the name xmrn. Not fixed: the regulator's rows stay on the schematic core with single
fingers, and the core's offset row, which runs on the extracted core, stops its 20 mA point at slow_cold as
cycling.

A candidate set, tried on the same probes but not yet applied to the schematic or the layout, raises xmc2's
current and keeps the release comparator and the low clamp in step. The changed and added devices are listed
below. The folding sinks at twice their width put each folded branch at about 1.5 times the tail, so the push
drops to a third and the release sink's reference rises to 1.75 times the tail. xmrpc cascodes the release
copy, because at 20 mA xmp3 leaves saturation under its cascode and the bare copy then reads high enough to
trip the comparator at every corner.

    xmcn2  NCAS NCAS VSS  VSS  sg13_hv_nmos w=0.4u l=14u
    xmf1   F1   NF   VSS  VSS  sg13_hv_nmos w=64u  l=4u ng=8
    xmf2   N2   NF   VSS  VSS  sg13_hv_nmos w=64u  l=4u ng=8
    xmpu   PU   PL   VIN  VIN  sg13_hv_pmos w=32u  l=4u ng=4
    xm9    VG   P9   VIN  VIN  sg13_hv_pmos w=100u l=1u ng=10
    xmlrd  LREF LREF VSS  VSS  sg13_hv_nmos w=0.5u l=16u
    xmlst  P9   LCD  VIN  VIN  sg13_hv_pmos w=6u   l=1u ng=6
    xmrp   RP   PL   VIN  VIN  sg13_hv_pmos w=16u  l=4u ng=2
    xmrpc  REL  PCAS RP   VIN  sg13_hv_pmos w=10u  l=1u
    xmrn   REL  NF   VSS  VSS  sg13_hv_nmos w=56u  l=4u ng=10

On the probes at slow_cold and 20 mA it held both the schematic with the drawn fingers and the extracted
netlist (resized by hand, without new wiring) still, with 42.3 and 39.0 degrees on the Cc loop, though only
4 dB of gain margin near 708 kHz on the extracted one. Both were still at 10, 5 and 1 mA, and the schematic
at 20 mA at tt and fast_hot. VOUT at slow_cold and 20 mA read 1.1896 V. The no-load ground current rose to
1.856 uA at tt (the iq bench on a copy of the project), the start-up settled in 187 us at tt and 334 us at
slow_cold (at fast_hot the no-load output read 1.2135 V 1 ms after the power-up, just outside 1 percent), and the release sink stayed off at rest at every corner and tripped 66 to 86 mV above the rest
output. A higher NCAS or wider cascodes gave the sinks more headroom but made the extracted probe cycle
again. Not run on it: the dc bench with mismatch, the step, short, start-up into load, quiet and psrr
benches, the comparator's mismatch, and a drawn and extracted layout.

The candidate was then applied with every device at its drawn finger count (xmrn as seven 8 um fingers),
redrawn (the sinks' group as D, six S, ABABABAB F BABABABA, six S, D; the load group as D UU R ABBA R UU D; the
low catcher's group as D, five K, LLL C LLL, five K, D; xmrpc beside xmp3c) and extracted: DRC and LVS passed
and `signoff sim` of the regulator on the extracted core gave an iq of 1.856 uA at tt and a still gate in the
quiet bench at slow_cold with 1 and 10 mA, at tt with 0 and 20 mA and at fast_hot with 0. At slow_cold and
20 mA the gate cycled at 410 kHz, 333 mV peak to peak (VOUT 1.184 to 1.198 V), a faster and smaller cycle
than before, near where the hand-resized probe had only 4 dB of gain margin. On the extracted netlist of that
drawing, MG at 6 or 4 units, xmlk at 7 units, both, or 300 fF more on MGD only shrank the cycle, and xmlst at
4 units held the gate still (hand-run probes). With xmlst at 4 units (the low catcher's group as D, five K,
LL C LL, five K, D), drawn and extracted, the quiet bench held the gate within 1.2e-4 mV at slow_cold and 20
mA (`signoff sim`), and `signoff run signoff/schald.toml` on the extracted core met every row that the
schematic meets but one: startup_into_load read 372.8 us at slow_cold (limit 300), because the output
settles at 1.1882 V into 60 Ohm there, 0.2 mV inside the band: with xmf2 at 73 mV VDS the output at 20 mA
sits about 10 mV low. In that run psrr_1k read 27.9 dB at slow_cold and 1.6 V, and 6 of the 10 offset_handoff samples met.
The change was not kept, since a row once met may not be missed; the sinks' headroom at full load is the
next step.


## 57. Hand-off bounds on the sensed current, snap into a relaxation cycle

Every driver of VG but the second output was bounded by a copy of the sensed current less 5 nA, which put the
hand-off near 10 uA at tt: a 2 x copy of ISNS against 10 nA from a fifth of the bias unit, its excess mirrored
into a diode HN, which then gated M8's drain limit (40 x), the follower bias M9 (5 x), a new sink xmgb in MG's
source (20 x) and the high catcher's cap (2 x). The 0.5 uA floor under M8 was removed. The tail's static
source was split into 1 um fingers like its replica, whose narrow width had read 9 % high and left the second
output pushing 46 nA more than it sank; xmsk, xmpu, the folding sinks and the load mirror carried their drawn
8 um units. The hand-off bench's devices, probed at tt (`signoff sim` on a copy of the bench with more
devices saved), showed region A as planned at no load: M8 at 0.02 nA, MG at 2 pA, push 323.3 nA against sink
323.0 nA and VOUT 1.2015 V. At 1 mA the regulator fell into a 106 us relaxation cycle, VOUT from 1.151 to
1.283 V and VG from 0.59 to 1.78 V.

Cause: the positive loop of entry 2. Below the hand-off N1 rests on the low clamp, because any load makes the
second output sink more than it pushes, which steers the pair against the main output. Once the bound opens,
M8 is a sink that grows with the sensed current and snaps VG down. The output overshoots, N1 flies to the
high clamp, the second output, M9 and the high catcher push VG to VIN, MP turns off, every bound closes again
and the output droops until the next snap. Not kept; the next attempts slowed the bounds.

## 58. Bounds on the low-passed sensed current, and smaller ratios

The same circuit with the 2 x copy taken from SAG, the adaptive tail's 5 kHz low-pass of ISNS, was still at
no load and at 1 mA (M8 1.49 uA, VOUT 1.1999 V), but cycled at 10 uA and 30 uA (30 uA: period about 1.2 ms,
VOUT 1.1905 to 1.2177 V). With M8's drain limit at 10 x and MG's bound at 10 x it cycled at 10 uA, 30 uA, 100
uA and 1 mA, and again on the unfiltered copy. Cause: the drain-limited loop's gain, 35 gmp / (2000 g2) with
g2 the second output's 0.23 uS, is about 21 at 10 uA, so a 32 us low-pass delays the snap by less than the
main loop needs to lift N1. Not kept.

## 59. A slow threshold diode, and the band where neither region holds

With 20 pF (eight 2.5 pF plates) on the gate of the threshold's PMOS diode, whose pole then sits at a few
kilohertz while it carries a few nanoamperes, and the ratios of entry 57, the gate was still at 30 uA, 100 uA
and 1 mA at tt (30 uA in region B: M8 88 nA, N1 0.966 V, VOUT 1.2000 V). At 10 uA it cycled with a period of
5.6 ms, VOUT from 1.1909 to 1.2081 V: region A creeps until the snap, the overshoot turns MP off and returns to
region A. Cause: just above the threshold region A is unstable (the loop of entry 58), and region B cannot
hold either, because M8's bound less M9's push, 35 (ISNS - 5 nA), stays below the current that RO2 draws from
VR in region B (about 25 nA at 10 uA), which M8 must also sink. Any threshold leaves such a band. Not kept.

## 60. Hysteresis on the threshold while N1 rests low

A copy of the low catcher's diode added 4 nA to the 2 x threshold while N1 rested on the low clamp, so that
region B, once reached, keeps the lower threshold. At tt the gate was still at 0, 5 and 10 uA in region A
(VOUT 1.2015, 1.1927 and 1.1908 V) and at 30 uA in region B, but cycled at 20 uA (VOUT 1.1900 to 1.2112 V). With
8 nA it was still at 10 uA, crept at 15 uA and cycled at 20 and 25 uA. Cause: the snap's overshoot still
turns MP off, and while it is off the low-passed sense and every bound fall, so when N1 comes back through the
follower's range M8 is again drain-limited and N1 returns to the low clamp. Region A's gain error also
exceeded its budget, 9.2 mV at VOUT at 10 uA against 4 mV, since the second output's gain from FB is 3 gm1 RO2,
about 16, not 50. Not kept. Entries 57 to 60 show that a follower let in through its drain limit snaps on
whatever the threshold, so entry 61 lets it in through its gate.

## 61. The hand-off set by VR, and what the bounds cost on the way

RO2 was returned to a replica of the gate at 8 uA (xmrr at 48 um, MP's length and 4 um fingers, 50 nA), so
that below that load the second output must push and steers N1 onto the high clamp, which holds M8 off
through its gate, and above it N1 comes down and M8 enters as a follower. The drivers kept the bounds of
entry 57 with the threshold at 2.5 nA of sensed current. At tt the gate was still from no load to 30 uA, with
M8 at 0.02 nA at no load and a smooth hand-off (0.12 nA at 3 uA, 16 nA at 10 uA), but VOUT read 1.2112 V at no
load, and a step from no load to 1 mA fell into a relaxation cycle, VOUT from 1.204 to 1.297 V. The versions
that followed, each on the hand-off bench's devices with `signoff sim` and on the start-up bench, are listed
below with what each showed.

| Version | tt | slow_cold | fast_hot |
|---|---|---|---|
| bounds from the 5 kHz low-pass SAG | still at 0, 100 uA, 1 mA | start-up at 1.4 V overshot to 1.339 V, since the bounds lagged the current limit's bursts and nothing held the gate; 1.2355 V at no load 100 ms later | still, 1.2137 V at no load |
| instantaneous bounds with a permanent 0.5 uA floor under M8 | still at 0, 100 uA, 1 mA | not run | not run |
| RO2 doubled to 8.6 MOhm, bounds from SAG | 1.2069 V at no load | the same start-up overshoot | 1.2081 V at no load |
| floor only while SB is high or the sensed current exceeds the threshold | cycle after the 0 to 1 mA step, VOUT 1.208 to 1.310 V | start-up met, 265.8 us | |
| permanent floor | still at 0, 3 and 30 uA and 1 mA | 17.6 mV peak to peak on VG at 3 uA | M8 at 24.9 nA with no load |
| high clamp from a no-load replica VQ, threshold at twice the hand-off | still | 8.6 mV peak to peak on VG at 10 uA, M9's onset | M8 at 3.3 nA with no load |
| threshold at four times the hand-off, wider clamp diode | 50 mV peak to peak on VG at 30 uA, M9's onset | still | M8 at 0.45 nA with no load |
| M9 back on the sensed current itself | still at 0, 3, 10, 30, 100 uA and 1 mA | still at the same loads | still at the same loads |

Causes. Without a floor under M8, a load step from region A reaches M8 at its drain limit, the positive loop
of entry 57. With the bounds behind the low-pass, the start-up's current-limit bursts never open them. M9's
own loop (the sensed current, M9's push, VG) has a gain near one whenever M9 carries most of M8's current, so
behind the threshold's two diodes, which carry a few nanoamperes at the threshold, its poles fell below its
crossover. The last row is the candidate of entry 62: M8's floor is permanent and M9 copies the sensed
current, so neither is bounded by the threshold as the plan's section 4 asks; both are idle in region A
because N1 holds M8 off there. MG's own bound was dropped as well, because behind it the start-up into 60 Ohm
at slow_cold took 322.8 us (293.4 us without it, 281.4 us before the change).

## 62. The hand-off candidate on mismatch samples and the dc bench

The candidate of entry 61, the schematic of commit 795e38a, met at three corners (`signoff sim` of each bench): the hand-off
rows (gm8 over the second output's conductance at no load 0.00075, 1.4e-5 and 0.044 at tt, slow_cold and
fast_hot, MG below 0.1 nA, the holder at 1 mA 126 to 319 times the second output's conductance, the hand-off
at 2.3 to 3.8 uA), light_load_margin (47.1 deg at tt, 50.5 at slow_cold with a 3 ms dwell, 64.7 at
fast_hot), no_cycle at 0, 1, 3, 10 and 30 uA, 0.1, 1, 10 and 20 mA, the quiet bench on 10 samples at no load
and 10 uA at tt and slow_cold (40 of 40 still, at most 0.0013 mV), iq 1.526 uA, function_typical 9.0 mV, the
step rows (undershoot 26.5 mV, settling 12.45 us), startup_time 266 us and phase_margin 60.3 deg (the iq, function and step runs still had MG's bound of entry
61). Two rows met before were lost on mismatch samples, so the candidate was not landed.

- accuracy_high: the dc bench's 30 samples at tt gave a highest output of 1.2086 V on average with a sigma of
  9.6 mV, mean plus 3 sigma 1.2372 V against 1.236 V (1.2338 and 1.2341 V at slow_cold and fast_hot). Below
  the hand-off the output's error is the second output's, whose push copies the folding sink's excess over
  I1 six times and whose sink copies the single-unit replica diode twelve times, so a 2 to 3 % error of
  either copy, about 20 nA, moves FB by 5 mV through its 3 gm1. On the 30 samples of the hand-off bench at
  tt the no-load output spread from 1.193 to 1.231 V, and in 6 samples the second output needed no push, so
  M8 held the gate (gm8 over g2 up to 10.2).
- The dc bench stopped with timestep too small in 2 of its 90 runs (slow_cold sample 16 on the ramp from 1 mA
  to 10 uA at 1.6 V, fast_hot sample 26 on the ramp from 10 uA to 1 mA at 2.0 V), so both accuracy rows had
  no figure. With the folding reference at four units and the replica at the full tail, which cut the spread
  to about 5.7 mV at fast_hot, 6 of 90 runs stopped.

Not fixed. What remains is to give the second output's copies the plan's areas (500 um2 for the NMOS side,
160 um2 for the PMOS side, as its budget assumes) and to find the ramps' stiffness. The candidate's devices,
against the landed schematic, are listed below.

    xmt    TAIL IBN  VIN  VIN  sg13_hv_pmos w=4u   l=4u ng=4
    xmf1   F1   NF   VSS  VSS  sg13_hv_nmos w=32u  l=4u ng=4        (and xmf2)
    xmp3   P3   PL   VIN  VIN  sg13_hv_pmos w=16u  l=4u ng=2        (and xmp4)
    xmpu   PU   PL   VIN  VIN  sg13_hv_pmos w=96u  l=4u ng=12
    xmsk   SK   NF   VSS  VSS  sg13_hv_nmos w=96u  l=4u ng=12
    xmrr   VR   VR   VIN  VIN  sg13_hv_pmos w=24u  l=0.45u ng=6     (25 nA from xmrs)
    xr2k .. xr2t                                                   (RO2 at twenty segments, 8.6 MOhm)
    xmhs   HX   ISNS VSS  VSS  sg13_hv_nmos w=20u  l=2u
    xmht   HX   IBN  VIN  VIN  sg13_hv_pmos w=2u   l=6u
    xmhd   HX   HX   VIN  VIN  sg13_hv_pmos w=8u   l=1u
    xmho   HN   HX   VIN  VIN  sg13_hv_pmos w=8u   l=1u
    xmhn   HN   HN   VSS  VSS  sg13_hv_nmos w=20u  l=2u
    xm18   D8   HN   VSS  VSS  sg13_hv_nmos w=400u l=2u
    xmhl   HL   HN   VSS  VSS  sg13_hv_nmos w=20u  l=2u
    xmhrd  HREF HREF VQ   VQ   sg13_hv_pmos w=4u   l=8u
    xmrq   VQ   VQ   VIN  VIN  sg13_hv_pmos w=924u l=0.45u ng=231


## 63. Loops through the pass device, closed in every cut at FB

Tian's injection at FB breaks the main loop only. Broken at VG between the core and the pass cell (the loop
deck with cut_gate = 1, `signoff sim` of loopgate on the circuit of commit 343e330, 10 mOhm), the regulator had
14.75 degrees at 31.6 uA and 23 kHz at tt, under 40 degrees from 10 uA to 0.42 mA and again from 4.2 to
20 mA (32.1 degrees at 10 mA), 11.1 degrees at 56 uA at fast_hot and 12.0 degrees at 20 mA at slow_cold,
while the FB cut read 61.8 degrees or more.

Cause: the loop VOUT, Cc, N2, xmc2, N1, M8, VG, MP. A probe at tt and 30 uA (voltage injection at VG after a
power-up, hand-run) showed N2 following VOUT with 0.82 of its amplitude at 22 kHz. xmc2 carried 71 nA (gm 2.1
uS), so above gm/(2 pi Cc), 5.5 kHz, the current through Cc is gm V rather than s Cc V, and with N1 a bare
capacitance the loop is a double integrator at its 22 kHz crossover. VOUT to N1 lost 66 degrees there, and
the follower (158 nA, gm 4.1 uS) from N1 to VG only 8 degrees. The same loop is the second pole of the main
loop, so the window between the main crossover, beta gm1 / (2 pi Cc), and the corner, gm(xmc2) / (2 pi Cc),
is only a factor of two, since xmc2 carries half the tail like each input device.

Attempts, each a sweep of the loop deck from 10 uA to 20 mA at tt and 10 mOhm (`signoff sim` on copies of
the project, ideal R and C from N1 to VIN unless named), listed as the worst margin broken at VG and at FB:

| N1 network | At VG | At FB |
|---|---|---|
| 500 kOhm, 4 pF | 45.3 deg | 33.9 deg at 10 uA |
| 1 MOhm, 4 pF | 44.6 deg | not run |
| 300 kOhm, 4 pF | 39.4 deg | not run |
| 500 kOhm, 8 pF | 39.1 deg at 10 uA | not run |
| 1 MOhm, 2 pF | 39.9 deg at 20 mA | 43.8 deg |
| 700 kOhm, 3 pF | 43.1 deg | 38.0 deg |
| 500 kOhm, 2 pF | 34.2 deg at 10 mA | 43.7 deg |
| 2 MOhm, 1 pF | 36.4 deg at 10 mA | 52.6 deg |
| 1 MOhm, 1 pF | 33.1 deg at 10 mA | 52.5 deg |
| 1 MOhm, 2 pF, xm9c at 24 units | 44.7 deg | not run |
| 1 MOhm, 2 pF, xm9c at 36 units | 47.7 deg | not run |
| 2 MOhm, 1 pF, xm9c at 24 units | 41.2 deg | 52.6 deg |
| 1.5 MOhm, 1.5 pF, xm9c at 24 units | 43.2 deg | 47.7 deg |

A large CZ moves the loop's crossover below the corner at light load but brings it near the main crossover
at 10 uA, which then loses its margin. RZ gives N1 a flat impedance above 1 / (2 pi RZ CZ), which turns the
double integrator at heavy load into a single one. The follower's bias, capped at 3 uA, set the gate pole at
4 to 20 mA. The candidate on the kit's devices had five rhigh segments (2.2 MOhm) and a 1 pF cap_cmim from N1
to VIN, and xm9c at 36 units (9 uA of follower bias from 1.8 mA up). Broken at VG it read 44.2 and 51.1
degrees at tt (10 and 100 mOhm), 44.5 and 52.6 at fast_hot, and 53.0 degrees at the crossing of ff
transistors, 70 C, 1.4 V and bcs passives; broken at FB 51.6 and 51.2 degrees at tt and fast_hot. Its
drawing passed DRC and LVS. A whole `signoff run signoff/schald.toml` on it missed three rows met before:

- light_load_margin, 24.4 degrees at tt and 30.4 at slow_cold from 1 to 10 uA, where the loop through Cc
  crosses below the main crossover once N1 carries more than its own 0.26 pF;
- startup_into_load at slow_cold, where the output settled at 1.18775 V, 0.25 mV below the band, since MG
  must sink the larger follower bias in region C;
- phase_margin and gate_margin at slow_cold had no figure, because no op was found at 10 and 17.8 mA from the
  guesses in 14 attempts, with NZ a guess net. Guesses on every node of the chain, or the chain moved to the
  VIN side of CZ, found every point of a staircase from 7.5 to 20 mA, with up to five attempts a point.

psrr_1k also fell to 21.9 dB at slow_cold and 1.6 V. With 0.5 or 0.7 pF and 2.2 or 4.3 MOhm, and xm9c at 12 or
24 units, light_load_margin at tt still read only 28.0 to 31.8 degrees and the cut at VG 32.7 to 37.4 degrees.

No fixed network at N1 holds both rows. The main loop needs the loop through Cc to cross above its own
crossover, beta gm1 / (2 pi Cc), at 1 uA, and the cut at VG needs it to cross below gm(xmc2) / (2 pi Cc) at
30 uA. From 1 to 30 uA both are set by the 100 nA static tail and hardly move, while that loop's crossover,
gmp Cc / (2 pi Cout C(N1)), grows with gmp, about thirty times from 1 to 30 uA, so gm(xmc2) / (beta gm1)
would have to exceed about a hundred, where it is two. The loop exists only while M8 carries N1 onto VG, so
it goes away only at loads where the follower is off and the second output drives the gate alone. In this
circuit M8 holds the gate from no load (entries 57 to 62), and a hand-off at 30 uA, the bound of the row
handoff_load, would still leave the loop from 30 uA up. The reference design keeps its buffer off below 5 mA
of its 300 mA (Jeon, Guo and Roh, Section II), where this design's second output had a gate pole below the
crossover at 1 mA (doc/design_review.rst, R1).

Region C at slow_cold is a second case. With MG on the gate at 20 mA, M8 off (0.9 nA) and xmc2 at 485 nA, the
loop through Cc, N1, the low catcher and MG crosses near 240 kHz with 22.9 degrees at 10 mOhm (probe on the
candidate). Its phase sits between -177 and -157 degrees from 30 kHz to 300 kHz, a double integrator of VG on
the pass gate and VOUT on 1 uF, and neither the catcher's gain nor the tail moves it: the tail's cap doubled
gave 23.8 degrees, MG at four units 20.5 and xmlk at five units 20.1 (the same probe).

Not fixed. The circuit stays as it was, and the row gate_margin stands in signoff/pending.

## 64. EN low under load

With 60 Ohm on the output, EN low after regulation left the pass device on: 17.5 mA from the supply 300 us
after EN fell, VOUT at 1.010 V and 1.257 V after EN rose again (`signoff sim` of enoff at tt, the circuit of
commit 343e330). With the bias off, N1 falls, M8 conducts from VG, and M18, which sinks 40 times the sensed
current, holds D8 low because MP's sense copy still conducts, so the gate holds MP on through its own sensed
current. xmrdy is too weak to lift VG against it.

A switch in M18's source, off while RDY is low as xmgsw is in MG's, turned the regulator off (0.055, 0.061 and
0.095 uA at tt, slow_cold and fast_hot, the same bench, commit b751091). In the CI run of commit 3bd10a7 one
of the 90 dc runs (tt, sample 12) then stopped with timestep too small 4.96 us into the VIN ramp. The same
deck with that switch's gate on VIN, every mismatch draw unchanged, ran through, so the node between M18 and
its switch, floating while RDY is low, made the power-up stiff, though entry 65 shows that the dc bench's
power-up was fragile anyway. Fix: xmrdn pulls N1 to VIN while RDY is low,
so M8 is off and VG rises, and no node floats. The supply current then read 0.036, 0.035 and 0.076 uA at tt,
slow_cold and fast_hot, and the output after the re-enable rose no higher than the regulated level (the same
bench).

## 65. DC bench power-up on redrawn mismatch samples

Every device added to the netlist changes the mismatch draws of the devices after it. With xmrdn in place of
M18's switch, 2 of the 90 dc runs stopped with timestep too small (slow_cold sample 7 at 7.1 us, fast_hot
sample 27 at 65.6 us, `signoff sim` of dc on 30 samples at each corner, commit e9b5721's circuit). Both decks,
and the stopped tt sample of entry 64, ran through with ngspice's truncation-error factor trtol at 1 instead
of 7, and a tighter abstol of 1e-14 cleared two of the three. Fix: trtol = 1 in the dc bench, which took a
sample from 14 to 26 s. All 90 runs then gave a figure (accuracy_low 1.1838 V at slow_cold, accuracy_high
1.2147 V at fast_hot, the same command).

## 66. An RZ-CZ network on N1 that the sensed current engages, and region C

The mend for the loop of entry 63 gives N1 a series RZ and CZ to VIN only while the load needs it. RZ is a PMOS
whose gate comes from a matched diode carrying twice the sensed current less a 2.5 nA threshold, capped at 15
nA, so RZ is open below about 2.5 uA, falls as the load rises and stays near 2.3 MOhm from about 17 uA up. Each
version below was run with `signoff sim` of the loop deck from 10 uA to 20 mA at 10 mOhm, cut at VG and at FB,
and of looplight from 1 to 10 uA, on copies of the project (schematic, tt).

| Version | At VG | At FB | looplight |
|---|---|---|---|
| circuit before the mend | 14.8 deg at 31.6 uA | 62.0 deg | 49.4 deg |
| CZ 1 pF, threshold 5 nA | 23.7 deg at 10 uA, 36.3 deg at 13 mA | 55.1 deg | 49.2 deg |
| CZ 1 pF, threshold 2.5 nA | 36.5 deg at 13 mA, 57.9 deg or more below 3 mA | 52.9 deg | 49.2 deg |
| the same, RZ's cap at 50 nA (0.55 MOhm) | 30.6 deg at 13 mA | not run | not run |
| CZ 2 pF | 38.4 deg at 13 mA | 45.9 deg | 44.8 deg |
| CZ 3.3 pF | 39.2 deg at 13 mA | not run | not run |
| CZ 2 pF, RZ's cap at 11 nA | 36.4 deg at 13 mA | not run | not run |
| CZ 2 pF, xm9c at 24 units | 43.2 deg at 13 mA | 45.9 deg | 44.8 deg |
| CZ 3.3 pF, xm9c at 24 units | 44.0 deg at 13 mA | not run | not run |

Above 3 mA the margin at VG is set by the follower's gate pole, so xm9c went to 24 units, 6 uA of follower
bias. With it the start-up into 60 Ohm at slow_cold took 308.4 us, because MG must sink the larger bias in
region C, and xmlst at 20 instead of 12 times the catcher's diode, which fades that bias there, brought it back
to 295.2 us (startload bench, slow_cold). That version, CZ 2 pF with both changes, read 43.2 and 49.5 deg at VG
at tt (10 and 100 mOhm) and 43.0 and 50.9 deg at fast_hot. A whole `signoff run signoff/schald.toml` on it
kept every row met before, but the dc bench stopped with timestep too small in tt sample 13 on the ramp from no
load to 10 uA at 1.4 V. Saved nodes showed PZ falling from 1.39 to 1.24 V in 60 us as the diode took its first
current, a node of a few femtofarads between two saturated sources, and NZ 0.4 V below VIN, where it had
floated while RZ was open. A 1 pF cap_cmim from PZ to VIN let the same sample run through. This is the circuit.

Region C at slow_cold is not mended. There MG holds the gate, N1 sits on the low clamp 40 mV above N2, and the
loop through Cc, xmc2, N1 and the catcher crosses near 190 kHz, well above gm(xmc2)/(2 pi Cc) at 34 kHz, with
VG on the pass gate and VOUT on 1 uF as two integrations (probe of the gate cut at 10 mA, slow_cold). The network on
N1 cannot act there, since N1 is held by xmlc's source, and the cut at VG read 18.4 deg at 20 mA. Three RC
networks on VG (ideal R and C to VIN on the core's side of the cut) gave 11.1, 25.2 and 23.0 deg at 20 mA with
10 kOhm and 20 pF, 100 kOhm and 20 pF, and 300 kOhm and 50 pF (the same bench from 3 to 20 mA, slow_cold).

A folding current that follows the load mended region C on the loop deck but was not kept. xmfa drew a tenth of
the sensed current from N2 through xmc2, 1 uA at 20 mA, and a matched copy returned the same current into N1's
cascode through a PMOS diode and mirror (xmfb, xmfp, xmfq). The loop deck read as follows.

| Version | At VG | At FB | looplight | At VG, slow_cold, 3 to 20 mA |
|---|---|---|---|---|
| CZ 2 pF, xm9c at 24 units, NMOS 1/2 um, PMOS 10/2 um | 83.0 deg (73.7 at fast_hot) | 46.8 deg | 45.9 deg | 58.9 deg |
| CZ 2 pF, xm9c at 12 units, NMOS 4/8 um, PMOS 20/4 um | 82.7 deg | 45.7 deg | 44.8 deg at 1 uA | 63.8 deg |
| CZ 1 pF, xm9c at 12 units, NMOS 4/8 um, PMOS 20/4 um | 65.9 deg | 52.2 deg | 44.8 deg at 1 uA | 63.8 deg |
| CZ 1 pF, xm9c at 12 units, NMOS 2/4 um, PMOS 10/2 um | 67.4 deg | 52.3 deg | 49.4 deg | not run |
| CZ 1 pF, xm9c at 12 units, NMOS 1/2 um, PMOS 10/2 um | 64.4 deg | 53.5 deg | 49.1 deg | not run |

On the drawn core the fourth version moved the OTA's offset to 5.7, 6.5 and 5.4 mV below VREF at 20 mA at tt,
slow_cold and fast_hot, against the core row's 3.5 mV (`signoff run signoff/core.toml`). At 20 mA N2 falls to
79 mV, so xmfa works in triode and drew 0.67 uA while its copy returned 0.79 uA (operating point at tt,
schematic). A cascode xmfc on NCAS in xmfb's drain gives the copy a low VDS as well, and its width sets how
low. The worst offsets from no load to 20 mA, in mV, on the drawn core:

| xmfc | tt | slow_cold | fast_hot |
|---|---|---|---|
| none | -5.71 | -6.52 | -5.41 |
| 12 um | 7.07 | 9.67 | 2.06 |
| 24 um | 3.86 | 5.89 | 1.88 |
| 40 um | 1.98 | 3.58 | 1.88 |
| 80 um | -0.62 | -2.16 | -2.25 |

With 80 um the core row passed at every corner, and the extracted core no longer cycled at slow_cold and 20
mA. A whole `signoff run signoff/schald.toml` on that version lost three rows met before: phase_margin read 0
deg at tt and 10 mOhm and missed at four of its six points, accuracy_high read 1.2557 V at slow_cold (mean
plus 3 sigma of 30 samples), and psrr_1k missed at six of twelve points (25.6 dB at slow_cold and 1.6 V).
offset_handoff read 0 deg in 9 of 10 samples, and gate_margin 33.5 deg at slow_cold and 100 mOhm. A reading
of 0 deg is the loop's sign turned at low frequency. That fits the loop that the sensed current closes through
this pair, which was not cut at its own break. A rising load current pulls N2 through xmfa, which lowers N1 and
VG and raises the current further, while the return through xmfq pushes N1 back up. In triode xmfa's share
grows more slowly than the copy's, so the sum is negative while the offset is left, and the cascode that nulls
the offset also levels the two slopes or turns the sum positive. The folding current stays out of the circuit until its
sink and return both work from a saturated VDS, which needs N2 raised at heavy load.
