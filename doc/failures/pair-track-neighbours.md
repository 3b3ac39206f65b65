# Input gate tracks of OTA1 unbalanced by their neighbours

The first extraction of the drawn core gave a capacitance difference of 3.4% between inp and inn
and 3.2% between foldp and foldn, against the limit of 1%.

Cause. In the input pair's channels the gate tracks of inp and inn lay one above the other, and
so did the drain tracks of foldp and foldn. The row is mirror-symmetric, but a track's height is
not mirrored, so one net of each pair ran beside the tail track and the other did not. The tail
tracks that were meant to sit between them were never drawn, because the channel router joined
every tail terminal to one track. In the trim DAC each cell net ran out to a riser on one side
only, so cellc ran for half the row beside the foldn track.

Fix. Each gate and drain track of the pair now lies between two tail tracks (shields held by
their met3 rails), and every cell net of the trim DAC has a riser on both sides. With the placer's
routes the extracted core gives 0.17% (in), 0.09% (fold) and 0.05% (out) in the `capmatch` bench
(run C3).
