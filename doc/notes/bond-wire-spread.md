# Bond-wire spread

ensil_package scales the inductance of every bond wire with its parameter bond. The rows below give the RF benches at tt with every wire 30% shorter (bond = 0.7), as stated (1.0) and 30% longer (1.3). The wires' resistances do not scale.

| Figure | bond = 0.7 | bond = 1.0 | bond = 1.3 |
|---|---|---|---|
| gain at 2.44 GHz (dB) | 20.98 | 20.68 | 20.36 |
| worst S11 from 2.40 to 2.48 GHz (dB) | -14.77 (at 2.40 GHz) | -14.59 (at 2.48 GHz) | -13.61 (at 2.48 GHz) |
| S11 minimum (GHz) | 2.50 | 2.43 | 2.35 |
| NF at 2.44 GHz (dB) | 2.22 | 2.28 | 2.36 |
| smallest mu, 1 MHz to 20 GHz | 1.051 (1 MHz) | 1.051 (1 MHz) | 1.051 (1 MHz) |
| mu_band_min (GHz) | 1.451 (1.62) | 1.495 (1.62) | 1.540 (1.62) |
| supply to OUT at 2.44 GHz (dB) | +4.75 | +4.70 | +4.72 |

Every figure comes from the ac, noise and sp benches at tt, commit 9e17333, on the extracted cells (Magic, capacitance only) with the drawn decoupling and the coils' fitted models. The column for bond = 1.0 is `signoff sim signoff/ensil.toml ac noise sp`. The other two come from `signoff sim` on a scratch configuration equal to signoff/ensil.toml whose three benches are copies that differ only in the fixture's ensil_package instance, which sets bond. M1 draws 2.559 mA in all three.

The wires move the input's series resonance, so the S11 minimum moves by about 0.08 GHz for each 30% of wire length, while the worst S11 in the band stays below -13.6 dB. The supply figure does not follow the wires' common length, because it is set by the ratio of the VSS and VDD wires (supply-rejection.md).
