# SNDR lost to the first bin

The first cut of the SNDR measurement removed the record's mean, applied a Hann window and
counted every bin from 0.5 to 250 Hz over 2^18 clocks. The ideal loop (gain 1e12, instant
settling, no noise) then read 99.0 dB at -3 dBFS, and almost all of its in-band error sat in
bin 1 (0.98 Hz, -99 dBc) while the other in-band bins were below -118 dBc.

The cause is the record's ends. A finite record of an integrating loop starts and ends with
different integrator states, so its plain DFT holds a slow term in bins 0, 1, 2 and so on. The
Hann window cancels that term between neighbouring bins, but only if bin 0 keeps its share.
Removing the mean zeroed bin 0 and left bin 1 uncancelled.

Fix. The window is applied to the record as it is, and bins 0 and 1 (the DC level and that
drift) are never counted: the record is 2^19 clocks, so bin 1 is 0.49 Hz and the band starts
at bin 2. `kauvet/spectrum.py` refuses a band that reaches bin 1. The ideal loop then reads
113.2 dB, and a DC level leaves every in-band bin unchanged (tests/test_spectrum.py).
