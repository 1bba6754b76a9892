[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 14
max = 16
unit = "dB"

[[spec]]
name = "offset"
figure = "dc.offset_mv"
min = -30
max = 30
unit = "mV"

[[spec]]
name = "cost"
figure = "tran.points"
max = 276000

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 5
unit = "uVrms"

[[spec]]
name = "rejection"
figure = "noise.psr_db"
min = 60
unit = "dB"
stretch = true

[[spec]]
name = "swing"
figure = "tran.swing_mv"
max = 400
unit = "mV"
