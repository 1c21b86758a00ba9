# Large-signal limits of the model

With each stage's current written as its cubic polynomial alone, the model's compression sweep never compressed. At tt (2026-12-25) its gain rose from 21.3 dB at -36 dBm to 27.2 dB at -4 dBm, where OUT swung 4.5 V.

## Cause

Both stages' fitted a3 are positive, and a polynomial has no cut-off and no limit on its current. A transistor cannot carry less than zero current, and a square-law device stops at a gate swing of its overdrive.

## Fix, in four attempts

1. The gate swing was limited with v_lim tanh(v / v_lim), v_lim = 2 id / gm, and the tanh's own third-order part added back to a3. The model compressed (input P1dB -22.0 dBm), but the limit's fifth-order part already moved the two-tone products at -36 dBm, so the third-order slope became 4.1 and the IIP3 read from -40 to -32 dBm moved from -5.9 to -10.8 dBm.
2. The limit is now v / (1 + (v / v_lim)^12)^(1/12), flat to the 13th order, with the drain current held at or above zero by a smooth ramp whose corner is a fiftieth of the bias. The two-tone products at -40 to -32 dBm are those of the fitted terms again (IIP3 -5.84 dBm, slopes near 3), and the model compresses with an input P1dB of -21.5 dBm and 276 mV at OUT (tt).

3. Because M3's limit sets the compression (with M3's limit three times larger the model's P1dB moved from -21.5 to -9.5 dBm, with M1's it did not move), each limit is now a parameter, lim1 and lim3, searched at each corner so that the model's tone at a large drive falls as far as the transistors' does. With DRN at 0.4 V the model's P1dB at tt became -13.6 dBm against the transistors' -15.3 dBm (schematic), but at ff_cold the output stage still expanded at 0.4 V, lim3 came out at 2.6 V and the model never compressed, so the sweep failed there.
4. DRN is driven with 0.8 V for lim3, where the output stage clips at every corner, and GIN with 0.2 V for lim1. The model now compresses at every corner, with P1dB from -16.2 to -11.2 dBm, and the two-tone products below -26 dBm a tone are those of the fitted terms. At tt it compresses 3.3 dB later than the transistors (-12.0 against -15.3 dBm, schematic), because the limits are taken with OUT held, where M3's drain hardly moves, and the model has no triode region for M3 (doc/model.md).
