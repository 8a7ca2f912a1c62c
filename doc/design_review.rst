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
