# Rows for tests/test_results.py: two corners; a lower limit, an upper limit and a stretch row, two with one text.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "bw_min"
figure = "model.bw_mhz"
min = 1.5
unit = "MHz"
about = "closed-loop -3 dB bandwidth"

[[spec]]
name = "bw_max"
figure = "model.bw_mhz"
max = 4
unit = "MHz"
about = "closed-loop -3 dB bandwidth"

[[spec]]
name = "osc_fmin"
figure = "osc.fmin_ghz"
max = 3.12
unit = "GHz"
about = "lowest frequency of the lowest band"
at = {temp = [-40, 125]}

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1.2
unit = "ps"
stretch = true
about = "rms jitter 10 kHz-40 MHz, estimated"
