# Two rings in guard_pair, the left closed and the right open, listed right first

[guard_pair]
[[guard_pair.region]]
name = "right"
box = [21.0, 1.0, 29.0, 9.0]
tap = "ptap"
supply = "vss"

[[guard_pair.region]]
name = "left"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"
