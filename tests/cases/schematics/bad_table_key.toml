# expect: table has unknown key 'version'
name = "bad_table_key"
version = 2
ports = ["VDD", "VSS", "IN", "OUT"]

[[device]]
name = "MN1"
symbol = "sg13_lv_nmos"
pins = { D = "OUT", G = "IN", S = "VSS", B = "VSS" }
params = { w = "4u", l = "0.13u", ng = 4 }

[[device]]
name = "RL"
symbol = "rppd"
pins = { P = "VDD", M = "OUT", body = "VSS" }
params = { w = "1u", l = "4u" }
