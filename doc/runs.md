# Run record

The README and the datasheet take their figures from run C2; the notes in doc/failures name
the runs they cite. All ran on the schematic
(no block is drawn yet), on this machine with 8 cores: runs S1 to S3 and S5 to S10 at commit 3846ab1,
S4 at 2a7eba4, C1 at 6d31a1f and C2 at the commit it names. Between 3846ab1 and 2a7eba4 only
documents, the open items and bench time-outs changed. 2a7eba4 repeats the trim DAC's unit
devices in `ota1` where they had been one device with m=, so each unit draws its own mismatch;
without mismatch it moved the offset bench's figures only in far digits (0.00078885 to
0.00078894 mV at tt), but it changed the modulator's bitstream: conversion error 6.05, 6.32
and 15.0 mV at tt, ss_cold and ff_hot in S1 to S3 became 6.16, 6.13 and 7.75 mV in C2, and
start-up at ff_hot 336 clocks became 344. The figures of all other benches in C2 equal those
of S4 to S10, S4 as made again at 2a7eba4.
Each run used one thread per ngspice process and the fixed seeds that `signoff` gives.
Wall times are for one run alone unless the row says otherwise.

| Run | Command (from the project root) | Wall time | Note |
|---|---|---|---|
| S1 | `signoff sim signoff/kauvet.toml modulator --corner ff_hot --samples 0` | 8.2 min | 344 clocks, 1.43 s per clock |
| S2 | `signoff sim signoff/kauvet.toml modulator --corner ss_cold --samples 0` | 7.5 min | 1.30 s per clock |
| S3 | `signoff sim signoff/kauvet.toml modulator --corner tt --samples 0` | 6.6 min | 1.15 s per clock |
| S4 | `signoff sim signoff/kauvet.toml offset --corner tt --samples 16`, at commit 2a7eba4 | 8.2 min | 17 runs, 8 at a time |
| S5 | `signoff sim signoff/kauvet.toml offset --corner ss_cold --samples 0` | 2.8 min | |
| S6 | `signoff sim signoff/kauvet.toml offset --corner ff_hot --samples 0` | 2.5 min | |
| S7 | `signoff sim signoff/kauvet.toml noise --corner C`, C = tt, ss_cold, ff_hot | 4.4 s each | |
| S8 | `signoff sim signoff/kauvet.toml ota1_loop --corner C`, C = tt, ss_cold, ff_hot | 26 s (tt) | |
| S9 | `signoff sim signoff/kauvet.toml ota2_loop --corner C`, C = tt, ss_cold, ff_hot | 7 s (tt) | |
| S10 | `signoff sim signoff/kauvet.toml logic_bench`, then `logic_reset` and `capmatch` | seconds | capmatch fails on the schematic, as it must |
| C2 | `CI=true bash .ci/run` in a fresh clone of commit 3eb92d5 | 14.3 min | SIGNOFF OPEN, exit 0; spec 10.9 min, faults 2.9 min; `doc/modulator_tt.png` is drawn from its tt waveform |
| C1 | `HOME= CI=true bash .ci/run` in a fresh clone of commit 6d31a1f | 12.7 min | SIGNOFF OPEN, exit 0; the least and worst figure of each row in its table match S1 to S10, with S4 as first made at 3846ab1; spec 9.4 min, faults 2.7 min |

## Against the plan's CPU budget

The plan allowed 12 minutes for one whole-modulator transient. The modulator bench takes 6.6 to
8.2 minutes for 344 clocks, 1.15 to 1.43 s per clock, with a 100 ns maximum step, so each
corner fits. Its time-out (`minutes` in `signoff/kauvet.toml`) is 18, about twice the slowest
corner. The offset bench (calibration, then 120 clocks at four trim settings) takes 2.5 to
3.2 minutes alone; its time-out is 8, twice its time when eight runs share the machine.

The whole of CI (install, build, pytest, `signoff run` with every corner, the 16-sample
mismatch run and both planted faults) took 12.7 minutes in C1 and 14.3 minutes in C2, inside
the specification's aim of 30 minutes.
