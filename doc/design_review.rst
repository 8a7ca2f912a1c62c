=====================
Schald design review
=====================

1. Method
=========

The plan was reviewed before the first circuit was sized, by readers who had only the specification and the
plan, and again on a later reading of the plan. Each finding below is a concrete failing case. The table gives
its severity, the fix that went into the design and the bench or run that covers it. A covering run marked as
open has not yet shown the fix, and its row stands in signoff/pending.

2. Findings on the first plan
=============================

The findings R1 to R14 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, 0.1 to 1 mA: the gate pole of the second output sat below the crossover, margin under 10 degrees at 1 mA
     - blocks phase_margin
     - hand-off moved to light load; follower bias taken from the sensed current
     - loop bench, 8 points a decade (open at slow_cold and fast_hot)
   * - R2
     - ss, 0 C, 1.4 and 1.6 V, above 50 uA: the follower cannot pull the gate below about 0.8 V
     - blocks phase_margin, undershoot
     - region C on the sink and push, follower in its own NWell, drain limit from the sensed current
     - loop and step at slow_cold (open)
   * - R3
     - slow_cold, 1.6 V, 10 mA: gate between VIN and ground references, PSRR 22 to 35 dB
     - blocks psrr_1k
     - ground-side devices on VG cascoded, RO2 to VIN
     - psrr bench at 1.6 V
   * - R4
     - tt, 0 to 1 mA: gain of 13 from FB to VG gave 46 mV of error
     - blocks accuracy rows
     - RO2 of 4.3 MOhm to VIN and a second output of 300 nA at rest; A2 itself has not been measured
     - dc bench with 0, 10 and 50 uA, function bench
   * - R5
     - tt, VIN 1.4 to 2.0 V: hand-off load moved twelvefold with line
     - degrades margin
     - hand-off set by the sensed current through the follower bias
     - loop bench at each corner's VIN, hand-off sweep
   * - R6
     - accuracy rows, 30 samples: narrow divider and short second-output mirrors spent the budget
     - blocks accuracy rows
     - divider 2 um wide, pair 200 um2 a side, mirrors of 4 um length
     - dc bench, 30 samples a corner
   * - R7
     - slow_cold, 1.4 V, 20 mA: sense device starved of VSD, sense ratio fell fourfold
     - degrades overshoot
     - sense drain held at VOUT by a wide common-gate stage, tail capped at 1.5 uA
     - sense ratio run of the pass cell, plain ngspice on the schematic during its design (0.0 percent error at 20 mA and slow_cold)
   * - R8
     - 20 to 1 mA at tt and slow_cold: push fell with the pass current, 48 to 100 mV overshoot
     - blocks overshoot
     - push scaled with the tail, release sink on FB about 14 mV high
     - step bench
   * - R9
     - 20 to 1 mA: without a sink VOUT falls at 1 mV/us and misses 30 us settling
     - blocks settling_fall
     - release sink; band and overshoot from the settled final value, settling at the last exit
     - step bench
   * - R10
     - every corner, VIN ramp: free gate passes 0.3 A at start-up
     - blocks startup rows
     - gate held at VIN until RDY, follower bias braking the pass device, N2 clamp
     - startup bench (startup_time open at tt)
   * - R11
     - ff, 70 C, no load: pass leakage near the divider current
     - degrades accuracy_high
     - leakage 27.7 nA in the device-table run (scripts/devtables.py, one pass-array transistor model run), a tenth of the estimate; release sink also fires on a high FB
     - device tables, dc bench at fast_hot
   * - R12
     - crossing misnamed as ff at 0 C
     - documentation
     - crossings are ss at 0 C and 2.0 V, ff at 70 C and 1.4 V, and passives against transistors
     - crossing runs (not built yet)
   * - R13
     - any DC or AC deck: a failed operating point reads as a pass
     - hidden failure
     - every DC and AC bench prints VOUT and the bias current and withholds its figures when either is off
     - prints in every dc, psrr and loop log
   * - R14
     - iq at tt: averaging during the 10 to 20 ms settling reads 0.4 to 0.8 uA off
     - degrades margin
     - capacitor starts at 1.2 V, average only where C dVOUT/dt is below 25 nA
     - iq bench

3. Cases from the second reading
================================

The following cases were found by reading the plan a second time. Each was checked against the circuit as it
stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - tt, 10 uA: without its own bias M8 still conducts whenever N1 is low, so offset between the two outputs
       sets the hand-off
     - degrades margin
     - M8's drain current is limited to 40 times the sensed current, so it cannot hold the gate below the
       hand-off; N1 rests high at no load
     - offset_handoff row, loop from 10 uA to 1 mA at tt with 10 mismatch samples (open)
   * - S2
     - 60 Ohm load, EN toggled at steady VIN: a 5 to 10 mA start-up limit with no end holds VOUT down
     - blocks the function at full load
     - no start-up limit is built; the limit is 2000 VREF / R, 38 to 75 mA over the corners, at all times
     - startup_into_load row at every corner (open at slow_cold)
   * - S3
     - ss, 0 C, 1.6 V, 1 to 20 mA: the change from region B to C is covered by no loop or step run
     - blocks phase_margin
     - none yet
     - regionbc rows of the step bench; the loop across the change is `make regionbc` (open)

