cell = "lo_case_fingers"

[range]
w_n = ["0.3u", "3u"]
w_p = ["0.3u", "3u"]
l = ["0.13u", "0.18u"]
ng = ["1", "4"]
drive = ["1", "1"]

[finger]
w_n = "0.74u"
w_p = "1.12u"

[[set]]
name = "default"
w_n = "1.2u"
w_p = "1.6u"
l = "0.13u"
ng = "2"
drive = "1"
