# A box with a value that is not a number

[guard_intact]
[[guard_intact.region]]
name = "core"
box = [1.0, 1.0, nan, 9.0]
tap = "ptap"
supply = "vss"
