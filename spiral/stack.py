"""Layer data of the SG13G2 back end, from its process specification and layout rules."""

# heights above the silicon surface, um: field oxide, Metal1 to Metal5 with their
# dielectrics, then TopVia1 dielectric, TopMetal1, TopVia2 dielectric, TopMetal2
FIELD_OXIDE = 0.40
LOWER_STACK = 0.64 + 0.42 + 4 * 0.54 + 4 * 0.49 + 0.85
TOPMETAL1_BOTTOM = FIELD_OXIDE + LOWER_STACK
TOPMETAL1_THICKNESS = 2.0
TOPMETAL2_BOTTOM = TOPMETAL1_BOTTOM + TOPMETAL1_THICKNESS + 2.8
TOPMETAL2_THICKNESS = 3.0

OXIDE_PERMITTIVITY = 4.1
SUBSTRATE_RESISTIVITY = 0.50          # ohm m (50 ohm cm)
SUBSTRATE_THICKNESS = 750.0           # um

LAYERS = {
    "TopMetal2": {
        "bottom": TOPMETAL2_BOTTOM,
        "thickness": TOPMETAL2_THICKNESS,
        "sheet": 0.011,
        "tc1": 3800e-6,
        "parameter": "rsh_tm2",
        "min_width": 2.00,
        "min_spacing": 2.00,
    },
    "TopMetal1": {
        "bottom": TOPMETAL1_BOTTOM,
        "thickness": TOPMETAL1_THICKNESS,
        "sheet": 0.018,
        "tc1": 3700e-6,
        "parameter": "rsh_tm1",
        "min_width": 1.64,
        "min_spacing": 1.64,
    },
}

CORNERS = {
    "tt": {"rsh_tm2": 0.011, "rsh_tm1": 0.018},
    "slow": {"rsh_tm2": 0.0145, "rsh_tm1": 0.021},
    "fast": {"rsh_tm2": 0.0075, "rsh_tm1": 0.015},
}
NOMINAL_TEMPERATURE = 27.0
