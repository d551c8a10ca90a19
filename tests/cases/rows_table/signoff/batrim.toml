include = "signoff/limits.toml"

[library]
cells = ["batrim_ref", "batrim_bias", "batrim_stage1", "batrim_stage2"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "batrim_stage1"
layout = "build/gds/{cell}.gds"

[[cell]]
name = "batrim_stage2"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"

[[bench]]
name = "trim"
command = "python3 benches/trim_search.py"
cell = ["batrim_ref", "batrim_bias"]

[[spec]]
name = "linearity_mismatch"
figure = "linearity.inl_mv"
max = 0.3
unit = "mV"
samples = 3
corners = ["fs_hot"]
about = "Bend of the follower with mismatch"
