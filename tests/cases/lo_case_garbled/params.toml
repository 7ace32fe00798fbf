cell = "lo_case_garbled"

[range
w_n = ["0.3u", "0.74u"
