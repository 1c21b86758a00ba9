# Bias cross-check at ss_cold

## Failure

The ac, sp and noise benches include benches/bias_check.spice, which compares M1's drain current at the operating point with its value 3.9 us into a transient that starts with a 1 us supply ramp, and stops the bench when the two differ by more than 5%. At ss_cold all three benches stop there, so the gain, input_match, noise_figure and stability rows have no value at that corner (`signoff sim signoff/ensil.toml ac noise sp`, commit 5321194, extracted).

| Corner | Operating point (mA) | Transient at 3.9 us (mA) | Difference |
|---|---|---|---|
| tt | 2.563 | 2.518 | -1.7% |
| ss_cold | 1.881 | 1.733 | -7.9% |
| ss_hot | 2.487 | 2.376 | -4.4% |
| ff_cold | 2.743 | 2.732 | -0.4% |
| ff_hot | 3.497 | 3.489 | -0.2% |

At commit 9e17333 (retuned coils, drawn decoupling) ss_hot reads -4.5%, close to stopping as well.

## Cause

The bias has not settled at 3.9 us at the slow corners. In a 12 us transient of the same deck at ss_cold, M1 draws 1.733 mA at 3.9 us, 1.874 mA at 6 us, 1.880 mA at 8 us and 1.881 mA at 11.9 us. The same run with every bond wire scaled to 1e-6 of its length gives the same four values, so the package plays no part. The bound of 20% that the check used before the package commit hid the slow tail.

## Fix

benches/bias_check.spice now runs its transient to 6 us and takes the current at 5.9 us, where ss_cold is 0.4% short. At commit 5f21e92 (extracted) the three benches run at ss_cold with M1 at 1.878 mA from the operating point and 1.870 mA from the transient, and give the same figures as the earlier runs that took the current at 7.9 us in a local copy of the include.
