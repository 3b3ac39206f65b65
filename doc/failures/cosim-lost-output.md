# Logic outputs lost between the RTL and the circuit

CI on commit 23f249f failed: `offset_trimmed_mc` read 0.594 mV at sample 6, with 2 of the 16
samples outside 0.5 mV. Run C9 on the same circuit had held every sample inside 0.230 mV. A
second clean clone of 23f249f in another folder (/work/kauvet-ci) held codes 36 and 9 where C9
held 30 to 34, with trimmed offsets up to 6.4 mV. Header, cells, netlists, deck and d_cosim
library were byte for byte the same in both folders; only the paths in the deck differed.

Cause. The trim word in the failing folder's sample 4 stepped 32, 0, 8, 12, 8, 9: the first
decision cleared bit 5 but bit 4, which the RTL set in the same clock, never reached the
circuit, and the gates of OTA1 sat at -9 mV instead of zero during the search, which points to
cal lost as well (cal itself was not saved). valgrind on the first 15 us of the deck reports
one fault only, in ngspice 45's d_cosim code model: it decides which outputs changed by
comparing the co-simulator's new values with XSPICE event memory that was grown by realloc and
never initialised. Where that memory happens to hold the new value with strong strength, the
change is dropped, and the XSPICE node keeps its old level. What the memory holds depends on
the heap's history, so the same deck ran correctly in one folder and lost outputs in another;
run twice in one folder it gave the same wrong bits both times.

Fix.
- The Makefile exports `MALLOC_PERTURB_=165`, so glibc fills every fresh and freed heap block
  with a fixed byte. Every change then differs from the stale memory and goes out. The failing
  deck, rerun in the failing folder with it, wrote a waveform byte for byte equal to C9's.
- The offset, modulator, sndr and model_agreement benches read the trim word once a clock
  through the search and fail when it takes a step that no decision makes
  (`measure.sar_path`), so a lost output stops the run instead of passing as another word.
  The failing waveform above is caught by it.

The fault is ngspice's own and is not mended here: a deck run by hand without the Makefile's
environment can still lose outputs, and the search check is what would show it.
