# expect: device MN1 has unknown key 'mult'
name = "bad_device_key"
ports = ["VDD", "VSS", "IN", "OUT"]

[[device]]
name = "MN1"
symbol = "sg13_lv_nmos"
pins = { D = "OUT", G = "IN", S = "VSS", B = "VSS" }
params = { w = "4u", l = "0.13u", ng = 4 }
mult = 2

[[device]]
name = "RL"
symbol = "rppd"
pins = { P = "VDD", M = "OUT", body = "VSS" }
params = { w = "1u", l = "4u" }
