# A box with y2 below y1

[guard_intact]
[[guard_intact.region]]
name = "core"
box = [1.0, 9.0, 9.0, 1.0]
tap = "ptap"
supply = "vss"
