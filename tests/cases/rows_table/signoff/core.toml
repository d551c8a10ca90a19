kind = "analog"
kit = "sky130"

[library]
cells = ["batrim_stage1", "batrim_stage2"]
layout = "build/gds/{cell}.gds"
schematic = "ip/{cell}.spice"

[[bench]]
name = "core_gm"
deck = "benches/core_gm.sp"

[[spec]]
name = "stage1_gm"
figure = "core_gm.gm1_us"
min = 120
unit = "uS"
cell = "batrim_stage1"
about = "Transconductance of stage 1"

[[spec]]
name = "stage2_gm"
figure = "core_gm.gm2_ms"
min = 2.4
unit = "mS"
cell = "batrim_stage2"
about = "Transconductance of stage 2"
