# A misspelt key

[guard_intact]
[[guard_intact.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
suply = "vss"
