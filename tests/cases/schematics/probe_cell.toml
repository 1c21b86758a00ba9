name = "probe_cell"
ports = ["VDD", "VSS", "IN", "OUT"]

[[device]]
name = "MN1"
symbol = "sg13_lv_nmos"
pins = { D = "OUT", G = "IN", S = "VSS", B = "VSS" }
params = { w = "4u", l = "0.13u", ng = 4 }
count = 2
why = "input pair, repeated for its own mismatch draw"

[[device]]
name = "MP1"
symbol = "sg13_lv_pmos"
pins = { D = "OUT", G = "NB", S = "VDD", B = "VDD" }
params = { w = "2u", l = "0.5u", ng = 2 }
why = "current-source load"

[[device]]
name = "MP2"
symbol = "sg13_lv_pmos"
pins = { D = "NB", G = "NB", S = "VDD", B = "VDD" }
params = { w = "2u", l = "0.5u", ng = 2 }
why = "diode sets the load's gate"

[[device]]
name = "RB"
symbol = "rppd"
pins = { P = "NB", M = "VSS", body = "VSS" }
params = { w = "0.5u", l = "6u", b = 1 }
why = "bias current of the diode"

[[device]]
name = "CL"
symbol = "cap_cmim"
pins = { c0 = "OUT", c1 = "VSS" }
params = { w = "10u", l = "10u" }
why = "output load"

[[device]]
name = "RT"
symbol = "ptap1"
pins = { P = "VSS", M = "SUB" }
params = { w = "0.78u", l = "0.78u" }
why = "substrate tie"
