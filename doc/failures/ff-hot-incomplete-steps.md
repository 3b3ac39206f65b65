# OTA1 does not complete large steps at ff_hot

At ff_hot the modulator bench missed two rows at commit 3846ab1 (schematic, run S1 in
`doc/runs.md`): startup_clocks read 336 (the whole run) against 32, and convert_error_mv read
15.0 mV against 14.4. At commit 3eb92d5 (run C2), after the trim DAC's unit devices were
repeated instead of multiplied, start-up read 344 clocks and the conversion error 7.75 mV,
met. The circuit error behind both conversion figures is the same, about 11 mV (below). At tt
and ss_cold both rows are met in both runs.

What was seen. The start-up figure reads each OTA's output common mode a twentieth of a clock
before every half clock ends. While converting, OTA1's common mode read more than 50 mV from
vdd/2 at 31 of those instants after the first 20 clocks in S1 and at 37 in C2 (up to 130 mV
above), all at the end of phase 1; OTA2's never did. In the last of them in S1 (clock 335)
the preceding phase 2 ended with out1p at 0.70 V, 0.29 V below vdd/2, while out1n stood only
0.09 V above it. At the start of phase 1, when integrator 1 only holds, the differential
output then moved by 0.31 V, so OTA1 had not completed its phase-2 step; the common mode rose
by about 0.2 V in the first half of phase 1 and stayed 117 mV high to the end of the phase.
At tt and ss_cold no such instants occur after the first 7 clocks.

The conversion error was split with a least-squares fit of integrator 1's differential step
from one clock to the next (read in the middle of phase 1) against the bit, over the 256
cycles. This was done by a short script outside the project, on the waveforms of runs S1 to S3
and C2. The step's constant part is the input's share and its bit part the DAC's; their ratio
sets the bitstream mean, and what is left is the change of integrator 1's state across the
window. Errors are signed, bitstream mean times VREF less the input; the ideal step is
0.1000 - 0.2250 b (V).

| Run | Corner | Error | Circuit | Window end state | Step fit (V) | Fit residual |
|---|---|---|---|---|---|---|
| S3 | tt | -6.05 mV | -3.17 mV | -2.89 mV | 0.0985 - 0.2235 b | 4.6 mV rms |
| S2 | ss_cold | -6.32 mV | -0.29 mV | -6.03 mV | 0.1000 - 0.2250 b | below 0.1 mV |
| S1 | ff_hot | +15.00 mV | +11.21 mV | +3.79 mV | 0.0997 - 0.2183 b | 17.3 mV rms |
| C2 | tt | -6.16 mV | -1.17 mV | -5.00 mV | 0.0994 - 0.2244 b | 2.9 mV rms |
| C2 | ss_cold | -6.13 mV | -0.10 mV | -6.03 mV | 0.1000 - 0.2250 b | below 0.1 mV |
| C2 | ff_hot | +7.75 mV | +11.08 mV | -3.33 mV | 0.0995 - 0.2177 b | 18.0 mV rms |

At ff_hot the DAC's share of the step is 3% short while the input's is right, and the steps
scatter four to six times as much as at tt. That fits the incomplete phase-2 steps seen above;
why OTA1 does not complete them at ff_hot (output swing at the low side, slewing, or the
common-mode loop) is not yet traced to a device. The window term changes sign with small
changes of the circuit, so with 11 mV of circuit error the conversion row at ff_hot passes or
fails by chance.

Fix. None yet. Start-up stands in `signoff/pending` with its figure; the conversion row is met
in C2 and so is not listed there, but its margin at ff_hot is not real until OTA1 completes
its steps. Both wait for the work on OTA1 over the corners.
