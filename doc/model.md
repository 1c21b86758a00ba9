# Verilog-A model of ensil_rf

The module ensil_rf_va (model/ensil_rf.va) stands in for ensil_rf between the same eight pins (VDD, VSS, IBC, IBO, GIN, SRC, DRN and OUT). The coils' fitted subcircuits, the pad's ESD pair and the mixer load around it are the ones that the transistor testbenches use. It is compiled with OpenVAF (OpenVAF-reloaded, on the machine's PATH, checked by .ci/run) and loaded into ngspice with `pre_osdi`. Its parameters are not typed in. The model bench (benches/model.py, bench `model` of signoff/ensil.toml) fits them at every corner to runs of the extracted ensil_iref and ensil_rf through their pins, and then holds the model against the transistors in the same run.

## Equations

The model is continuous-time only, with no cross, timer, transition, idtmod or absdelay. Inner nodes are vg (M1's gate), flt (the bias filter), mid (M1's drain), g3 (M3's gate) and ld (M3's drain). Voltages of vg, mid and g3 are deviations from their operating point.

| Part | Equation | Parameters |
|---|---|---|
| mirror inputs | I(IBC) = V(IBC) / r_ibc, I(IBO) = V(IBO) / r_ibo | r_ibc, r_ibo |
| port capacitances | C d/dt V at GIN, SRC and OUT | c_gin, c_src, c_out |
| input coupling | c_in from GIN to vg | c_in |
| gate bias feed | r_g from vg to flt, c_f and r_f from flt to VSS | r_g, c_f, r_f |
| M1 | i1 = stage(V(vg, SRC)), from mid to SRC, with gmb1 V(VSS, SRC) and gds1 V(mid, SRC) | id1, gm1, gm1_2, gm1_3, lim1, gmb1, gds1 |
| M1 capacitances | c_gs to SRC, c_gv to VSS, c_gm to mid, c_gd to DRN | c_gs, c_gv, c_gm, c_gd |
| cascode M2 | id1 - gm1 V(mid) from DRN to mid, gm1 tau_cas on mid | tau_cas |
| tank at DRN | c_tank and g_tank from DRN to VDD (CTR, RQ, the cascode's output and the wiring) | c_tank, g_tank |
| coupling into the output stage | c_c from DRN to g3, c_g3 and r_b from g3 to VSS, c_gd3 from g3 to ld | c_c, c_g3, r_b, c_gd3 |
| M3 | i3 = stage(V(g3)), from ld to VSS | id3, gm3, gm3_2, gm3_3, lim3 |
| load | g_ld from VDD to ld, c_ld to VSS, c_o from ld to OUT | g_ld, c_ld, c_o |
| supply decoupling | c_dd and g_dd from VDD to VSS, and c_dr through r_dr from VDD to VSS (inner node damped) | c_dd, c_dr, r_dr, g_dd |

Each stage's current is the fitted polynomial id + gm v + a2 v^2 + a3 v^3 about its bias. For a large drive the gate swing v is limited at lim1 or lim3 by v / (1 + (v / lim)^12)^(1/12), which is flat to the 13th order and so leaves the fitted terms as they are, and the current is then held at or above zero by a smooth ramp whose corner is a fiftieth of the bias. M2 is taken with M1's transconductance, because only the time constant of its source node shows at the pins.

The model has no noise sources, so it serves gain, match, compression and intermodulation, and never noise figure.

## Extraction

At each corner the bench writes one deck with signoff's header and netlist of the listed cells. ensil_iref feeds ensil_rf as in ensil_amp, each supply and bias line has its own 0 V probe, and every RF pin is held by a source at its DC level in the LNA (GIN, SRC and OUT at 0 V, DRN at VDD). The deck runs these analyses.

| Run | Gives |
|---|---|
| operating point, checked against a settled transient within 5% (benches/bias_check.spice) | id1 (SRC), id3 (the supply pin of ensil_rf), r_ibc and r_ibo (voltage over current at IBC and IBO) |
| four ac runs, one pin driven at a time, 1 MHz to 10 GHz, 20 points a decade | the 4 x 4 Y-parameters at GIN, SRC, DRN and OUT |
| an ac run with ripple on ensil_rf's own VDD pin, every other pin held | the admittance into VDD, from which the decoupling's branches are fitted |
| GIN driven at 2.44 GHz with 15, 30 and 60 mV, 7 periods | M1's a2 and a3 (gm1_2, gm1_3) from the current into DRN |
| DRN driven at 2.44 GHz with 30, 60 and 120 mV about VDD, 7 periods | M3's a2 and a3 (gm3_2, gm3_3) from the current into OUT |
| GIN driven with 0.2 V and DRN with 0.8 V, 7 periods | the swing limits lim1 and lim3, from the compression of the tone at those drives |

The linear parameters are fitted to the Y-parameters by least squares in benches/modelfit.py, first the input side (GIN and SRC driven) and then the output side (DRN and OUT driven), 24 fixed-seed starts each, and then all together. Each entry's error is taken relative to the largest entry of its row, the band from 1.8 to 3.2 GHz counts four times and the range below 100 MHz a third. The bench prints the largest remaining error between 2.2 and 2.7 GHz as fit_error_pct.

The odd-order terms cannot come from a DC sweep, because CIN and CC block DC at the pins and the gates are fed through about 21 kohm, so the drive is at RF. The fitted linear network carries each drive to the stage's controlling voltage and each current back to the observed pin. a2 comes from the second harmonic at the lowest level. a3 comes from the change of the tone's own transfer with level, fitted against the square of the level with a fifth-order term beside it, less the a2 squared products that the network returns to the controlling voltage at DC and at twice the tone. The third harmonic is not used for a3, because at 7.3 GHz it mostly carries the device's nonlinear capacitances (doc/notes/model-odd-terms.md). Each swing limit is searched from 0.2 to 20 times 2 id / gm (the overdrive of a square-law device at that bias) for the value at which the model's tone at the large drive falls as far below its small-signal value as the transistors' does, and the bench prints how many limits lie at an end of that search (limits_at_search_end).

In the package the die's supply is no longer held by an ideal source, so the model carries ensil_rf's own decoupling. fit_supply in benches/modelfit.py takes the admittance into VDD, less what the fitted tank and output load already carry there, and fits a plain capacitance, a damped one through its resistance and a conductance (48.8 pF, 61.4 pF through 5.0 ohm at tt, against the 48 pF, 64 pF and 5 ohm drawn). Without these branches the model's gain stood 1.3 dB above the transistors' at tt in the package.

The fitted parameters describe the pins, and where two elements only show together at the pins the fit may split them differently from the drawn devices. c_in, for example, is 1.19 pF at tt against 2.4 pF drawn, and c_c and c_g3 trade against each other from corner to corner. tests/test_modelfit.py recovers a known network from its own Y-parameters (gm1 within 2%, c_o within 5%, Y within 0.5% in the band), recovers known a2 and a3 from synthetic drives, and fails on missing or garbled input.

## Figures

The model bench runs the transistors (ensil_amp from the listed cells) and the model in the LNA fixture, each with an ac run from 2.40 to 2.48 GHz, and the model alone in the transistors' two-tone testbench (2.44 and 2.45 GHz, -40, -36 and -32 dBm each, 300 ns from the operating point, from 99 ns). Its decks use benches/ensil_amp_model.spice, which leaves ensil_iref out of the model's runs, because the model takes its bias from its parameters and the reference's transistors would slow every time step (doc/notes/model-reference-left-out.md).

In the package, the CI run of commit 20cdba1 gives gain_error_db of 0.26, 0.15, 0.27, 0.26 and 0.06 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot and model IIP3 of -5.21 to -8.77 dBm (README). The figures below were made before the package and the decoupling, and the sweeps have not been run again since.

Figures of `make model-sweeps` (benches/model_sweeps.toml, the same bench with the sweeps below, extracted ensil_iref and ensil_rf at the five corners, commit 7523eef, 2026-12-25):

| Corner | fit error (%) | Transistors, gain (dB) | Model, gain (dB) | gain_error_db | Model S11 (dB) | Model IIP3 (dBm) | lim1, lim3 (V) | Model P1dB (dBm) | OUT at P1dB (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.69 | 21.24 | 21.34 | 0.107 | -17.43 | -5.86 | 0.100, 0.563 | -12.0 | 828 |
| ss_cold | 2.10 | 20.55 | 20.55 | 0.004 | -16.15 | -6.99 | 0.099, 0.507 | -11.2 | 827 |
| ss_hot | 0.96 | 19.32 | 19.49 | 0.164 | -17.87 | -9.80 | 0.102, 2.90 (end) | -16.2 | 407 |
| ff_cold | 2.18 | 21.50 | 21.60 | 0.107 | -16.84 | -7.72 | 0.099, 0.335 | -11.7 | 884 |
| ff_hot | 1.24 | 20.88 | 21.05 | 0.171 | -15.56 | -6.04 | 0.103, 0.719 | -12.8 | 731 |

model_gain holds at every corner with at least 0.33 dB to spare, and model_iip3_stretch (-12 dBm) is met at every corner. The transistors' S11 at the same corners lies between -15.4 and -18.5 dB (README). At ss_hot the transistors' output stage compresses less at the 0.8 V drive than the fitted polynomial does with no limit at all (its a3 is negative there), so lim3 lies at the end of the search and the compression at ss_hot is the polynomial's own.

## Records on the model

`make model-sweeps` adds a two-tone sweep from -40 to -12 dBm a tone and a compression sweep from -36 to -4 dBm in 2 dB steps to the bench at every corner. The five corners take about 5 minutes with five jobs, of which the characterisation takes 2.5 minutes a corner. The intercept taken at each level from its own products stays within 0.4 dB from -40 to -26 dBm a tone at every corner (tt -5.90 to -5.70 dBm, ss_hot -9.75 to -10.06 dBm). Above that the peaks of the two tones reach the stages' limits and the intercept read at one level moves between -11.1 and -1.9 dBm. doc/datasheet/linearity.png draws both sweeps with the transistors' records.

## Model against transistors

`make model-check` runs the transistors' two-tone bench at tt (benches/linearity.toml, extracted, about two and a half hours on a loaded machine) and the model bench at tt, and tools/model_check.py compares the intercepts within 1 dB. On 2026-12-25 (commit 7523eef) it gave:

| | IIP3 (dBm) | lower, upper product's intercept (dBm) | third-order slopes | gain (dB) |
|---|---|---|---|---|
| transistors, extracted | -6.28 | -6.28, -4.79 | 2.95, 3.04 | 21.22 |
| model | -5.86 | -5.86, -0.06 | 2.98, 2.97 | 21.33 |

The model's IIP3 lies 0.42 dB above the transistors', so it agrees within 1 dB. The upper product, which does not set IIP3, is 4.7 dB weaker in the model than in the transistors. The two products differ through the second-order terms mixed with the 10 MHz difference tone at the gate-bias networks, and the model reproduces the 10 MHz product at OUT within 10% (0.88 against 0.80 mV at -40 dBm) but not the phase that sets the upper product.

The transistors' compression was run at tt on the schematic (`signoff sim benches/linearity.toml compression --corner tt --schematic`, 2026-12-25, the core as retuned for its drawn wiring): gain 19.38 dB at -36 dBm, input P1dB -15.28 dBm with 452 mV at OUT, and at most 0.10 dB of expansion before it. The model at tt compresses 3.3 dB later (-11.98 dBm) and swings 828 mV at OUT. Its limits come from drives with OUT held at 0 V, where M3's drain hardly moves, while in the LNA M3's drain swings far enough to leave saturation, which the model does not describe. The two earlier limits, the square-law overdrive 2 id / gm and a limit taken at a 0.4 V drive, gave -21.5 dBm and -13.6 dBm at tt and failed to compress at ff_cold (doc/notes/model-large-signal.md).
