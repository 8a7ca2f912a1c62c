# Schald corner crossings and review cases

## 1. Design

The project's three corners tie process, supply, temperature and passives together (tt at 1.8 V and 27 C,
slow_cold as ss at 1.4 V, 0 C and wcs passives, fast_hot as ff at 2.0 V, 70 C and bcs passives). The
specification also asks for the crossings that its ranges allow, and the plan adds its own cases for the
hand-off, start-up into load and the change from region B to region C. Every figure below comes from the
schematic, simulated in ngspice through `signoff sim`. The crossings of section 2 ran on commit 66db2ff and
the review cases of section 3 on commit 6cb8585. Failures are listed as measured.

## 2. Crossings

`make crossings` runs scripts/crossings.py. The script writes build/crossings/crossings.toml, which includes
signoff/schald.toml and adds four corners, because `--at` moves only supply and temperature and cannot set
passives apart from the transistors. It then runs the shortest bench of each block at each crossing: bias for
the bias cell and function for the whole regulator (power-up, then 0, 1 and 20 mA). The run folders are
build/crossings/BENCH.CORNER and the summary is build/crossings/summary.md. One run of the target takes
about 5 minutes on one core, and it exits non-zero while any row is missed.

The crossings are listed below.

| Crossing | Process | VIN (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_2v0 | ss | 2.0 | 0  | wcs |
| ff_hot_1v4  | ff | 1.4 | 70 | bcs |
| ss_cold_bcs | ss | 1.4 | 0  | bcs |
| ff_hot_wcs  | ff | 2.0 | 70 | wcs |

The results are given in the table below against the bias_startup row (at least 10 nA) and the function row
(at most 36 mV at every corner).

| Crossing | Bench | Figure | Result | Row |
|---|---|---|---|---|
| ss_cold_2v0 | bias     | iout_na       | 34.1 nA | met |
| ss_cold_2v0 | function | vout_error_mv | 6.56 mV (1.2066 V at no load) | met |
| ff_hot_1v4  | bias     | iout_na       | 85.0 nA | met |
| ff_hot_1v4  | function | vout_error_mv | 22.2 mV (1.2222 V at no load) | met |
| ss_cold_bcs | bias     | iout_na       | 57.4 nA | met |
| ss_cold_bcs | function | vout_error_mv | 6.95 mV (1.1958 V at 20 mA) | met |
| ff_hot_wcs  | bias     | iout_na       | 50.4 nA | met |
| ff_hot_wcs  | function | vout_error_mv | 19.5 mV (1.2195 V at no load) | met |

The bias cell starts and the regulator meets the function row at every crossing. The script still exits
non-zero, because `--corner` also runs function_typical, a row of the typical corner alone, at the two
ff crossings (22.2 and 19.5 mV against 12 mV). The largest errors are the no-load outputs with ff
transistors, where the no-load output is still rising 4 ms after power-up; the quiet bench shows it at
1.255 V after 160 ms at fast_hot, which belongs to the second output's rest balance. The first class-AB
circuit (commit c3c2d3c) missed function at ss_cold_2v0 with 1.2636 V at 1 mA after the step from no load.
The cause was not isolated on that circuit; on this one the quiet bench at that crossing holds still at
every load (section 2.1).

### 2.1 Quiet bench at ss_cold_2v0

The quiet bench (README, section 4) ran at ss_cold_2v0 at every load of the no_cycle row on commit e18e1b3
(`signoff sim build/crossings/crossings.toml quiet --corner ss_cold_2v0`, schematic). The gate held still at
every load, within 7e-5 mV peak to peak about its trend, and the row was met there.

## 3. Review cases

The review's own cases are rows of signoff/schald.toml under "Review cases". The table below gives each row,
its figure, the result per corner and the run folder. Times are CPU time for one run on one core.

| Row | Figure | Corner | Result | Run | Time |
|---|---|---|---|---|---|
| startup_into_load | startload.settle_us, at most 300 us | tt | 117.8 us | build/signoff/schald.sim.startload | 5 s |
| startup_into_load | | slow_cold | 500 us (VOUT 0.970 V at the end of the window), missed | same | 15 s |
| startup_into_load | | fast_hot | 39.8 us | same | 5 s |
| offset_handoff | offset.pm_min_deg, at least 40 deg, 10 samples | tt | not measured: 1 sample at 45.9 deg, 3 samples at 0 deg, 6 samples with a load point that found no DC solution (44.6 deg without mismatch) | build/signoff/schald.sim.offset | 40 to 120 s a sample |
| regionbc_undershoot_slow | step.undershoot_mv, at most 80 mV | slow_cold, 1.6 and 1.8 V | 343 to 416 mV, missed | build/regionbc/step_slow_cold | 60 to 70 s |
| regionbc_settling_slow | step.settle_rise_us, at most 30 us | slow_cold, 1.6 and 1.8 V | 100 us (never back in the band at 20 mA), missed | same | same runs |
| regionbc_undershoot_typical | step.undershoot_mv, at most 80 mV | tt, 1.4 V | 59.8 to 67.8 mV | build/regionbc/step_tt | 25 s |
| regionbc_settling_typical | step.settle_rise_us, at most 30 us | tt, 1.4 V | 4.3 to 11.2 us | same | same runs |

Start-up into load drives EN from its own 10 kOhm source, rising in 1 us 20 us after the start, with VIN
steady at the corner's supply and 60 Ohm on VOUT. At slow_cold the output never reaches the band, which is the
region C failure at 20 mA and 1.4 V.

The offset bench is the loop bench restricted to 10 uA to 1 mA, without any source on RDY. Three of the ten
samples give a DC loop gain of about -7700 (phase 180 degrees down to 0.1 mHz) at every load with VOUT near
1.188 V, so the reader holds their margin at 0 degrees. This is either positive feedback at DC in those samples
or a low-frequency pole pair below the sweep. It has not been checked in a transient.

The region B to C steps start from power-up, not from an operating point, and the load steps at 1.0 ms from
1, 3 or 10 mA to 20 mA. At slow_cold with 1.6 and 1.8 V the output falls 343 to 416 mV and stays out of the
band while the load is 20 mA.

## 4. Runs outside CI

`make regionbc` runs the loop across the region B to C change (benches/loopbc.sp, sixteen points a decade from
0.1 to 20 mA) at slow_cold with 1.6 and 1.8 V and at tt with 1.4 V, and the steps above. The loop has no row
because one run takes about 5 to 10 minutes a case. At slow_cold it was not measured: at every load the
operating point came out with the bias cell off (bias current near 0 nA, RDY low, VOUT near 0 V), so the
bench withheld every point and the reader fails. The tt case at 1.4 V was not run.

`make crossings` runs section 2. Neither target is part of `signoff run`.

## 5. Open items

The following items remain open on this commit:

- The operating point is not found reliably without a source on RDY. At tt about half of the mismatch samples
  lose at least one load point after every gmin step count that the bench tries. At slow_cold the bias cell
  stays off in every DC solution, so the loop across region B to C is not measured.
- The offset row needs a sweep that starts below 0.1 mHz, or a transient, to decide whether the three samples
  at 0 degrees have positive feedback at DC.
- Region C at slow_cold and the crossing ss_cold_2v0 wait for the low catcher's sink, and the no-load drift at
  ff_hot_wcs for the release sink's leakage path.
