include = "signoff/epigap.limits.toml"

[library]
cells = ["epigap_npn8", "epigap_runit", "epigap_core", "epigap_replica", "epigap_mirror", "epigap_startup", "epigap_trim", "epigap_leak"]
schematic = "cells/{cell}.spice"

[[spec]]
name = "trim_switch_ron"
about = "On-resistance of a closed trim switch at ss, 2.7 V, 125 C"
figure = "trim_ron.ron_max"
max = 100
unit = "ohm"
corners = ["ss_cold"]
at = {temp = 125}
reason = "the Ron budget is set at ss, 2.7 V and 125 C"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "trim_ron"
deck = "benches/trim_ron.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["epigap_core"]
