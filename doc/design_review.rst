Design review
=============

Each row is a failing case found by reading the plan against the specification, the fix that the design now carries, and the test or run that shows the fix. Results name the run that produced them. Rows R1 to R11 come from the first review of the plan, rows S1 to S3 from a second one. Rows T1 to T8 were found by simulating the first whole circuit (five corners, crossings at 1.08 V, two-tone and compression runs, start-up from 10 ns to 1 ms ramps, .noise contributions), and rows F1 to F4 by reading the revised layout and model plan against the sign-off tool's rules. Rows U1 to U16 come from a review of the signed-off amplifier that put the die in a package and read its supply wiring, and row G1 from the review of the plan that answers it. Only the rows that the package, ground and supply work closes are listed here. Severity is given with each case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 24 10

   * - Id
     - Failing case
     - Fix
     - Test or run
     - Result
   * - R1
     - The gm bench compared a mismatch sample with a second run of the same header and seed, so gm_dev_pct read 0% whatever the spread.
     - The reference gm comes from a separate run with the typical models, no mismatch draw and the typical corner's supply, temperature and parameters. The bench fails when that run fails or prints no gm.
     - tests/test_gm.py (typical header, missing figure, failed run), tests/test_rfmeas.py::test_deviation_in_both_orders, and the gm_mismatch row
     - passes; 30 samples spread from -9.2 to +9.6% (run of 2026-12-25, schematic)
   * - R2
     - Single-finger unit devices in the reference and replica gave a gm sigma of 8 to 13%.
     - The reference's narrow side and the replica are four unit groups each, and the wide side sixteen, as repeated instances.
     - gm_mismatch, 30 fixed-seed samples, sigma in the README
     - sigma 4.0% over 30 samples on the first circuit (schematic); 1.3% after T5 (extracted, see T5)
   * - R3
     - At L = 0.13 um, a replica whose drain sat 0.4 V above M1's moved gm by 20 to 37% between the cold corners.
     - The replica is a self-biased cascode stack of M1 and M2 groups, so its lower device sees M1's drain voltage.
     - gm_corners at the five corners, with vds_m1_v and vds_replica_v printed
     - -12.7% (ss_hot) to +11.6% (ff_cold); Vds of M1 and replica within 0.02 to 0.055 V (schematic); -12.5% to +11.6% on the extracted cells (see T5)
   * - R4
     - A 290 K source resistor read as 317 K in ngspice 45, so NF read 0.3 dB low.
     - The source resistor is noiseless and F = 1 + vn^2 / (4 k 290 K 50 ohm).
     - tests/test_rfmeas.py::test_matched_3db_pad_at_27c (a matched 3 dB pad at 27 C must read 3.09 dB)
     - passes
   * - R5
     - The gain budget of 18 dB hid a core gain near 30 dB, and an IIP3 near -18 dBm.
     - Gain is budgeted near 26 dB. The tank stays at 156 ohm or more, and only the output stage's gain may be traded for IIP3.
     - gain and function rows at every corner, and model_iip3_stretch
     - 24.4 to 26.9 dB over the five corners (schematic, first cut); after T3, gain 19.3 to 21.5 dB (extracted) and model IIP3 -9.80 to -5.86 dBm (make model-sweeps, 2026-12-25)
   * - R6
     - The headroom case was taken at ss_cold, while ss_hot at 1.08 V leaves M3 least margin.
     - RL is sized so that M3 keeps at least 0.3 V at ss_hot.
     - function row at ss_hot, which prints vds_m1_v and vds_m3_v
     - at ss_hot Vds is 0.29 V for M1 and 0.62 V for M3 (schematic)
   * - R7
     - Model parameters from schematic leaves cannot see the extracted output capacitance.
     - The model bench lists ensil_iref and ensil_rf as its cells and fits the model at each corner to their Y-parameters at GIN, SRC, DRN and OUT, so the extracted port capacitances are in c_gin, c_src, c_tank and c_out.
     - model_gain at every corner on the extracted cells (benches/model.py, bench model of signoff/ensil.toml), and tests/test_modelfit.py
     - met: gain error 0.004 to 0.171 dB at the five corners (make model-sweeps, extracted, 2026-12-25; the CI run in the README)
   * - R8
     - With the whole amplifier as one drawn cell, IBC became an inner net and the start-up probe had nowhere to go.
     - ensil_iref is a cell of its own, and the start-up bench probes IBC between ensil_iref and ensil_rf.
     - startup row
     - 0.66 to 1.07 us over the five corners (schematic)
   * - R9
     - Coil fits ending at twice self-resonance left mu to an extrapolated model up to 20 GHz.
     - The coil tool sweeps, fits and checks passivity up to the larger of twice self-resonance and 20 GHz.
     - tests/test_spiral_fit.py (passive and within its stated error up to 20 GHz)
     - passes
   * - R10
     - A failed operating point falls back silently, so a wrong bias could pass the small-signal rows.
     - The ac, sp and noise benches print M1's current at the operating point (id_m1_ma) and stop with an error when it lies more than 20% from a settled transient's.
     - every ac, sp and noise run
     - no run stopped in the final sign-off; the check stopped the gm bench at ss_cold on an earlier reference with a second operating point
   * - R11
     - The input resonance counted Cgs and Cex only.
     - Cex is sized in simulation with Cgd's Miller part, Cin and the wire loads in place.
     - the ac bench prints s11_best_ghz, which must lie within 2.40 to 2.48 GHz at tt
     - best match at 2.46 GHz at tt (schematic)
   * - S1
     - Only the two child cells were to be checked by DRC, LVS and extraction, so a miswired or illegal ensil_amp layout would pass every row.
     - ensil_amp has its own layout and a configuration of kind analog with DRC, LVS and the gain and stability rows on its extracted netlist.
     - signoff/ensil_amp.toml, and the planted fault tests/faults/ibo_strap_offset.patch
     - met, see F3
   * - S2
     - Coupling between the coils (k near 0.03 edge to edge) puts about j33 ohm in series with the input through coil_ld's current, enough to push S11 past -8 dB.
     - The coils are placed and wound as coils/placement.toml gives, their mutual inductances come from the same Grover sum, and ensil_lna holds the coupled model (ensil_coils) in every row.
     - tests/test_spiral_coupling.py, and the input_match, gain and stability rows at every corner
     - k of 0.008, -0.0001 and 0.0007; worst S11 -17.0 dB at ff_hot with coupling (schematic)
   * - S3
     - A diode-connected replica cannot hold M1's drain voltage at 1.32 V with the cascode gate on VDD, so gm moved with supply.
     - The cascode gate is biased from the self-biased replica (port VC), so M1 and the replica keep equal drain voltages at every supply (doc/notes/cascode-gate-bias.md).
     - gm_corners at ff_cold and ff_hot, with vds_m1_v and vds_replica_v
     - see R3
   * - T1
     - The replica's cascode MR2 left saturation at ff_hot (Vds 0.198 V against a vdss of 0.216 V) and at fast transistors, 1.08 V and 125 C (-13 mV), and the gap between M1's and the replica's drain grew from 32 to 55 mV. Severity: high, M1's current error doubled.
     - MR1's gate is taken from STACK through RS with MS as its load, which lifts the voltage that the two replica drains share, RC sets the split, and the cascode runs at half of M1's density (doc/notes/replica-saturation.md).
     - saturation_margin, a row of the project's own at every corner: the smallest Vds less vdss over MR1, MR2, M1, M2, MD, M3, MPC and MPO (benches/margins.sp); the same row at the five crossings (doc/crossings.md)
     - met: smallest margin 70.6 mV (MR1 at ff_hot), MR2 85 mV at ff_hot (signoff/ensil.toml in .ci/run, extracted ensil_iref and ensil_rf, 2026-12-25); 61.0 mV at the fast, 125 C, 1.08 V, wcs crossing (doc/crossings.md, extracted)
   * - T2
     - MPC, which drives IBC, kept 6 mV above its vdss at slow transistors, best-case passives, 1.08 V and 125 C, so IBC fell 3.4% below its mirror copy. Severity: medium.
     - The cascode at half of M1's density lowers the IBC node by about 70 mV in that case, and the PMOS units of the reference have W/L = 80 (doc/notes/ibc-headroom.md).
     - saturation_margin (MPC and MPO are in it) at every corner and crossing
     - met: MPC keeps 123 mV at ss_hot and 171 mV at ss_cold (signoff/ensil.toml in .ci/run, extracted ensil_iref and ensil_rf, 2026-12-25); every crossing met (doc/crossings.md, extracted)
   * - T3
     - Input P1dB was -24.3 dBm and IIP3 -12.8 dBm at tt, set by the output stage while the gain stood 16 dB above its limit. Severity: medium, a stretch figure and not a limit.
     - M3 runs as ten unit groups at 1.2 mA (2.5 times M1's density) into a 134 ohm load, trading gain ahead of and in the output stage for overdrive and a smaller swing.
     - `make twotone` and `make compression` (outside CI), recorded in doc/linearity.md
     - met on the schematic before the retune for the drawn wiring: IIP3 -5.8 dBm at tt and -7.7 dBm at ss_hot, input P1dB -17.3 dBm at tt, gain 20.3 dB or more at every corner, at 1.51 mW and 0.28 dB of NF for the output stage (doc/linearity.md); ss_cold compression not run; not repeated on the extracted layout
   * - T4
     - The 1 us ramp's capacitive kick started the reference by itself, so a misrouted start-up injector moved no row. Severity: high, a reference that does not start after a slow supply would pass sign-off.
     - benches/startup_release.sp releases the loop from zero current with the supply already up, where only the start-up path can start it, and the row startup_release asks 90% of the settled current 1 us after release.
     - startup_release at every corner; the planted fault tests/faults/startup_injector_on_pair_gate.patch must fail it, and tests/faults/startup_pullup_w_l_swapped.patch stays
     - met: 0.9988 or more at every corner (signoff/ensil.toml in .ci/run, extracted ensil_iref and ensil_rf, 2026-12-25); both planted faults caught by the faults check of the same run (startup_release, power)
   * - T5
     - gm sat at -12.7% at ss_hot with a mismatch sigma of 4.0%, so the worst of 30 samples there was near -22%. Severity: high.
     - The replica and the reference's pair grew fourfold (MR1 16 groups, MNA 16 and MNB 64), and each unit group is its own instance with its own mismatch draw.
     - gm_mismatch_corners, 30 fixed-seed samples at ss_hot and at ff_cold; gm_mismatch, 30 samples at tt
     - met: -14.3 to -10.0% at ss_hot and +8.7 to +15.5% at ff_cold over 30 samples each, -2.3 to +3.3% at tt (sigma 1.3%) (signoff/ensil.toml in .ci/run, extracted ensil_iref and ensil_rf, 2026-12-25)
   * - T6
     - The leaf schematics were grids of devices joined by labels, and ensil_iref held 352 symbols.
     - Each leaf is drawn as a circuit with wires, supply on top, vectored unit groups and the reason for each size beside the device; the table-to-schematic generator is gone and the start-up faults patch the .sch.
     - tests/test_schematics.py (wires in every leaf, ports as the symbol, no multiplier); `make schematic-pictures` writes doc/schematics/
     - passes; four SVG drawings in doc/schematics/
   * - T7
     - Gain from the supply to OUT was +7 to +8 dB from 0.1 to 2.44 GHz, because coil_ld ties DRN to VDD. Severity: low, no limit holds it.
     - ensil_rf fills its spare area with 3.34 pF of VDD to VSS MIM decoupling (XCD1 to XCD5), and the ac bench prints supply_gain_db at 2.44 GHz as a figure.
     - ac bench, supply_gain_db
     - printed, no limit: +6.0 to +7.0 dB at the five corners (signoff/ensil.toml in .ci/run, extracted ensil_iref and ensil_rf, 2026-12-25), with VDD from an ideal source, which the decoupling cannot change
   * - T8
     - Without PDK_ROOT, `make lna` ended in xschem errors; the coil tool gave an unknown key, a raw Errno and a bare --help for a placement file, a folder and a missing argument; couple.py and coupling.py had near-identical names.
     - The Makefile names a missing kit, xschem, ngspice, magic or signoff in one line each; the coil tool refuses each case with a clear error; the modules are spiral/combined.py and spiral/mutuals.py, and the placement file names the coupled subcircuit and its ports.
     - tests/test_makefile.py, tests/test_spiral_input.py
     - passes
   * - F1
     - Once ensil_rf is extracted and flat, probes below it (xcore.x, xout.d3, xbias.x) would name no node.
     - Every probed net inside ensil_rf (MID, REPLICA, STACK, VG, VC, LOAD) is labelled at its top level and probed as xrf.NAME.
     - function, gm, margins and startup benches on the extracted cells
     - every row runs on the extracted cells and gives a value (signoff/ensil.toml in .ci/run, extracted ensil_iref and ensil_rf, 2026-12-25)
   * - F2
     - spice/ensil_amp.spice carried two cparasitic loads, which LVS of ensil_amp would refuse.
     - spice/ensil_amp.spice holds devices and subcircuits only; the two strap loads live in benches/ensil_amp_lines.spice, which only the benches load.
     - tests/test_assembly.py; lvs of signoff/ensil_amp.toml
     - passes; LVS of ensil_amp matches 537 devices and 6 ports (signoff/ensil_amp.toml in .ci/run, 2026-12-25)
   * - F3
     - RF routes drawn only in ensil_amp would be simulated by no row of the main configuration.
     - Every RF route and the coils' landing pads lie inside ensil_rf; ensil_amp adds only the four TopMetal2 straps of VSS, IBC, IBO and VDD.
     - signoff/ensil_amp.toml: drc, lvs, gain and stability on the extracted ensil_amp with the coils' models, and the planted fault tests/faults/ibo_strap_offset.patch, which LVS must catch
     - met: gain 19.32 to 21.50 dB and mu 1.064 to 1.074 at the five corners on the extracted ensil_amp; the offset strap fails LVS (signoff/ensil_amp.toml in .ci/run, 2026-12-25)
   * - F4
     - The model's odd-order terms were to come from a low-frequency sweep, but CIN and CC block DC at the ports and the gates are fed through about 21 kohm, so the sweep gives zero and IIP3 reads infinite.
     - The model bench drives GIN and DRN at 2.44 GHz at three levels each and takes a2 from the second harmonic and a3 from the change of the tone's transfer with level. The gate-bias networks (r_g, c_f, r_f and r_b) are in the model, since two tones 10 MHz apart see them.
     - model_iip3_stretch at every corner, and make model-check (the model's two-tone intercept against the transistors' at tt, within 1 dB)
     - met: model IIP3 -5.86 dBm against -6.28 dBm on the extracted transistors at tt, 0.42 dB apart (make model-check, 2026-12-25); -9.80 to -5.86 dBm on the model over the five corners
   * - U1
     - Every VSS path of ensil_rf from its pin to the rings and devices ran on 0.3 um Metal1 substrate-tie strips, about six times the kit's limit of 1 mA per um at 1.9 mA, with about 38 ohm that lifted the internal VSS by 70 mV and raised M1's current from 2.56 to about 6 mA. ensil_iref's ring hung on the same kind of strip. Severity: high.
     - VDD and VSS run on straps from each pin to each device group, sized for the group's ff_hot current at the kit's DC limit with a factor of two in hand; tie strips only tie. ensil_rf's VSS comes down a TopMetal2 strap 12 um wide onto a TopMetal1 plane and metal5 straps over the core, and ensil_iref's MNA rows and RB reach the VSS pad on 1 um Metal3 lines (doc/notes/supply-straps.md).
     - tools/supply_straps.py on each drawn GDS (narrowest cut of each net from its pin to each group, and all groups together) in tests/test_supply_straps.py, with known-answer cases; the planted fault tests/faults/iref_strap_tie_width.patch, which the check catches (signoff/ensil_iref.toml); tools/strap_operating_point.py, an operating point with the straps' resistance in place (doc/notes/supply-strap-resistance.md)
     - met: every group holds at least twice its ff_hot current; M1's current moves by 0.49 to 0.70% over the five corners with the straps' resistance at 125 C (schematic cells, commit 7ef6ed1)
   * - U3
     - coil_ls returned to an ideal ground in every bench, and ensil_rf had no ground landing for it.
     - coil_ls and the RFIN diode to ground return to VSSRF, a pin of its own landed on TopMetal2 at ensil_rf's lower left corner beside SRC and bonded on two wires to the board's ground. VSSRF taps no substrate.
     - every RF bench through benches/lna_fixture.spice and benches/package.spice; LVS of ensil_rf and ensil_amp with VSSRF as a port
     - met, see the README's results
   * - U9
     - The stability row's smallest mu (1.064 to 1.074 at 0.1 GHz) was 1/abs(S22) of the 2 kohm mixer resistor, so the row could not see an oscillation where the amplifier has gain.
     - The sp bench sweeps 1 MHz to 20 GHz, and rfmeas.py prints mu_band_min, the smaller of mu and mu' over the frequencies where abs(S21) is above 1. The row stability_band holds it to 1.2 or more.
     - tests/test_rfmeas.py (an attenuator with no gain fails, a hand-worked mu', the smaller picked in both orders); the stability_band row at every corner
     - met: 1.427 to 1.712 over the five corners (sp bench, extracted, commit 9e17333, doc/notes/package-retune.md)
   * - U10
     - Supply current and power were given at tt only, while ff_hot drew 7.26 mA (9.57 mW).
     - The power bench prints the supply current drawn from the board, and the row supply_current holds it at every corner to 8 mA; the datasheet gives min, typ and max.
     - supply_current at every corner
     - see the README's results
   * - U11
     - The gm bench kept its typical run in build/gm_typical across runs, keyed on text that left out the kit's model files.
     - The typical run (op and ac) is made afresh in each run's own folder, and benches/gm.py and benches/model.py run ngspice and read its figures through benches/spicerun.py. The bias cross-check is one include at 5% (benches/bias_check.spice).
     - tests/test_gm.py::test_every_run_is_made_afresh_in_the_run_folder
     - passes
   * - U15
     - With the die's one VSS bonded through 0.5 nH, mu fell to 0.073 at 2.51 GHz, and with 1 nH a kick with RFIN shorted oscillated at 1 V peak to peak, because coil_ls, the output stage, the load and the ESD pair shared the wire. Severity: high.
     - coil_ls and the RFIN diode to ground return on VSSRF, and 112 pF of decoupling (48 pF plain and 64 pF through 5 ohm of rppd, thin-oxide PMOS with the gate on VSS) sits between VDD and VSS on the die (doc/notes/decoupling.md).
     - stability and stability_band with the package at every corner; kick_open and kick_short (ring at OUT 20 ns after a kick into GIN, at most -20 dB); the planted fault tests/faults/decoupling_removed.patch, caught by supply_impedance
     - met: mu at least 1.051 from 1 MHz to 20 GHz; kicks -42.98 to -64.99 dB (extracted, commit 31ebd78, doc/notes/decoupling.md)
   * - U16
     - 1 nH on VDD resonated with the 3.34 pF of decoupling at 2.76 GHz (53.6 ohm on the die's supply): gain fell by 5.4 dB at tt and NF reached 5.07 dB at ss_hot.
     - The same decoupling holds the die's supply near 1.2 ohm at 2.44 GHz.
     - supply_impedance (at most 20 ohm from 1 MHz to 20 GHz, every wire 30% longer); noise_figure and gain with the package at every corner; supply_rejection
     - met for the impedance (12.9 to 13.4 ohm) and the gain, within 0.1 dB of ideal VDD and VSS wires at tt; NF at most 3.43 dB at ss_hot. supply_rejection is not met: +2.86 to +4.98 dB against -15 dB, because half the board's ripple appears on the die's VSS, under the input device (doc/notes/supply-rejection.md, listed in signoff/pending)
   * - G1
     - 60 pF of decoupling with half through 1 ohm left the bond-wire resonance at a Q of 13, and damped to a Q of 3 it raised the supply at 2.44 GHz to 2.1 ohm.
     - 48 pF plain and 64 pF through 5 ohm, sized on a sweep of the split and the damping (doc/notes/decoupling.md).
     - supply_impedance at every corner
     - met: largest 12.94 to 13.37 ohm near 0.3 GHz, 1.18 to 1.28 ohm at 2.44 GHz (extracted, commit 31ebd78)
