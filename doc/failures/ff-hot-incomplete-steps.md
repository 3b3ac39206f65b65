# OTA1 does not complete large steps at ff_hot

At ff_hot the modulator bench missed two rows: startup_clocks read 336 (the whole run) against
32, and convert_error_mv read 15.0 mV against 14.4 (schematic, `signoff sim signoff/kauvet.toml
modulator --corner ff_hot`, 2026-12-21, commit 3846ab1). At tt and ss_cold both are met.

What was seen. The start-up figure reads each OTA's output common mode a twentieth of a clock
before every half clock ends. While converting, OTA1's common mode read more than 50 mV from
vdd/2 at 31 of those instants after the first 20 clocks (up to 130 mV above), all at the end
of phase 1. In the last of them
(clock 335) the preceding phase 2 ended with out1p at 0.70 V, 0.29 V below vdd/2, while out1n
stood only 0.09 V above it. At the start of phase 1, when integrator 1 only holds, the
differential output then moved by 0.31 V, so OTA1 had not completed its phase-2 step; the
common mode rose by about 0.2 V in the first half of phase 1 and stayed 117 mV high to the
end of the phase. At tt and ss_cold no such instants occur after the first 7 clocks. OTA1
swings 0.40 V per side at ff_hot, against 0.38 V planned.

The conversion error was split with a least-squares fit of integrator 1's differential step
from one clock to the next (read in the middle of phase 1) against the bit, over the 256
cycles. This was done by a short script outside the project, on the waveforms of runs S1 to
S3. The step's constant part is the input's share and its bit part the DAC's; their ratio sets
the bitstream mean, and what is left is the change of integrator 1's state across the window.

| Corner | Error | Window end state | Circuit | Step fit (V) | Fit residual |
|---|---|---|---|---|---|
| tt | 6.05 mV | 2.89 mV | 3.17 mV | 0.0985 - 0.2235 b | 4.6 mV rms |
| ss_cold | 6.32 mV | 6.03 mV | 0.29 mV | 0.1000 - 0.2250 b | below 0.1 mV |
| ff_hot | 15.00 mV | 3.79 mV | 11.21 mV | 0.0997 - 0.2183 b | 17.3 mV rms |

(Magnitudes; the ideal step is 0.1000 - 0.2250 b.) At ff_hot the DAC's share of the step is
3% short while the input's is right, and the steps scatter four times as much as at tt: the
large steps, where input and DAC add, do not complete in phase 2. That fits the incomplete
phase-2 steps seen above; why OTA1 does not complete them at ff_hot (output swing at the low
side, slewing, or the common-mode loop) is not yet traced to a device.

Fix. None yet: both rows stand in `signoff/pending` with these figures until OTA1 is worked on
over the corners.
