cell = "lo_case_extra_device"

[range]
w_n = ["0.3u", "0.74u"]
w_p = ["0.3u", "1.12u"]
l = ["0.13u", "0.18u"]
ng = ["1", "1"]

[devices]
w_n = ["MN1"]
w_p = ["MP1"]

[[set]]
name = "default"
w_n = "0.5u"
w_p = "0.74u"
l = "0.13u"
ng = "1"
