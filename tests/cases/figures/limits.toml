[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 58.5
max = 61.5
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.irn_uvrms"
max = 6
unit = "uVrms"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 50
unit = "dB"
