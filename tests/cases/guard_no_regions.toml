# A cell with no region under it

[guard_intact]
