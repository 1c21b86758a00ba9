# Linearity

The linearity of ENSIL is set by its output stage. M3's gate sees the swing on DRN, several times the swing on M1's gate, so the output stage rather than the core sets the intercept. ensil_out therefore runs M3 as ten unit groups at 1.2 mA, mirrored 20 to 1 from a diode of half a unit group at 50 uA, into a 134 ohm rppd load. The stage gives up gain for a larger overdrive and a smaller output swing, and the DRN tank is left as the noise figure needs it.

The aim for this stage is an input-referred IIP3 of -10 dBm or better at tt and ss_hot, with a voltage gain of at least 18 dB at every corner. The specification's own gain row asks for 10 dB, and its IIP3 row (-12 dBm, stretch) is held on the Verilog-A model, which is not built yet.

## Results

Every figure below is from the schematic (the four leaf schematics through signoff/ensil.toml and benches/linearity.toml, with the coils' fitted models and no estimated wire loads on ensil_rf), run on 2026-12-25. These runs came before the core was retuned for its drawn wiring (CTR 22 um and CEX 14.5 um then, 19.5 and 13.5 um now, doc/notes/core-retune-extracted.md) and have not been repeated on the extracted layout. Gain is the voltage gain from the source's available voltage to OUT across the mixer load, taken at the lowest input level of each bench. IIP3 is the lower of the two third-order products' intercepts (2 f1 - f2 and 2 f2 - f1), and the slopes of both products lay within 0.5 of 3.

| Corner | Gain, two-tone (dB) | IIP3, lower and upper product (dBm) | IIP3 (dBm) | Gain, compression (dB) | Input P1dB (dBm) | OUT at P1dB (mV peak) |
|---|---|---|---|---|---|---|
| tt | 21.49 | -5.78, -4.32 | -5.78 | 21.46 | -17.31 | 454 |
| ss_cold | 21.30 | -8.51, -7.84 | -8.51 | not run | not run | not run |
| ss_hot | 20.28 | -7.72, -7.62 | -7.72 | 20.29 | -17.85 | 373 |
| ff_cold | 21.14 | -6.91, -5.94 | -6.91 | 21.08 | -15.83 | 516 |
| ff_hot | 20.66 | -5.39, -5.11 | -5.39 | 20.61 | -16.83 | 435 |

The aim is met. IIP3 is -5.8 dBm at tt and -7.7 dBm at ss_hot, and the lowest IIP3 of the five corners is -8.5 dBm (ss_cold). Input P1dB lies between -17.9 and -15.8 dBm at the four corners where it was run. The gain is at least 20.3 dB at every corner, both in the benches above and in the ac bench of the same configuration (20.31 dB at ss_hot to 21.43 dB at tt, `signoff sim signoff/ensil.toml ac`, schematic, 2026-12-25).

The stretch row model_iip3_stretch (-12 dBm) is judged on the model and stays open until the model exists. Its IIP3 must agree with the two-tone figures above.

## Cost of the output stage

The whole amplifier draws 6.32 mW at tt (`signoff sim signoff/ensil.toml power --corner tt`, 5.27 mA at 1.2 V) and has a noise figure of 2.10 dB (`signoff sim signoff/ensil.toml noise --corner tt`). The share of the output stage in both was taken from the noise bench's deck as signoff wrote it for tt, run once more in ngspice with 0 V probes in the branches of RL and of the mirror diode MD, and with the noise contribution of every device at 2.44 GHz.

| Quantity at tt | Output stage | Whole amplifier | Share |
|---|---|---|---|
| Supply current (mA) | 1.208 through M3 and RL, 0.051 through MD | 5.32 at the operating point | 24% |
| Power (mW) | 1.51 | 6.32 | 24% |
| Noise power at OUT, source excluded | M3 9.0%, RL 7.2%, RB 0.2% | 100% | 16.4% |
| Noise figure (dB) | adds 0.28 | 2.10 | |

Without the output stage's own noise the noise figure would read 1.82 dB, so the stage costs 0.28 dB of noise figure and 1.51 mW at tt. The rest of the output noise comes from the core (52%), the coils (29%), the bias network (1.2%) and the mixer's 2 kohm (0.6%).

## Runs

The records come from the two benches of benches/linearity.toml, which includes signoff/ensil.toml and adds the twotone and compression decks (benches/twotone.sp, benches/compression.sp) and their measurement script (benches/linearity.py). `make twotone` and `make compression` run each bench at the five corners. For this record each corner was started on its own, three runs at a time, so that tt and ss_hot came first:

```
signoff sim benches/linearity.toml twotone --corner CORNER -j 1 --out build/linearity/twotone-CORNER
signoff sim benches/linearity.toml compression --corner CORNER -j 1 --out build/linearity/compression-CORNER
```

| Bench | Input levels (available power) | Time for one corner |
|---|---|---|
| twotone | two tones at 2.44 and 2.45 GHz, -40, -36 and -32 dBm each | 22 to 24 min |
| compression | one tone at 2.44 GHz, -36 to -10 dBm in 2 dB steps | 33 to 39 min |

Each run first settles the bias through an 8 us start-up and checks that the supply current agrees with the operating point within 5%. The bench time-outs were raised to 45 min (twotone) and 60 min (compression) on a shared 8-core machine, because at 20 min the first twotone corners ran out of time and left no figure, and a compression corner takes longer than the former 30 min.

The compression run at ss_cold did not fit in the time and was not run. An earlier ss_cold run, stopped before its end, reached -20 dBm with the gain still within 0.25 dB of its small-signal value, so P1dB at ss_cold lies above -20 dBm, but no figure is recorded for it.
