cell = "lo_case_rppd_missing"

[range]
itail = ["200u", "400u"]
rload = ["1k", "2.5k"]

[unit]
itail = "200u"

# XR2 is listed but not in the CDL
[devices]
rload = ["XR1", "XR2"]
itail = {MN1 = ["0.8u", 15], MN2 = ["0.8u", 15], MN3 = ["0.85u", 18]}

[[set]]
name = "default"
itail = "200u"
rload = "2k"
