# ENSIL

ENSIL is a 2.44 GHz low-noise amplifier for the receiver of an industrial wireless sensor transceiver, delivered as hard IP on IHP SG13G2. It takes a 50 ohm antenna-side input, drives a mixer input of 200 fF in parallel with 2 kohm, and runs from one 1.08 to 1.32 V supply between -40 and 125 C. It carries its own constant-gm current reference and bias distribution. The core is an inductively degenerated cascode, and a common-source stage drives the mixer.

The three spiral coils are not single-frequency pi models. They come from the project's own coil tool, spiral, which computes each coil from its drawn geometry with the distributed closed-form method of Krafesik and Dawson (an image spiral in the ground plane, and every mutual weighted by the phase lag between its segments), adds the silicon substrate, and fits a broadband subcircuit for ngspice. The coupling between the three coils at their placement on the die is in the model too, so input match and gain follow the drawn coils.

```
            ensil_coils (coil_lg, coil_ls, coil_ld and their mutuals)
 RFIN o---[ coil_lg ]---+ GIN                     VDD ---[ coil_ld ]---+ DRN
                        |                                              |
   +--------------------+----------------------------------------------+------------------+
   | ensil_rf           |                                              |                  |
   |     +--------------+---------------------------+                  |  +------------+  |
   |     | ensil_core   Cin, Cex, M1, M2, Ctr, Rq   +------------------+--+ ensil_out  +--+---o OUT
   |     +----+---------+-------------+-------------+                     | Cc, M3, RL |  |
   |          | VC      | SRC         | VG                                +-----+------+  |
   |     +----+---------+-------------+---+                                     |         |
   |     | ensil_bias  replica, Rf Cf, Rg |                                     |         |
   |     +----------------+---------------+                                     |         |
   +----------------------+-----------------------------------------------------+---------+
                          | IBC         | SRC                                   | IBO
                          |         [ coil_ls ]                                 |
                          |            VSS                                      |
                       +--+-----------------------------------------------------+--+
                       | ensil_iref  constant-gm beta multiplier with start-up       |
                       +-------------------------------------------------------------+
```

## Results

Every figure below comes from `signoff run signoff/ensil.toml` on 2026-12-25, with all transistors simulated from the schematic (estimated wire loads, no layout yet) and the coils as their fitted models. The rows that the specification holds on the extracted layout or on the Verilog-A model are met here on the schematic only, and stay open until the layout and the model exist.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| function_tt, function: tone gain after a cold start (dB) | at least 10 | 26.2 | 25.1 | 23.9 | 26.9 | 26.1 | schematic |
| gain: voltage gain at 2.44 GHz (dB) | at least 10 | 26.4 | 25.7 | 24.4 | 26.9 | 26.2 | schematic |
| noise_figure (dB) | at most 5.0 | 1.94 | 1.70 | 2.87 | 1.45 | 2.37 | schematic |
| noise_figure_stretch (dB) | at most 3.5, tt | 1.94 | | | | | schematic |
| input_match: worst S11, 2.40 to 2.48 GHz (dB) | at most -8 | -23.3 | -18.3 | -21.2 | -19.2 | -17.0 | schematic |
| stability: smallest mu, 0.1 to 20 GHz | at least 1.0 | 1.093 | 1.087 | 1.091 | 1.083 | 1.082 | schematic |
| gm_corners: gm of M1 against tt (%) | within 20 | 0 | -10.9 | -12.7 | +11.6 | +8.4 | schematic |
| gm_mismatch: 30 fixed-seed samples at tt (%) | within 20 | -9.2 to +9.6, sigma 4.0 | | | | | schematic |
| startup: reference at 90% from the ramp's start (us) | at most 2.0 | 0.82 | 1.07 | 0.87 | 0.75 | 0.66 | schematic |
| power (mW) | at most 10, tt | 4.80 | | | | | schematic |
| model_gain: model against extracted transistors (dB) | at most 0.5 | open | | | | | not built |
| model_iip3_stretch (dBm) | at least -12 | open | | | | | not built |

![Gain and S11 at the five corners](doc/ac_corners.png)

The curves above are the ac bench of the same run at the five corners (schematic), drawn by tools/plot_ac.py. The smallest mu lies at 0.1 GHz at every corner, where the output coupling capacitor leaves |S22| near 0.92.

Operating points from the same run (gm bench and function bench):

| Quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| M1 drain current (mA) | 2.67 | 1.96 | 2.61 | 2.83 | 3.65 |
| gm of M1 (mS) | 30.8 | 27.4 | 26.8 | 34.3 | 33.3 |
| Vds of M1 and of the replica (V) | 0.278, 0.246 | 0.227, 0.209 | 0.295, 0.264 | 0.267, 0.235 | 0.336, 0.281 |
| Vds of M3 after the cold start (V) | 0.77 | 0.73 | 0.62 | 0.90 | 0.77 |

## Using it

Two commands serve a fresh machine with the IHP SG13G2 kit under $PDK_ROOT, ngspice, xschem and signoff installed. The first builds the coils and the netlists and runs the whole amplifier on transistors at the typical corner (the tone after a cold start). The second installs the Python packages, builds everything and runs the tests and the sign-off.

```
make lna
.ci/run
```

`make test` runs the tests alone (pytest, including the coil tool's tests and the arithmetic of the benches). `make signoff` runs the sign-off alone.

The project needs `signoff`, the sign-off tool of this design flow, which simulates every bench at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in signoff/pending, which CI prints. Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest is needed, and .ci/run installs them.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| RFIN | input | from the 50 ohm antenna side, through the pad with its 2 kV ESD pair |
| OUT | output | to the mixer input, 200 fF in parallel with 2 kohm, AC coupled |

## Sources

| Path | Contents |
|---|---|
| xschem/cells/*.toml, xschem/draw.py | tables of the four leaf cells, with the reason for each size, and the script that types out their schematics |
| xschem/*.sch, xschem/*.sym | leaf schematics and symbols, generated by draw.py from the tables |
| spice/ | hand-written upper levels ensil_rf, ensil_amp and ensil_lna |
| spiral/, coils/ | the coil tool and the coil and placement files |
| benches/ | ngspice testbenches, the gm command bench and the measurement script |
| signoff/ | sign-off configuration, the specification's limits and the list of open items |
| doc/ | coil tool reference, design review and design notes |
| tests/ | pytest suites, test inputs in tests/cases and planted faults in tests/faults |

The leaf cells are sized as follows. ensil_iref is a constant-gm beta multiplier of unit groups of M1 (sg13_lv_nmos, w = 4 um, l = 0.13 um, ng = 4). ensil_bias carries a self-biased cascode replica of one sixteenth of M1 and M2, so the core's M1 and the replica see the same drain voltage at every supply (doc/notes/cascode-gate-bias.md). M1 and M2 are 64 unit groups each at about 2.6 mA. The output stage M3 is 18 unit groups at about 0.9 mA with a 450 ohm rppd load.

## Open items

signoff/pending lists everything not met or not built. Today that is the Verilog-A model and its rows, the layout of ensil_rf and ensil_iref with their own configurations (and one of ensil_amp), the layout fault and the model fault. The planted circuit fault in the reference's start-up (tests/faults/startup_pullup_w_l_swapped.patch) is run by every sign-off and fails function_tt, as it must.
