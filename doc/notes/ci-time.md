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

## With the package

.ci/run took 39 min 10 s on 8 cores on a clean clone of commit 20cdba1 (2026-12-26), with the machine to itself, against 24 to 28 minutes before. The sign-off of signoff/ensil.toml took 31 min of it (spec 1864 s, faults 338 s).

| Change | Runs | Time per run (tt) |
|---|---|---|
| gm's typical run made in each run's folder, op and ac alone, in place of the stored one | 95 | about 10 s |
| kick_open and kick_short | 10 | 92 to 111 s |
| supply_impedance | 5 | about 54 s |
| the decoupling fault, which builds every view and reruns supply_impedance at every corner | 1 | about 2 min |

The bias cross-check now runs 6 us with steps of up to 100 ns, which costs less than 4 us with steps of 20 ns (75 s against 103 s for the ac deck at tt, extracted), so the gm bench's corner run fell from about 94 to 45 s at tt. No bench was shortened to make room, and CI now runs past its 30 minute aim by about 9 minutes.
