cell = "lo_case_bad_range"

[range]
w_n = ["abc", "0.74u"]

[[set]]
name = "default"
w_n = "0.5u"
