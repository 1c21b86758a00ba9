# Large-signal limits of the model

With each stage's current written as its cubic polynomial alone, the model's compression sweep never compressed. At tt (2026-12-25) its gain rose from 21.3 dB at -36 dBm to 27.2 dB at -4 dBm, where OUT swung 4.5 V.

## Cause

Both stages' fitted a3 are positive, and a polynomial has no cut-off and no limit on its current. A transistor cannot carry less than zero current, and a square-law device stops at a gate swing of its overdrive.

## Fix, in two attempts

1. The gate swing was limited with v_lim tanh(v / v_lim), v_lim = 2 id / gm, and the tanh's own third-order part added back to a3. The model compressed (input P1dB -22.0 dBm), but the limit's fifth-order part already moved the two-tone products at -36 dBm, so the third-order slope became 4.1 and the IIP3 read from -40 to -32 dBm moved from -5.9 to -10.8 dBm.
2. The limit is now v / (1 + (v / v_lim)^12)^(1/12), flat to the 13th order, with the drain current held at or above zero by a smooth ramp whose corner is a fiftieth of the bias. The two-tone products at -40 to -32 dBm are those of the fitted terms again (IIP3 -5.84 dBm, slopes near 3), and the model compresses with an input P1dB of -21.5 dBm and 276 mV at OUT (tt).

The limit 2 id / gm is the cut-off of a square-law device. M1 and M3 sit in moderate inversion, where gm / id is higher and the real device carries current well beyond that swing, so the model compresses earlier than the transistors (doc/model.md gives both).
