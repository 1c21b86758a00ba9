# expect: device MN1 pin S net 'gnd' is reserved by ngspice
name = "bad_gnd"
ports = ["VDD", "VSS", "IN", "OUT"]

[[device]]
name = "MN1"
symbol = "sg13_lv_nmos"
pins = { D = "OUT", G = "IN", S = "gnd", B = "VSS" }
params = { w = "4u", l = "0.13u", ng = 4 }

[[device]]
name = "RL"
symbol = "rppd"
pins = { P = "VDD", M = "OUT", body = "VSS" }
params = { w = "1u", l = "4u" }
