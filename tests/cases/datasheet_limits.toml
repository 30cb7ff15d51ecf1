# rows and corners for the datasheet table tests
kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "ff_hot"

[[spec]]
name = "leak"
figure = "power.leak_na"
max = 200
unit = "nA"
about = "Leakage"

[[spec]]
name = "gain"
figure = "ota1_loop.gain_db"
min = 60
unit = "dB"
about = "Gain"

[[spec]]
name = "sndr"
figure = "model.peak_sndr_db"
min = 82
stretch = true
about = "SNDR"
