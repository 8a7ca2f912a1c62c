# Schald corner crossings and review cases

## 1. Design

The project's three corners tie process, supply, temperature and passives together (tt at 1.8 V and 27 C,
slow_cold as ss at 1.4 V, 0 C and wcs passives, fast_hot as ff at 2.0 V, 70 C and bcs passives). The
specification also asks for the crossings that its ranges allow, and the plan adds its own cases for the
hand-off, start-up into load and the change from region B to region C. Every figure below comes from the
schematic, simulated in ngspice through `signoff sim`. The crossings of section 2 ran on commit d259383, with
the psrr bench at ff_hot_wcs rerun on b869e70 after its power-up pacer was lengthened. Failures are listed as
measured.

## 2. Crossings

`make crossings` runs scripts/crossings.py. The script writes build/crossings/crossings.toml, which includes
signoff/schald.toml and adds four corners, because `--at` moves only supply and temperature and cannot set
passives apart from the transistors. It then runs the shortest bench of each block at each crossing: bias for
the bias cell, function for the whole regulator (power-up, then 0, 1 and 20 mA), and psrr and psrrterms for the
supply rejection, at VIN 1.6 V where the crossing's own supply is 1.4 V. The run folders are
build/crossings/BENCH.CORNER and the summary is build/crossings/summary.md. One run of the target takes about
12 minutes on one core, and it exits non-zero while any row is missed.

The crossings are listed below.

| Crossing | Process | VIN (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_2v0 | ss | 2.0 | 0  | wcs |
| ff_hot_1v4  | ff | 1.4 | 70 | bcs |
| ss_cold_bcs | ss | 1.4 | 0  | bcs |
| ff_hot_wcs  | ff | 2.0 | 70 | wcs |

The results are given in the table below against the bias_startup row (at least 10 nA), the function row (at
most 36 mV at every corner) and psrr_1k (at least 50 dB at 1.6 and 2.0 V), with ESR 10 mOhm.

| Crossing | Bias (nA) | Function (mV) | VOUT at 0, 1, 20 mA (V) | PSRR 1 kHz at 1.6 V (dB) | PSRR 1 kHz at 2.0 V (dB) |
|---|---|---|---|---|---|
| ss_cold_2v0 | 34.1 | 7.06 | 1.2071, 1.1996, 1.1990 | 29.9, missed | 66.5 |
| ff_hot_1v4  | 85.0 | 10.90 | 1.2109, 1.2000, 1.1978 | 70.1 | not run, above the crossing's supply |
| ss_cold_bcs | 57.4 | 6.92 | 1.2069, 1.1971, 1.1956 | 32.9, missed | not run, above the crossing's supply |
| ff_hot_wcs  | 50.4 | 11.76 | 1.2118, 1.2000, 1.1992 | 67.4 | 69.4 |

The bias cell starts and the regulator meets the function row at every crossing, where the first class-AB
circuit (commit c3c2d3c) missed it at ss_cold_2v0 with 1.2636 V at 1 mA. The largest errors are the no-load
outputs 4 ms after power-up, while the no-load loop is still settling. The rejection at 1 kHz misses at 1.6 V
with ss transistors at 0 C and with ss transistors at 70 C, where 10 mA lies in region C, as at slow_cold; the terms of that miss are given in
doc/design_review.rst, section 10, with psrrterms at each crossing.

### 2.1 Quiet bench at ss_cold_2v0

The quiet bench (README, section 4) ran at ss_cold_2v0 at every load of the no_cycle row on commit e18e1b3
(`signoff sim build/crossings/crossings.toml quiet --corner ss_cold_2v0`, schematic), before this circuit's
rest balance and areas. The gate held still at every load, within 7e-5 mV peak to peak about its trend. It
was not rerun on d259383; the CI run holds the quiet bench at the three corners.

### 2.2 Loop broken at VG at ff_hot_1v4

The loop deck broken at VG between the core and the pass cell (bench loopgate, row gate_margin) ran once at
ff_hot_1v4 from 10 uA to 20 mA on commit aa93f9d, with the configuration that `make crossings` writes
(`signoff sim build/crossings/crossings.toml loopgate --corner ff_hot_1v4 --samples 0`, schematic). The worst
load is 13 mA, with 53.5 degrees at 158 kHz at 10 mOhm and 58.9 degrees at 100 mOhm, against the row's 40.
Before the RZ-CZ network on N1 (doc/failures.md, entry 66) the same run read 10.9 and 11.2 degrees at 56 uA.

## 3. Review cases

The review's own cases are rows of signoff/schald.toml under "Review cases", and the README's results table,
copied from the CI run it names, gives their figures: start-up into 60 Ohm, the short and its recovery, the
offset row on the loop deck with 10 samples, the region B to C steps and the quiet bench. The offset row stays
open (signoff/pending): in 7 of 10 samples on commit 84f49b4 the return ratio turns to -180 degrees below
0.1 Hz, so the reader sees a reversed loop sign, while near the crossover those samples match the three that
read 58 to 67 degrees.

## 4. Runs outside CI

`make regionbc` runs the loop across the region B to C change (the loop bench as loopbc, sixteen points a decade
from 0.1 to 20 mA) at slow_cold with 1.6 and 1.8 V and at tt with 1.4 V, and the step bench at slow_cold and
tt. The loop has no row. Its run on commit b869e70 was stopped after 16 minutes, before the slow_cold case
ended, so it has no result on this circuit (signoff/pending, regionbc_loop). The region B to C steps are rows
of the configuration and run in CI.

`make crossings` runs section 2, and `make handoff`, `make mismatch` and `make quiet-samples` the records of
doc/design_review.rst and doc/mismatch.md. None of them is part of `signoff run`.
