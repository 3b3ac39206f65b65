# Logic flow failing under the side-by-side sign-off

In CI run C16 (the run record) the logic_flow bench failed at once: the OpenROAD flow stopped
with "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc", and the three
flow rows gave no value. The run before it that reached this bench, C14, passed them.

Cause. Commit 476372a runs the two sign-off configurations side by side with `make -j2`. The
outer make passes its job count and job server to every command below it through MAKEFLAGS,
so `flow/run.sh`, three levels down (make, signoff, the bench), started the flow's make in
parallel. The stock flow's steps are meant to run one after another, and the floorplan step
asked for a file that synthesis had not written yet. `MAKEFLAGS="-j2 --output-sync=line"
bash flow/run.sh` on a copy of the old script failed with the same message.

Fix. `flow/run.sh` drops MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow's make; the
flow's tools keep their own NUM_CORES=2. With the same MAKEFLAGS the fixed script ran the flow to
its end (exit 0).
