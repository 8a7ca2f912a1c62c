# Schald mismatch spread by matched group

## 1. Design

The output's mismatch spread at the typical corner is the OTA's input-referred offset times the divider's gain
of two, plus the divider's own ratio error. Every group of devices that is meant to match adds to it. The spread
is split here by simulating the function bench with the mismatch of one group at a time, all other devices being
held at their mean. The figures come from the schematic, simulated in ngspice through `signoff sim`, at tt with
VIN 1.4 V on 10 fixed-seed samples (seeds 1 to 10) a run. They were made on commit 76c12e9 with
`make mismatch CORNER=tt VDD=1.4 SAMPLES=10 JOBS=2`, and the summary (build/mismatch/summary.md) was written
from those runs by `python3 scripts/mismatch.py --report` after a fix to the script's area reading. The runs took 54 minutes on two jobs, about 150 s for each
group of 10 samples.

## 2. Method

scripts/mismatch.py holds the grouping as a table. It reads every instance in spice/*.sp and stops with an error
when a device that draws mismatch belongs to no group or to two. For each group it writes a copy of the cell
netlists under build/mismatch/GROUP/, in which every other device is given `mm_ok=0`. A generated configuration
beside the copies includes the locked limits, repeats the benches and spice options of the sign-off
configuration and points [library] at the copies. It adds a bench `mismatch` on benches/function.sp with three
sigma rows on vout_0ma_v, vout_1ma_v and vout_20ma_v, so that `signoff sim` runs the samples only. The script
then reads each sample's log. Two reference runs are made: every group on (the copies equal spice/) and every
group off.

`signoff sim` applies mismatch through the kit's mismatch library sections and one `.option seed` for each
sample. The switch acts as follows.

| Model | mm_ok=0 | Check |
|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos | no mismatch, typical model | NMOS drain current equal to the typical library |
| cap_cmim | no mismatch, typical model | capacitance equal to the typical library |
| rhigh | no spread, but each resistor one mismatch sigma above typical | divider unit 150.32 kOhm against 150.00 kOhm |
| cparasitic | draws no mismatch | none needed |

The rhigh offset is common to equal units, so the ratios that matter here are kept. With every group off the
three outputs were 1.20946, 1.19980 and 1.19505 V in each sample, equal to the run without mismatch. Note that
the kit draws no random number for a device that is switched off, so the devices left on take the first draws
of each seed. A group's run is therefore an independent draw of that group, not its part of the run with every
group on, and the sum of the groups matches that run only within the statistical error of 10 samples (each
sigma is known to about 24 % at one standard error). The bias probe of the function bench draws its own
mismatch in every run, which moves only its current reading.

A sample that stops with 'timestep too small' during power-up gives no value and is left out of its group's
sigma. Four samples of 212 did so, each near 6.7 us into the VIN ramp: sample 6 of the cascode group, sample 7 of
the adaptive tail and samples 9 and 10 of the sense group. A sample with the bias below 10 nA or an output more
than 5 % from 1.2 V would also be left out, and none was.

## 3. Results

The table gives the VOUT sigma with only the named group's mismatch, and each group's share of the sum of the
group variances at that load. Areas are W times L of one instance (body area for rhigh, plate area for cap_cmim).

| Group | Devices and area (um2) | Values | Sigma 0 mA (mV) | Sigma 1 mA (mV) | Sigma 20 mA (mV) | Share 0 mA | Share 1 mA | Share 20 mA |
|---|---|---|---|---|---|---|---|---|
| Folding sinks and reference | xmf1, xmf2 32; xmfd 8 | 10 | 6.65 | 6.97 | 5.09 | 72.0 % | 83.6 % | 83.7 % |
| PMOS load mirror and cascodes | xmp3, xmp4 16; xmp3c, xmp4c 10 | 10 | 3.64 | 2.86 | 1.73 | 21.6 % | 14.1 % | 9.6 % |
| Tail and replica | xmt 16; xmta 80; xmtr 4; xmtar 20 | 10 | 1.55 | 0.01 | 0.21 | 3.9 % | 0.0 % | 0.1 % |
| Divider | xru0 to xru9, xrl0 to xrl9 423 | 10 | 0.83 | 0.82 | 0.82 | 1.1 % | 1.2 % | 2.2 % |
| Input pair and soft-start device | xm1, xm2 200; xm2s 400 | 10 | 0.78 | 0.78 | 0.78 | 1.0 % | 1.0 % | 2.0 % |
| NMOS cascodes and cascode bias | xmc1, xmc2 20; xmcn1, xmcn2, xmcp1, xmcp2 4 | 9 | 0.14 | 0.21 | 0.60 | 0.0 % | 0.1 % | 1.2 % |
| Catchers | xmg 128; xmhl, xmhp 40; 14 others 1 to 16 | 10 | 0.05 | 0.00 | 0.56 | 0.0 % | 0.0 % | 1.0 % |
| OTA reference diodes | xmnb, xmpb 8 | 10 | 0.27 | 0.00 | 0.13 | 0.1 % | 0.0 % | 0.1 % |
| Second output push and sink | xmpu, xmsk 96; xmpuc 60; xmskc 80; xmsx 20 | 10 | 0.27 | 0.00 | 0.08 | 0.1 % | 0.0 % | 0.0 % |
| Follower bias | xm9c 96; xm9 50; xm9n 20; xm9d 10 | 10 | 0.02 | 0.00 | 0.15 | 0.0 % | 0.0 % | 0.1 % |
| Bias cell | core NMOS 128; PMOS mirror 144; 56 devices in all | 10 | 0.13 | 0.01 | 0.08 | 0.0 % | 0.0 % | 0.0 % |
| Pass device, sense copies and sense diode | xmp 3600; xmc 1000; xmsn 20; xms, xms2 1.8; xmd 2; xmibc 3.2 | 8 | 0.09 | 0.01 | 0.01 | 0.0 % | 0.0 % | 0.0 % |
| Soft start | xcss 8100; 8 devices 1 to 8 | 10 | 0.07 | 0.00 | 0.00 | 0.0 % | 0.0 % | 0.0 % |
| Adaptive-tail copies | xmcap 224; xmpa 80; xmsa 24; xrsa1 to xrsa8 72.5; xcsa 6724 | 9 | 0.05 | 0.01 | 0.02 | 0.0 % | 0.0 % | 0.0 % |
| Current limit | xra, xrb 68; xmua, xmub 90; pairs 16; 21 others | 10 | 0.01 | 0.00 | 0.00 | 0.0 % | 0.0 % | 0.0 % |
| RO2 | xr2a to xr2j 72.5 | 10 | 0.01 | 0.00 | 0.00 | 0.0 % | 0.0 % | 0.0 % |
| Follower | xm8 40; xm18 800; xm18f 80 | 10 | 0.00 | 0.00 | 0.00 | 0.0 % | 0.0 % | 0.0 % |
| Start-up hold and release sink | xmrdy 5; xmrp 16; xmrn 22.4; xmrel 1.8 | 10 | 0.00 | 0.00 | 0.00 | 0.0 % | 0.0 % | 0.0 % |
| N2 clamps | xmcl, xmdr 20; 8 others 1 to 4 | 10 | 0.00 | 0.00 | 0.00 | 0.0 % | 0.0 % | 0.0 % |
| Compensation capacitor | xcc1 to xcc6 6724 | 10 | 0.00 | 0.00 | 0.00 | 0.0 % | 0.0 % | 0.0 % |
| Root-sum-square of the groups | | | 7.83 | 7.62 | 5.56 | | | |
| Every group on | | 10 | 7.07 | 5.93 | 4.83 | | | |
| Every group off | | 2 | 0.00 | 0.00 | 0.00 | | | |

The root-sum-square of the groups lies 11 %, 28 % and 15 % above the run with every group on, which is within
the error of 10 samples. Every group on gives 21.2 mV at 3 sigma at no load, against 12 mV in the plan's mismatch
budget (architecture, section 5).

## 4. Dominant groups

The folding sinks carry 72 to 84 % of the variance at every load, and the PMOS load mirror 10 to 22 %. The tail
and its replica follow at no load only (4 %), where the second output's sink copies three times the tail. The
input pair, at 200 um2 a side, and the divider contribute about 0.8 mV each. The folding sinks are 32 um2
(xmf1, xmf2) and the load mirror 16 um2 (xmp3, xmp4), far below the plan's 500 um2 for NMOS and 160 um2 for
PMOS.

With sigma falling as the square root of area, 3 sigma of 12 mV (sigma 4 mV) at no load, the worst load, needs
the folding sinks and the load mirror at 4.7 times their present area, every device of both groups scaled
alike, with the other groups as they are (root-sum-square of the groups). That is about 150 um2 for xmf1 and
xmf2 and 75 um2 for xmp3 and xmp4. Scaling the tail and its replica as well brings the factor to 4.1. The
plan's own areas (500 um2 and 160 um2) would give about 2.8 mV of sigma, 8.4 mV at 3 sigma. Both estimates take
the bias points as they are, so the larger devices must hold the same inversion level and the OTA's headroom at
slow_cold and 1.4 V.

## 5. Area given to the two largest groups

The folding sinks, their reference diode and every device on NF (the second output's sink and the release
detector) went to twice their width and length, four times their area (xmf1 and xmf2 32 um by 4 um, 128 um2),
and the PMOS load mirror with the devices on PL (the push and the release detector) likewise (xmp3 and xmp4
16 um by 4 um, 64 um2). The plan's own areas, 512 um2 for the sinks, made the gate cycle at 100 uA and 1 mA
(doc/failures.md, entry 52), so the quarter of them that holds still was kept. The circuit also carries the
rest-balance repair of entries 38 and 39 by then.

The table gives the runs on commit d259383 (schematic, tt, VIN 1.4 V): every group on with 30 samples
(`python3 scripts/mismatch.py --groups all --samples 30 -j 3`) and the five largest groups of section 3 with 10
samples (`python3 scripts/mismatch.py --groups folding,load_mirror,tail,pair,divider --samples 10 -j 3`).
Every sample gave a value.

| Run | Samples | Sigma 0 mA (mV) | Sigma 1 mA (mV) | Sigma 20 mA (mV) |
|---|---|---|---|---|
| Folding sinks and reference, 128 um2 | 10 | 4.05 | 3.56 | 2.56 |
| PMOS load mirror and cascodes, 64 um2 | 10 | 1.88 | 1.46 | 0.85 |
| Divider | 10 | 0.83 | 0.82 | 0.82 |
| Input pair and soft-start device | 10 | 0.78 | 0.78 | 0.78 |
| Tail and replica | 10 | 0.59 | 0.01 | 0.24 |
| Every group on | 30 | 3.62 | 3.15 | 2.90 |

Every group on now gives 10.9 mV at 3 sigma at no load, inside the plan's 12 mV. The folding sinks still
carry about three quarters of the variance, so they are the group to grow first if the layout or another
corner needs margin. The accuracy rows judge the dc bench over 30 samples at each corner, which the CI run
reports.

## 6. Not covered

Only tt at VIN 1.4 V was run, with 10 samples a group. The other corners, VIN 2.0 V, and the 30 samples of the
accuracy rows were not run here. The figures are from the function bench's outputs 4 ms after power-up, not
from the dc bench that the accuracy rows use.
