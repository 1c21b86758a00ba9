# a small configuration in the form of signoff/ensil.toml, for tests/test_datasheet.py

[library]
cells = ["ensil_iref", "ensil_rf"]
layout = "build/gds/{cell}.gds"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
unit = "dB"
about = "Voltage gain at 2.44 GHz"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 5.0
unit = "dB"
about = "Noise figure at 2.44 GHz"

[[spec]]
name = "gm_mismatch"
figure = "gm.gm_dev_pct"
min = -20
max = 20
unit = "%"
samples = 3
about = "Core transconductance against its typical value, 3 samples"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 10
unit = "mW"
corners = ["tt"]
about = "Total power"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model gain against the extracted transistors"
