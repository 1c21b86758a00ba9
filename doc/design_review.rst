Design review
=============

Each row is a failing case found by reading the plan against the specification, the fix that the design now carries, and the test or run that shows the fix. Results name the run that produced them. Rows R1 to R11 come from the first review of the plan, rows S1 to S3 from a second one.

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
     - sigma 4.0% over 30 samples (schematic)
   * - R3
     - At L = 0.13 um, a replica whose drain sat 0.4 V above M1's moved gm by 20 to 37% between the cold corners.
     - The replica is a self-biased cascode stack of M1 and M2 groups, so its lower device sees M1's drain voltage.
     - gm_corners at the five corners, with vds_m1_v and vds_replica_v printed
     - -12.7% (ss_hot) to +11.6% (ff_cold); Vds of M1 and replica within 0.02 to 0.055 V (schematic)
   * - R4
     - A 290 K source resistor read as 317 K in ngspice 45, so NF read 0.3 dB low.
     - The source resistor is noiseless and F = 1 + vn^2 / (4 k 290 K 50 ohm).
     - tests/test_rfmeas.py::test_matched_3db_pad_at_27c (a matched 3 dB pad at 27 C must read 3.09 dB)
     - passes
   * - R5
     - The gain budget of 18 dB hid a core gain near 30 dB, and an IIP3 near -18 dBm.
     - Gain is budgeted near 26 dB. The tank stays at 156 ohm or more, and only the output stage's gain may be traded for IIP3.
     - gain and function rows at every corner; model_iip3_stretch once the model exists
     - 24.4 to 26.9 dB over the five corners (schematic)
   * - R6
     - The headroom case was taken at ss_cold, while ss_hot at 1.08 V leaves M3 least margin.
     - RL is sized so that M3 keeps at least 0.3 V at ss_hot.
     - function row at ss_hot, which prints vds_m1_v and vds_m3_v
     - at ss_hot Vds is 0.29 V for M1 and 0.62 V for M3 (schematic)
   * - R7
     - Model parameters from schematic leaves cannot see the extracted output capacitance.
     - The model bench characterises ensil_rf through its ports.
     - model_gain, not built yet (listed in signoff/pending)
     - open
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
     - ensil_amp is to get its own layout key and a configuration of kind analog with DRC, LVS and a gain row on its extracted netlist.
     - not built yet (layout_configs in signoff/pending)
     - open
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
