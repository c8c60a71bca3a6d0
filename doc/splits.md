# Split corners

The whole circuit at the split corners of signoff/verta.toml, where the resistors and the MIM move to opposite
corners (rbcs_cwcs: resistors low, MIM high), beside the corners of the specification. Each row is one run of
`signoff sim signoff/verta.toml atten --corner CORNER --samples 0 --at temp=T`: drawn and extracted cells, the
rest schematic, no mismatch. Before is commit fe1fb8f (rppd reference, MIMs at their typical optimum); after is
commit 9b2ee70 (rsil reference, the 5-bit cells' MIMs 4 % smaller).

| Corner | Temperature (C) | Before (dB) | Before (deg) | Before return loss (dB) | Before code | After (dB) | After (deg) | After return loss (dB) | After code | After loss at 32 GHz (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.216 | 1.11 | 13.54 | 8 | 0.252 | 1.13 | 13.65 | 8 | 5.41 |
| tt_rbcs_cwcs | 27 | 0.505 | 2.65 | 12.74 | 9 | 0.414 | 1.99 | 12.84 | 9 | 5.29 |
| tt_rwcs_cbcs | 27 | 0.344 | 1.89 | 14.42 | 7 | 0.392 | 2.43 | 14.54 | 7 | 5.56 |
| slow_rbcs_cwcs | 27 | 0.475 | 2.66 | 12.34 | 13 | 0.383 | 1.99 | 12.44 | 13 | 5.38 |
| slow_rwcs_cbcs | 27 | 0.375 | 1.91 | 13.98 | 11 | 0.331 | 2.20 | 13.98 | 12 | 5.59 |
| fast_rbcs_cwcs | 27 | 0.550 | 2.67 | 13.21 | 5 | 0.355 | 1.69 | 13.40 | 4 | 5.24 |
| fast_rwcs_cbcs | 27 | 0.300 | 1.83 | 14.94 | 3 | 0.345 | 2.37 | 15.06 | 3 | 5.44 |
| slow | -45 | 0.212 | 2.06 | 13.44 | 11 | 0.271 | 1.94 | 13.45 | 12 | 5.33 |
| slow | 85 | 0.271 | 2.15 | 13.31 | 11 | 0.283 | 1.85 | 13.41 | 12 | 5.60 |
| fast | -45 | 0.247 | 1.92 | 13.77 | 5 | 0.366 | 2.64 | 13.95 | 4 | 5.28 |
| fast | 85 | 0.358 | 2.28 | 13.65 | 5 | 0.456 | 2.92 | 13.80 | 4 | 5.55 |

Without mismatch every split now meets 0.5 dB and 3 deg, at worst 0.414 dB (tt_rbcs_cwcs) and 2.43 deg
(tt_rwcs_cbcs). The price is at the corners of the specification, which bundle the resistors with the MIM: the
old reference's over-correction cancelled most of the MIM there, and the fast corner at 85 C, the worst of them,
goes from 0.358 to 0.456 dB and from 2.28 to 2.92 deg. The MIM stays in the errors; the attempts to take it out
are in `doc/failures.md` (Split corners).

The replica's Ron over its reference at 0.95 V, tt, 27 C is 1.3552 with the rsil reference and was 1.3558 with
the rppd one, so the trim target (TARGET_RATIO in benches/atten.py) stays 1.355 and the typical die keeps code 8.

With two mismatch samples (`--samples 2`, signoff's seeds) the 5-bit circuit gives 0.429 dB and 2.04 deg at
tt_rbcs_cwcs, 27 C, and 0.444 dB and 2.88 deg at the fast corner, 85 C.

The 6-bit core (`signoff sim signoff/verta6.toml atten6`, no mismatch) loses at the fast corner, 85 C, where its
stretch rows are already missed: 0.738 dB and 3.80 deg on commit 9b2ee70, and 0.522 dB and 3.16 deg at
fast_rbcs_cwcs. Each change alone, from runs of the extracted cells with the other undone, gives 0.601 dB and
3.45 deg (smaller MIMs, rppd reference) and 0.700 dB and 3.35 deg (rsil reference, MIMs as before). The 16 dB
cell's MIMs are not yet recentred.
