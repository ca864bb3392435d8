# Two regions of one cell under the same name

[guard_intact]
[[guard_intact.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[[guard_intact.region]]
name = "core"
box = [2.0, 2.0, 8.0, 8.0]
tap = "ptap"
supply = "vss"
