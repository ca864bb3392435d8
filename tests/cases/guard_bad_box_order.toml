# A box with x2 equal to x1

[guard_intact]
[[guard_intact.region]]
name = "core"
box = [9.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"
