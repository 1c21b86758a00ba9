# CI time with the extracted cells

The first CI run with every row on the extracted ensil_iref and ensil_rf took 52 minutes on 8 cores (2026-12-25, with two to three simulations of another job on the same machine for its first half). The sign-off of signoff/ensil.toml took 41 minutes of it and its faults check 6.5.

## Cause

The extracted cells hold about 540 PSP transistors, each unit group its own instance so that it keeps its own mismatch draw. One Newton iteration then costs about 15 ms, most of it in device evaluation, so a run of a few thousand iterations takes a minute or more.

| Bench | Runs | Time per run |
|---|---|---|
| gm (corner and typical run each) | 95 | about 2 min |
| startup (with startup_mismatch) | 35 | about 80 s |
| function | 5 | about 12 min |
| startup_release under the injector fault | 5 | about 6 min |

## Fix

- The gm bench's typical run does not depend on the corner or the sample, so it is made once for each netlist and stored under build/gm_typical, keyed by its deck and netlist. Its cross-check transient takes steps of 50 ns.
- The start-up bench runs 3 us with steps of up to 10 ns (t90 at tt 0.7028 against 0.7031 us before).
- The function bench starts its tone at 2.9 us rather than 4.9 us and takes steps of up to 10 ns before it (20.668 dB at tt, against 20.667 dB with steps of 0.4 ns throughout).
- The start-up release bench runs 3 us with steps of up to 10 ns.
- .ci/run starts the three cell configurations beside the main one, with two jobs each.