4. Findings on the first circuit
================================

The first circuit was run through its own benches at tt and its netlists were read. The findings M1 to M6 are
listed in the following table. The covering runs are the CI sign-off run named in the README (commit
f974210, schematic) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - tt, 1.4 V, 20 mA, mismatch: VOUT 1.14 to 1.15 V, one sample 0.92 V; slow_cold loses regulation above 2.4 mA
     - blocks accuracy_low, undershoot, settling_rise, psrr_1k, function
     - class-AB gate drive with a low catcher into MG (gain 80, its enable switch in MG's source) and a high
       catcher push, and an active N2 clamp for the recovery after a short (doc/failures.md, entries 13 to 16,
       21, 23 and 24)
     - CI run of f974210: function 9.4 mV at slow_cold, undershoot at most 42.3 mV, settling_rise at most
       15.5 us; the accuracy rows are still not measured (open)
   * - M2
     - iq, loop, psrr and dc tie RDY to VIN with a source
     - blocks every DC and AC figure
     - no bench drives an inner node; the iq, psrr and loop benches take their first guesses from the end
       of a 5 ms power-up (benches/guess.inc, guess.ctl), the loop bench then from its own load sweep, and
       the step, limit, short and start-up benches begin with a power-up transient
     - every bench, run as built. With guesses on the enable nets as well, the loop bench finds every load
       point at every corner in the CI run of f974210; the psrr bench's op at slow_cold and 1.6 V and the dc
       bench's no-load op are still off (open)
   * - M3
     - loop at tt: false operating points at 133 and 178 uA (VOUT 1.486 V)
     - blocks phase_margin
     - every load point is judged on VOUT, RDY and bias, and each ac is checked against its own operating
       point
     - phase_margin in the CI run of f974210: 44.09 to 48.64 degrees over the three corners
   * - M4
     - README figures that the landed commit did not give
     - misleads the user
     - the README table is copied from the named run's table
     - README against the CI run's table
   * - M5
     - one sample of 30 at tt held VOUT at 0.92 to 1.08 V at 20 mA; limit devices of 1 to 2 um2
     - blocks accuracy_low, function
     - limit from VREF across rhigh with 16 to 40 um2 matched devices, on both sense paths
     - short rows at every corner; ilim rows at tt in CI (45.5 to 53.8 mA); `signoff sim` gave 31.2 to 40.8 mA
       at slow_cold and 67.3 to 78.8 mA at fast_hot, not yet in CI (open)
   * - M6
     - CI took 73 minutes
     - blocks CI
     - one instance for the pass array and its cascode, exact guesses in the loop bench, early stops in the
       loop and dc benches once the no-load point is off
     - the CI log's duration per configuration

5. Findings of the second review
================================

The findings R15 to R18 are listed in the following table, with the same covering run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - slow_cold or tt, 1.4 V, 20 mA: region C needs a standing imbalance of the pair, 15 mV at VOUT with 3 uA
       of follower bias left on
     - blocks accuracy_low, function
     - the low catcher's current takes over the follower bias diode's current (12 times). In the first cut
       without it VOUT fell to 1.177 V at 20 mA, and with it 1.191 to 1.194 V (scratch transient)
     - function in the CI run of f974210 (9.4 mV at slow_cold); accuracy_low not measured (open)
   * - R16
     - the decks withheld figures beyond 1 %, so working but inaccurate samples were not measured
     - blocks phase_margin, psrr_1k, accuracy rows
     - figures are withheld only when the bias is below 10 nA, RDY is below VIN/2 or VOUT is more than 5 %
       off
     - dc, loop, psrr, iq and step benches; accuracy rows still unmeasured where the no-load point is off
       (open)
   * - R17
     - a limit from the beta multiplier spreads 2.5 to 1 and falls to 24 to 28 mA at slow_cold
     - blocks start-up into load and short
     - limit 2000 VREF / R
     - short rows at every corner, ilim_low and ilim_high with 30 samples
   * - R18
     - the tt budget allowed 13 mV against the 12 mV of function_typical
     - blocks function_typical
     - tt budget kept apart at 10 mV
     - function_typical at tt

6. Start-up after the second review
===================================

The plan's start-up item (Cc's charge on N2 removed within 50 us of VOUT reaching 1.1 V) is met by not
leaving the charge there: a soft start on the OTA's reference side makes FB follow a ramp, so the loop
never slews and N2 stays at its working point (spice/schald_softstart.sp, doc/failures.md entry 20). The
covering run is the CI sign-off run of commit 2952928 (schematic): startup_time 140, 196.2 and 251.2 us at
fast_hot, tt and slow_cold, startup_peak at most 1.217 V, function_typical 10.17 mV. After a short the
soft start does not act; the active N2 clamp (entry 23) takes Cc's current instead, and the recovery at
slow_cold is 128.7 us in the CI run of f974210, where startup_time reads at most 240.4 us and
startup_into_load at most 278.6 us.

