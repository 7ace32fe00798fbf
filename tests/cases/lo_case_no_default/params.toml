cell = "lo_case_no_default"

[range]
w_n = ["0.3u", "0.74u"]

[[set]]
name = "wide"
w_n = "0.74u"
