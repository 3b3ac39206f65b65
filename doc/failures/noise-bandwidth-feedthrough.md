# Noise bandwidth read from the gate feedthrough

The noise bench failed at ff_hot with "the response has not rolled off by the last frequency".
At tt and ss_cold it passed, but the folded white part came out near 5 uVrms where the plan's
budget for OTA1's sampled thermal noise is 3.0 uVrms.

Cause. The loop's noise bandwidth was the integral of |H/H(0)|^2 up to 1 GHz, with H from the
source in series with OTA1's gate to the integrator output. Above the loop's pole (about 4 MHz
at ff_hot) that source still reaches the output through the gate capacitances, with a gain of
0.2 to 0.3 between 40 MHz and 1 GHz, and the integral picked that path up. The drain current
noise that the source stands for has no such path. H(0) was also the 0.1 Hz point, where the
bench's holds lift the gain from 1.256 to 1.495.

Fix. `kauvet.noise.noise_bandwidth` now returns pi/2 times the -3 dB frequency of the dominant
pole, taken against the gain at 250 Hz, and fails when the response does not fall by 3 dB.
Tests in `tests/test_noise.py` cover one pole at two frequencies, a response with a hold rise
and a feedthrough floor, and bad inputs. With it the `noise` bench gave 6.00, 5.57 and
6.52 uVrms at tt, ss_cold and ff_hot (schematic, `signoff sim ... noise`, 2026-12-21).