7. Findings on the class-AB circuit
===================================

The class-AB circuit was run through a clean-clone CI, `make crossings`, the loop bench and constant-load
and transient decks, and its netlists were read. The findings on its stability (M7, M8) and the fourth
reading's cases on them (R19, R22, R23) are listed in the following table. M9 to M13, R20 and R21, on PSRR
in region C, the no-load balance and accuracy, follow in section 10. The covering runs are the CI sign-off
run named in the README (commit 056f48c, schematic) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M7
     - constant load after a power-up: VG 33 to 196 mV peak to peak at 100 uA and 1 mA at every corner
       (470 kHz at 1 mA), and about 33 mV at 3 uA at tt and slow_cold
     - blocks stability, settling_fall
     - 1.2 of the 1.4 x sensed current reaches the tail through a 5 kHz low-pass (xmsa) and 0.2 x stays
       direct (xmsf); a 0.5 uA floor under M8's drain limit (xm18f), so that M8 can bring the gate down
       after MP was off (doc/failures.md, entries 30 to 34)
     - no_cycle at every corner and load; settling_fall at every corner
   * - M8
     - the loop bench read 59 degrees at 1 mA at tt while the gate cycled at 470 kHz
     - misleads the stability row
     - each inner loop measured at its own break (section 8), and the quiet bench as the proof
     - section 8; no_cycle
   * - R19
     - the adaptive tail's loop through N1, about 15 dB from 30 kHz to 1 MHz; measured 26.7 dB at 1 mA
       with -62.7 degrees at its 935 kHz crossing (tt, `make innerloops` on commit b85b9e8)
     - blocks stability
     - as M7
     - section 8, rows adaptive_tail and tail_direct; no_cycle at 100 uA and 1 mA
   * - R22
     - the low catcher's positive loop through M8's gate capacitance, and M18's drain limit near 1 at
       slow_cold with no load
     - blocks stability at the change from B to C
     - k_eff kept at 80 plus the follower-bias cut; M18's loop is broken by its floor, since the limit no
       longer binds at no load. The catcher loop, cut at MG's gate, crosses 0 dB at slow_cold with 37.5
       degrees at 20 mA (MG at 5 and 6 units gave 41.3 and 39.8 degrees), short of the 45 degrees the plan
       asks of a negative inner loop (open)
     - section 8, rows low_catcher_mg and drain_limit; no_cycle at slow_cold
   * - R23
     - quiet and dc benches shorter than the no-load loop (about 9 ms)
     - reads settling as ripple
     - the quiet bench waits five and watches three of each load's slowest time constants (20 ms at no
       load, measured at fast_hot), judges settling by C dVOUT/dt below 25 nA and reads the gate about its
       trend line; the dc bench judges each of its twelve points the same way (section 10)
     - the quiet bench's logs in the CI run; `make quiet-samples` (section 9)

8. Inner loops
==============

