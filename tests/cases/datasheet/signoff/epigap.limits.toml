kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "vref_corners"
about = "VREF at every corner, mid trim code"
figure = "op.vref"
min = 0.95
max = 1.25
unit = "V"

[[spec]]
name = "model_agreement"
about = "Largest model error of VREF over -40 to 125 C"
figure = "model.vref_error"
max = 1.0
unit = "mV"

[[spec]]
name = "noise_1k"
about = "Output noise density at 1 kHz, from .noise"
figure = "noise.density_1k"
max = 200
unit = "nV/rtHz"
stretch = true
