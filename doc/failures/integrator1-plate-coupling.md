# Integrator 1's coefficient moved by its own tracks

The first drawn integrator 1 gave a1 = 0.25105 on its extracted netlist, 0.42% above the
schematic's 0.25000, in the clocked step of its own configuration (`benches/integrator1_step.sp`).

Cause. Cs1's plates (sp on the summing side, bp on the input side) ran on neighbouring tracks in
the channel under the array, and so did fp and outp of Cf1. The coupling between neighbouring
tracks adds to the capacitor that the two plates form, and the extra Cs1 was the larger share.
Coupling between bp and fp does not count, because fp stays on the summing node in both phases
and the charge that it takes in phase 1 comes back in phase 2; removing it alone in the
extracted netlist left a1 where it was.

Fix. In the channels of the array rows that hold Cs1 units, the tracks are ordered so that no
plate has the other plate of its own capacitor as its neighbour. The rows of Cf1 alone have too
few nets for that, and there each side's fp and outp lie together in the same way, where the
coupling moves a1 a quarter as much. a1 is now 0.25010 to 0.25014 (+0.042 to +0.055%) at the three
corners. Each unit still carries about 47 fF of coupling between its plates beyond the MIM
device itself, the same for Cs1 and Cf1, so it cancels in a1 but makes Cs1 4.19 pF.

The same fact caught the model's reading of the block. The first version of
`benches/blocks/caps.sp` read Cs1 in phase 2 as everything that couples the summing node to the
input plate, 4.227 pF, which counts the bp to fp coupling and gives Cs1/Cf1 = 0.2523. It now
reads Cs1 in phase 1, from vcmi (where sp sits) to the input, 4.193 pF, which gives 0.2503, and
the bp to fp coupling goes into the summing node's parasitic capacitance.
