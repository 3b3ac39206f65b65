# OTA output reset dragged VCMO to ground

The first whole-circuit run held both OTAs' outputs at 60 mV while the logic was in reset, and
VCMO sat at 66 mV instead of 0.9 V.

Cause. The integrators reset the OTA outputs by switching them to VCMO. VCMO comes from a
0.65 Mohm res_high_po divider, and an OTA output can source or sink its whole branch current
(12 uA in OTA1). With the output tied to the same node that the CMFB uses as its reference, the
CMFB sees no error, so nothing limits that current, and the divider loses.

Fix. The reset switches short each OTA's two outputs together instead (`integrator1`, `integrator2`).
The differential output still starts from zero, and the CMFB holds the common mode at VCMO. The
Cf1 summing-node plates still go to VCMI. Covered by the `modulator` bench (`startup_clocks`) and
the `offset` bench.
