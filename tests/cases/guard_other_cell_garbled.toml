# A sound entry for guard_intact beside a garbled entry for another cell

[guard_intact]
[[guard_intact.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_open]
[[guard_open.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
