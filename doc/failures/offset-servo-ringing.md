# Offset servo rang through its segments

The offset bench nulls OTA1's output with a servo that integrates the output and drives the
gates. OTA1 has about 80 dB of gain in its calibration connection, so an error of 0.1 mV
already drives its output to the rail, and the servo slewed from one rail to the other with
the amplifier's recovery as its delay. After each code change it rang with a period of about
nine clocks. At the end of the 30-clock segments for codes 0 and 63 it still moved by 0.03 mV a
clock, and the four-clock window read the trim range about 0.8% low (8.39 against 8.46 mV half
range at tt). The six segments took 180 of the bench's 264 clocks, and the offset bench was the
largest share of CI after the whole-modulator runs (run T10 in `doc/runs.md` tried a
proportional term first, which made it ring harder).

Fix. From the moment the bench takes over, a 1 Mohm load across OTA1's outputs lowers its gain
to a few hundred, so the servo stays linear and settles like a single pole in about a clock.
The load carries no current at the null, where the offset is read. The integrator lost its
cubic term, and each segment is 16 clocks. At tt the held, chopped and after-chop offsets read
as before to 0.2 uV, and the trim range settles to its last digit within ten clocks.