Each inner loop of the plan's table (Schald architecture, section 4.1) was cut at one device terminal by
`make innerloops` and measured by Tian's two injections there, with the operating point of the closed
regulator at the load, on commit 7997893 (schematic). T is the return ratio, positive at DC for negative
feedback. A negative inner loop needs 45 degrees at its own crossover, or a gain below 0 dB above the main
loop's crossover, and a positive one a gain below 0 dB at every frequency. The tables give the peak of |T|
from 1 Hz to 100 MHz in dB, and for each loop that crosses 0 dB the falling crossing with its phase margin.
Every inner loop's gain at DC lies below -80 dB, because the closed main loop holds the sensed current
there, so a loop's sign is read from its phase at the peak.
The breaks are the gates of xmsa (adaptive_tail, the low-passed sense), xmsf (tail_direct), xm9n
(follower_bias), xm18 (drain_limit), xmhl (high_cap), xmg (low_catcher_mg, MGD), xmlst (low_catcher_p9,
LCD), xmrel (release), xmua and xmub (limit_a, limit_b), xmdc (n2_clamp) and xm1 (main_fb, the main loop
at the pair's FB gate, for reference). Below -80 dB a loop is taken as open.

The loops at tt are given in the following table.

.. list-table::
   :header-rows: 1

   * - Loop
     - 0
     - 3 uA
     - 10 uA
     - 100 uA
     - 1 mA
     - 10 mA
     - 20 mA
   * - adaptive_tail
     - -48.5
     - -7.5
     - 0.0 (4.3 kHz, 138 deg)
     - 2.5 (17.8 kHz, 110 deg)
     - -8.8
     - -34.5
     - -49.5
   * - tail_direct
     - -64.3
     - -25.2
     - -9.1
     - 11.6 (45.5 kHz, 78 deg)
     - 7.8 (112 kHz, 122 deg)
     - -17.1
     - -30.3
   * - follower_bias
     - -23.2
     - -10.9
     - -5.8
     - -3.0
     - -10.4
     - -21.2
     - -24.8
   * - drain_limit
     - -73.3
     - -71.9
     - -58.5
     - -48.6
     - -41.8
     - -45.7
     - -52.1
   * - high_cap
     - -4.6
     - -107.7
     - -107.1
     - -102.8
     - -98.7
     - -111.4
     - -118.2
   * - low_catcher_mg
     - -113.1
     - -116.9
     - -117.2
     - -116.3
     - -116.0
     - -116.3
     - -91.1
   * - low_catcher_p9
     - -102.8
     - -102.8
     - -101.6
     - -102.7
     - -100.6
     - -100.8
     - -94.3
   * - release
     - -138.4
     - -157.6
     - -147.5
     - -133.9
     - -119.1
     - -111.4
     - -108.2
   * - limit_a
     - -42.5
     - -42.5
     - -42.6
     - -43.5
     - -45.1
     - -46.8
     - -46.9
   * - limit_b
     - -42.5
     - -42.5
     - -42.6
     - -43.5
     - -45.1
     - -46.8
     - -46.9
   * - n2_clamp
     - -37.7
     - -37.7
     - -37.7
     - -37.8
     - -37.9
     - -37.9
     - -37.9
   * - main_fb
     - 18.2 (8.14 Hz, 93 deg)
     - 63.7 (844 Hz, 54 deg)
     - 64.7 (1.01 kHz, 63 deg)
     - 68.8 (1.75 kHz, 63 deg)
     - 77.2 (7.63 kHz, 84 deg)
     - 73.7 (25 kHz, 94 deg)
     - 73.5 (26 kHz, 94 deg)

The loops at slow_cold are given in the following table.

.. list-table::
   :header-rows: 1

   * - Loop
     - 0
     - 3 uA
     - 10 uA
     - 100 uA
     - 1 mA
     - 10 mA
     - 20 mA
   * - adaptive_tail
     - off
     - -4.9
     - 0.4 (5.06 kHz, 116 deg)
     - -0.0
     - -17.2
     - -38.7
     - -47.4
   * - tail_direct
     - off
     - -19.7
     - -4.2
     - 4.1 (38.2 kHz, 110 deg, see below)
     - -8.6
     - -17.8
     - -24.9
   * - follower_bias
     - off
     - -22.7
     - -9.3
     - -6.6
     - -4.3
     - -12.6
     - -16.1
   * - drain_limit
     - off
     - -65.8
     - -58.9
     - -45.8
     - -51.7
     - -63.0
     - -64.6
   * - high_cap
     - off
     - -108.1
     - off
     - -102.3
     - -103.3
     - -122.5
     - -129.0
   * - low_catcher_mg
     - off
     - -86.2
     - off
     - -32.4
     - -2.6
     - 19.7 (186 kHz, 50 deg)
     - 23.4 (228 kHz, 38 deg)
   * - low_catcher_p9
     - off
     - -88.7
     - off
     - -35.5
     - -7.0
     - 12.7 (182 kHz, 65 deg)
     - 16.5 (227 kHz, 50 deg)
   * - release
     - off
     - -156.8
     - off
     - -132.4
     - -126.1
     - -113.0
     - -108.3
   * - limit_a
     - off
     - -42.8
     - off
     - -43.9
     - -45.7
     - -45.7
     - -43.1
   * - limit_b
     - off
     - -42.8
     - off
     - -43.9
     - -45.7
     - -45.7
     - -43.1
   * - n2_clamp
     - off
     - -38.1
     - -38.1
     - -38.1
     - -38.2
     - -38.2
     - -38.2
   * - main_fb
     - off
     - 60.9 (703 Hz, 68 deg)
     - 61.5 (754 Hz, 65 deg)
     - 65.8 (1.43 kHz, 67 deg)
     - 55.0 (6.37 kHz, 82 deg)
     - 74.7 (18 kHz, 96 deg)
     - 74.1 (18.3 kHz, 96 deg)

The loops at fast_hot are given in the following table.

.. list-table::
   :header-rows: 1

   * - Loop
     - 0
     - 3 uA
     - 10 uA
     - 100 uA
     - 1 mA
     - 10 mA
     - 20 mA
   * - adaptive_tail
     - -44.2
     - -36.6
     - -17.4
     - 3.8 (25 kHz, 87 deg)
     - -4.1
     - -22.9
     - -38.4
   * - tail_direct
     - -60.0
     - -52.4
     - -29.3
     - 8.1 (46 kHz, 78 deg)
     - 8.9 (140 kHz, 112 deg)
     - -8.1
     - -22.8
   * - follower_bias
     - -34.2
     - -20.0
     - -11.8
     - 2.9 (58.4 kHz, 137 deg)
     - -9.5
     - -18.0
     - -23.3
   * - drain_limit
     - -69.7
     - -60.6
     - -62.4
     - -55.2
     - -41.9
     - -43.7
     - -47.1
   * - high_cap
     - -16.7
     - -2.7
     - -16.2
     - -103.3
     - -98.7
     - -108.7
     - -115.1
   * - low_catcher_mg
     - -98.6
     - -97.3
     - -103.3
     - -116.1
     - -119.6
     - -119.5
     - -116.8
   * - low_catcher_p9
     - -98.6
     - -97.4
     - -102.5
     - -102.4
     - -101.8
     - -100.1
     - -99.4
   * - release
     - -63.5
     - -109.1
     - -132.8
     - -134.9
     - -120.5
     - -112.3
     - -110.2
   * - limit_a
     - -42.4
     - -42.4
     - -42.4
     - -43.2
     - -45.2
     - -46.6
     - -47.0
   * - limit_b
     - -42.4
     - -42.4
     - -42.4
     - -43.2
     - -45.2
     - -46.6
     - -47.0
   * - n2_clamp
     - -37.5
     - -37.5
     - -37.5
     - -37.6
     - -37.7
     - -37.8
     - -37.8
   * - main_fb
     - 11.9 (3.94 Hz, 92 deg)
     - 28.7 (30.5 Hz, 92 deg)
     - 45.5 (319 Hz, 92 deg)
     - 66.0 (2.2 kHz, 61 deg)
     - 76.4 (8.05 kHz, 77 deg)
     - 73.4 (37.2 kHz, 91 deg)
     - 74.3 (42.1 kHz, 92 deg)

The tail, follower-bias and tail-direct loops cross 0 dB with 78 degrees or more at every corner, and every
positive loop (drain_limit, limit_a, limit_b, n2_clamp) stays below 0 dB at every frequency. The low catcher's
cuts are the exception. At slow_cold, 10 and 20 mA, region C, the cut at MG's gate also opens the main loop's
path through the catcher, and crosses at 186 and 228 kHz with 49.6 and 37.5 degrees, and the cut at xmlst's
gate crosses with 64.8 and 49.8 degrees. The 37.5 degrees at 20 mA fall short of 45 degrees (pending row
catcher_margin); the quiet bench holds the gate still there. On commit d259383, after the changes of section
10, the cut at MG's gate at slow_cold crossed with 50.6 degrees at 10 mA and 39.2 degrees at 20 mA (`python3
scripts/innerloops.py --corner slow_cold`, that loop and four others; the run was stopped after the low
catcher's loads), and the tables above were not rerun. For tail_direct at slow_cold and 100 uA the tool
reads -251 degrees, because its phase is unwrapped from 1 Hz, where |T| is -117 dB and the phase is noise; the
phase of T at the 38.2 kHz crossing is -69 degrees, 110 degrees from 180. The main loop at FB crosses with 54
to 94 degrees at tt, 65 to 96 at slow_cold and 61 to 92 at fast_hot over the loads of the tables. At slow_cold
the operating point fell to the bias core's off state at no load for every cut, and at 10 uA for high_cap,
low_catcher_mg, low_catcher_p9, release, limit_a and limit_b, so those cells read off and were not measured.
The quiet bench holds the gate still at both loads there.

9. Light loads on mismatch samples
==================================

`make quiet-samples` runs the quiet bench at no load and 10 uA on 10 fixed-seed mismatch samples at tt and
slow_cold (40 runs). On commit e18e1b3 (schematic) every run gave a value and every gate held still: the
largest ripple about the trend was 0.131 mV (tt, no load, sample 8). The same runs put the no-load output
between 1.178 and 1.221 V at tt (sigma 13.3 mV) and between 1.177 and 1.209 V at slow_cold (sigma 8.4 mV).

On commit 5fc4a04, whose circuit is that of d259383 with the rest balance of section 10 and the larger folding
sinks and load mirror, every run again gave a value and every gate held still, within 4.6e-5 mV peak to peak
(tt, no load, sample 8). The no-load output lay between 1.190 and 1.204 V at tt (sigma 3.7 mV) and between
1.190 and 1.204 V at slow_cold (sigma 3.9 mV).

10. PSRR in region C, the no-load balance and accuracy
======================================================

The findings M9 to M13 and the fourth reading's R20 and R21 are listed in the following table. Figures come
from the schematic, and the covering runs are `signoff sim` on commit d259383 or the runs named in the row; the
CI sign-off run named in the README repeats every row of the configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M9
     - slow_cold, 1.6 V, 10 mA, region C: 30.3 dB at 1 kHz, and no CI figure, since the bench's op fell to
       the bias core's off state
     - blocks psrr_1k
     - the psrr bench takes 10 mV sines on VIN after a power-up and projects VIN and VOUT on whole periods
       (1 kHz and 1 MHz), so every corner gives a figure. The rejection itself is not repaired: five
       attempts (doc/failures.md, entries 40 to 44) reached at most 37.4 dB (open)
     - psrr_1k at every corner; the terms in the table below
   * - R20
     - the gate already follows VIN in region C, so referring it to VIN gains nothing; MP's gds is left
     - blocks psrr_1k
     - both terms measured: the loop gain at 1 kHz (loop bench) and the open-loop rejection (psrrterms, FB
       held after the power-up, with a and gmp and gds of MP); see the table below (open)
     - psrrterms at slow_cold and at the crossings
   * - M10
     - fast_hot, 2.0 V, no load: VOUT 1.242 V in DC and 1.255 V after 160 ms, above 1.236 V
     - blocks accuracy_high
     - the rest balance of R21; the no-load output then reads 1.2024 V at fast_hot, 1.2001 V at tt and
       1.2000 V at slow_cold (quiet bench)
     - accuracy_high at fast_hot: 1.2144 V, mean plus 3 sigma of 30 samples (dc bench)
   * - R21
     - the second output's fixed 125 nA sink against RO2's (VIN - VG)/RO2 left the pair steered at fast_hot
     - blocks accuracy_high
     - no fixed sink; RO2 returned to VR, a PMOS diode of MP's length and 4 um fingers (924 um) at MP's no-load
       current density (50 nA); the high catcher's clamp reference taken from VR, with a one-unit clamp against
       a two-unit diode, so N1's high clamp lies above its no-load level and M8 takes the second output's
       surplus (entries 38 and 39)
     - `make handoff` at three corners (table below); accuracy_high
   * - M11
     - figures hung on fragile operating points: dc skipped its sweeps, psrr gave no figure at slow_cold and
       1.6 V, and benches/guess.inc named 61 nets of the schematic hierarchy
     - blocks the accuracy rows, psrr_1k
     - iq, dc and psrr run as transients with no op (the dc bench ramps line and load through twelve points,
       each settled by C dVOUT/dt below 25 nA twice in a row); only the loop bench keeps ops, its guesses on
       the 47 nets of benches/guess.nets that the drawn core keeps; a missing guess net or a power-up that
       stops early withholds the figure (entries 45 to 51)
     - every sample of the accuracy rows measured at every corner; tests/test_guesses.py
   * - M12
     - `make crossings` at ss, 0 C, 2.0 V, wcs: function 63.6 mV at 1 mA
     - blocks function at a crossing
     - the crossings rerun on this circuit (doc/crossings.md, section 3)
     - doc/crossings.md
   * - M13
     - 27 of 30 function samples at tt and 1.4 V gave 8.4 mV sigma at no load, about 25 mV at 3 sigma, and 3
       stopped with timestep too small in the power-up
     - blocks the accuracy rows
     - each group's share from `make mismatch` (doc/mismatch.md): the folding sinks carried 72 to 84 % of
       the variance and the load mirror 10 to 22 %; both, with the devices that copy them, went to four times
       their area (entry 52); the power-up is paced to 200 ns steps through 500 us
     - doc/mismatch.md, section 5: 3.62 mV sigma at no load, 10.9 mV at 3 sigma; the accuracy rows

The rejection at 1 kHz splits into the loop gain T and the open-loop rejection G, the VIN to VOUT ratio with
the loop open, which is set by |gmp (1 - a) + gds| |Zout|. The table gives both at 10 mA. T at slow_cold and
1.6 V comes from the loop bench (24.4 dB, -87 degrees); at the crossings T is the psrr bench's figure less G.
G comes from psrrterms. The loop bench gave the same 24.4 dB at 10 mA on commit 6af591d, before this
section's changes, and on d259383. The first row's G and PSRR come from commits a62e703 and 5b9e2e8, whose
region C gate drive is that of 6af591d; the second row's G from commit 4cc691c and its PSRR from the CI run,
on the circuit of d259383; the crossings' rows from `make crossings` on d259383 (doc/crossings.md).

.. list-table::
   :header-rows: 1

   * - Case
     - VIN
     - Region
     - a, in phase and quadrature
     - gds / gmp
     - G (dB)
     - T at 1 kHz (dB)
     - PSRR (dB)
   * - slow_cold, before
     - 1.6 V
     - C
     - 0.972, 0.047
     - 0.0128
     - 5.9
     - 24.4
     - 30.3
   * - slow_cold, this circuit
     - 1.6 V
     - C
     - 0.970, 0.049
     - 0.0128
     - 5.4
     - 24.4
     - 29.9
   * - slow_cold, attempt of entry 42
     - 1.6 V
     - C
     - 0.960, 0.058
     - 0.0128
     - 3.8
     - 33.6 (PSRR less G)
     - 37.4
   * - ss, 0 C, wcs (ss_cold_2v0)
     - 2.0 V
     - B
     - 1.0056, -0.0003
     - 0.0065
     - 41.8
     - 24.7
     - 66.5
   * - ss, 0 C, bcs (ss_cold_bcs)
     - 1.6 V
     - C
     - 0.956, 0.066
     - 0.0128
     - 2.9
     - 30.1
     - 32.9
   * - ff, 70 C, bcs (ff_hot_1v4)
     - 1.6 V
     - B
     - 1.0134, 0.0002
     - 0.0148
     - 39.0
     - 31.1
     - 70.1
   * - ff, 70 C, wcs (ff_hot_wcs)
     - 2.0 V
     - B
     - 1.0061, -0.0005
     - 0.0068
     - 43.5
     - 25.8
     - 69.4

In region B the follower ties VG to N1, and the gate over-follows VIN by close to gds/gmp, so G reaches 39 to
44 dB. In region C the gate is held by MG's current and follows VIN by only 0.96 to 0.97, so G is 3 to 6 dB
and the loop gain alone, about 24 to 30 dB, sets the figure. Twenty more decibels of loop gain at 1 kHz would
put the crossover near 170 kHz against region C's gate pole near 290 kHz, and the tail ten times larger that
was tried lost an inner loop's damping (entry 44). psrr_1k at slow_cold and 1.6 V stays open in
signoff/pending.

`make handoff` gives the currents of the gate's drivers after a power-up at each load, averaged over the last
time constant. The table gives M8's current and the second output's net push (push less sink) at three loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - VOUT (V)
     - M8 (nA)
     - Second output, net push (nA)
     - MG (nA)
   * - tt
     - 0
     - 1.2000
     - 47
     - 46
     - 0.003
   * - tt
     - 10 uA
     - 1.2000
     - 97
     - 46
     - 0.02
   * - tt
     - 1 mA
     - 1.1999
     - 1568
     - 70
     - 0.07
   * - slow_cold
     - 0
     - 1.2000
     - 38
     - 36
     - 0.002
   * - slow_cold
     - 10 uA
     - 1.2000
     - 82
     - 37
     - 0.03
   * - slow_cold
     - 1 mA
     - 1.1973
     - 418
     - 32
     - 502
   * - fast_hot
     - 0
     - 1.2024
     - 72
     - 63
     - 0.10
   * - fast_hot
     - 10 uA
     - 1.2011
     - 127
     - 63
     - 0.10
   * - fast_hot
     - 1 mA
     - 1.2000
     - 1921
     - 95
     - 0.13

At every corner M8 carries more than the second output's net push from no load up, so the hand-off lies at no
load and is set by current: the second output's push exceeds its sink by 36 to 63 nA at rest (the copies'
ratio error), and M8 takes that surplus through the floor under its drain limit with the pair balanced. The
table comes from `make handoff` on commit d573794 (schematic, each load after its own power-up, means over the
last time constant). At slow_cold the low catcher's MG joins at 100 uA and carries more than M8 at 1 mA, the
start of region C at 1.4 V.

11. The drawn core
==================

The core is drawn from its schematic by layout/core.py on the kit's PCells and checked by signoff/core.toml:
the kit's KLayout DRC, Magic's LVS against spice/schald_core.sp, and extraction for capacitance only. The
kit's deck holds the latch-up rule LU.b and the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), so
the script places ties and spaces by construction and no second checker of them is written. The findings on
the drawn core are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A unit of a matched mirror drawn on the wrong side, for example one unit of the high catcher's output
       on its diode (the catcher's gain falls from 20 to 9.5)
     - weakens the gate's push after a falling load
     - every unit is one kit device, so LVS sees the changed widths
     - planted fault tests/faults/catcher_unit_on_diode.patch, caught by LVS of signoff/core.toml
   * - L2
     - Magic's extraction gives one transistor a finger, 721 in all, and every regulator bench slows with them
     - blocks CI's 30 minutes
     - layout/merge.py joins fingers and units into one device each, with summed widths and junction areas
     - pex of both configurations, which compares the merged netlist with the schematic and Magic's capacitance
   * - L3
     - slow_cold, 20 mA: with the drawn finger counts the regulator falls into a 160 kHz cycle between the two
       catchers, on the extracted core and on the schematic alike
     - blocks no_cycle at slow_cold
     - none yet; the regulator's rows run on the schematic core with single fingers
     - core_offset row at slow_cold and the pending row extracted_regulator (open)

12. The hand-off as specified
=============================

The fourth review of the circuit found that the follower holds the gate from no load (M14), and the fifth
review of the plan put every driver of VG but the second output behind a bound of the sensed current less a
threshold (R24, R25, R28). Entries 57 to 60 of doc/failures.md built that bound and showed that a follower
let in through its drain limit snaps on at any threshold and ends in a relaxation cycle (R29). The candidate
of entries 61 and 62 lets M8 in through its gate instead: RO2 returns to a replica of the gate at 8 uA, so
below that load the second output must push and N1 rests on the high clamp. It holds the hand-off rows and
every quiet point at three corners, but on mismatch samples the second output's copies spread the no-load
output beyond accuracy_high, and the dc bench stopped in 2 of 90 runs (R31), so the landed circuit is still
the one in which M8 holds the gate from no load. The findings and their state are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M14
     - no load at every corner: M8 carries 38 to 72 nA, the second output's surplus push, with a gm five to
       six times the second output's conductance
     - the specification's technique absent
     - open; the candidate (entry 61) keeps M8 below 0.6 nA at no load at three corners
     - rows handoff_off and handoff_load, pending
   * - R24
     - mismatch samples from 10 uA to 1 mA: a hand-off set by the offset between the outputs moves about 4.5
       times per millivolt at FB
     - margin of region A
     - the candidate sets the hand-off by VR's current density; on its 30 samples at tt, 6 still had M8 on
       at no load
     - make handoff-samples (doc/handoff_samples.md), offset_handoff, pending
   * - R25
     - tt, 4 to 15 uA: a rest on the high clamp copies the OTA's excess onto VG
     - region A's crossover
     - in the candidate the high catcher's push is bounded by the sensed current less four times the
       hand-off's
     - row light_load_margin (loop bench from 1 to 10 uA, every corner)
   * - R28
     - slow_cold, 1.4 V, 1 mA is region C, where a row on gm8 alone would fail
     - row definition
     - the hold row takes the larger of gm8 and MG's gm
     - row handoff_hold at every corner
   * - R29
     - loads just above any threshold: M8 at its drain limit is a sink that grows with the load (loop gain
       35 gmp / (2000 g2), about 20 at 10 uA), and region B cannot hold until M8's bound less M9's push exceeds
       RO2's current; the snap overshoots, turns MP off and closes every bound again
     - blocks a hand-off by a bound
     - M8 entered through its gate (entry 61), with its 0.5 uA floor kept and M9 on the sensed current itself,
       both against the plan's section 4, because without them a load step and the threshold's load cycled
     - no_cycle at 0, 1, 3, 10, 30 and 100 uA
   * - R30
     - tt, 10 uA in region A: the second output's gain from FB is 3 gm1 RO2, about 16 with 4.3 MOhm, so the
       error across region A is 9 to 11 mV at VOUT against the budget's 4 mV
     - function_typical and the accuracy rows
     - in the candidate RO2 is 8.6 MOhm; the no-load error is 5.8 mV at tt, still above 4 mV
     - function_typical (9.0 mV on the candidate), accuracy_high
   * - R31
     - mismatch samples at no load in region A: the output follows the second output's balance, whose push
       copies the folding sink's excess six times and whose sink copies a one-unit replica twelve times, so a
       2 to 3 % copy error moves FB by about 5 mV; sigma 9.6 mV at tt, mean plus 3 sigma 1.2372 V
     - blocks accuracy_high
     - open; the plan's areas for the second output's mirrors (500 and 160 um2) and the dc bench's stiff
       ramps across the hand-off (timestep too small in 2 of 90 runs)
     - accuracy_high and the dc bench on 30 samples at every corner

13. Loops through the pass device and EN under load
====================================================

Two faults were found on the landed circuit by benches that the earlier rows did not have. The findings and
their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M15
     - broken at VG, the loop through Cc, xmc2, N1 and M8 or the low catcher crosses above gm(xmc2)/(2 pi Cc),
       11 to 15 degrees
     - blocks stability
     - RZ-CZ network on N1 engaged by the sensed current; open in region C, where N1 is clamped: at slow_cold,
       and at VIN 1.4 V and 20 mA with typical transistors at 27 C and with ss transistors at 70 C
     - gate_margin, pending
   * - M16
     - 60 Ohm, EN low: M18's sensed-current sink keeps M8 holding VG low, 17.5 mA drawn
     - enable fails
     - xmrdn holds N1 at VIN, so M8 is off, while RDY is low
     - enable_off_current
