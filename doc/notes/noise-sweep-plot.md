# Noise sweep written from the wrong plot

The noise bench's 1 to 5 GHz sweep, added for the datasheet, first selected its results with `setplot noise3`, and the run stopped with "no such vector inoise_spectrum" (tt, 2026-12-25), which left the noise rows with no figure.

## Cause

A .noise run over a single frequency makes only its spectrum plot (noise1) and no integrated one, so the second .noise run makes noise2 (spectrum) and noise3 (integrated), not noise3 and noise4.

## Fix

The sweep's spectrum is read from noise2. The row's figure at 2.44 GHz is unchanged (2.200 dB at tt).
