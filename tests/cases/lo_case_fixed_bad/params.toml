cell = "lo_case_fixed_bad"

[range]
w_n = ["0.3u", "0.52u"]
w_p = ["0.3u", "0.84u"]
l = ["0.13u", "0.18u"]
ng = ["1", "1"]

[devices]
w_n = ["MN1"]
w_p = ["MP1"]
fixed = {MN2 = ["0.4u", 0]}

[[set]]
name = "default"
w_n = "0.4u"
w_p = "0.6u"
l = "0.13u"
ng = "1"
