# expect: instance name 'MN1_2' is used twice
name = "bad_duplicate"
ports = ["VDD", "VSS", "IN", "OUT"]

[[device]]
name = "MN1"
symbol = "sg13_lv_nmos"
pins = { D = "OUT", G = "IN", S = "VSS", B = "VSS" }
params = { w = "4u", l = "0.13u", ng = 4 }
count = 2

[[device]]
name = "MN1_2"
symbol = "sg13_lv_nmos"
pins = { D = "OUT", G = "IN", S = "VSS", B = "VSS" }
params = { w = "4u", l = "0.13u", ng = 4 }

[[device]]
name = "RL"
symbol = "rppd"
pins = { P = "VDD", M = "OUT", body = "VSS" }
params = { w = "1u", l = "4u" }
