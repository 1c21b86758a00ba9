# expect: device MN1 count must be an integer from 1 to 64
name = "bad_count"
ports = ["VDD", "VSS", "IN", "OUT"]

[[device]]
name = "MN1"
symbol = "sg13_lv_nmos"
pins = { D = "OUT", G = "IN", S = "VSS", B = "VSS" }
params = { w = "4u", l = "0.13u", ng = 4 }
count = 0

[[device]]
name = "RL"
symbol = "rppd"
pins = { P = "VDD", M = "OUT", body = "VSS" }
params = { w = "1u", l = "4u" }
