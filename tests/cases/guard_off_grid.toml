# A box corner between two database units

[guard_intact]
[[guard_intact.region]]
name = "core"
box = [1.0004, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"
