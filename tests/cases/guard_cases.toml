# Guarded regions of the synthetic cases that make_guard_cases.py draws
#
# Each ring's inner edge is the box (0, 0) to (10, 10) unless noted, so a
# region of (1, 1) to (9, 9) keeps 1 um from it.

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
supply = "vss"

[guard_metal_gap]
[[guard_metal_gap.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_diffusion_gap]
[[guard_diffusion_gap.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_corner]
[[guard_corner.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_ntap_for_ptap]
[[guard_ntap_for_ptap.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_ptap_for_ntap]
[[guard_ptap_for_ntap.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ntap"
supply = "vdd"

[guard_ntap]
[[guard_ntap.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ntap"
supply = "vdd"

[guard_nwell_over_ring]
[[guard_nwell_over_ring.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_psd_over_ntap]
[[guard_psd_over_ntap.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ntap"
supply = "vdd"

[guard_no_implant]
[[guard_no_implant.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_no_contacts]
[[guard_no_contacts.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_other_net]
[[guard_other_net.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_unlabelled]
[[guard_unlabelled.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_label_metal2]
[[guard_label_metal2.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_label_topmetal]
[[guard_label_topmetal.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_label_unconnected]
[[guard_label_unconnected.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_partial]
[[guard_partial.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_absent]
[[guard_absent.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_renamed]
[[guard_renamed.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_corrupt]
[[guard_corrupt.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

# The ring of guard_hierarchy sits in a child turned by 90 degrees
[guard_hierarchy]
[[guard_hierarchy.region]]
name = "core"
box = [21.0, 6.0, 29.0, 14.0]
tap = "ptap"
supply = "vss"

# Boxes on the ring's inner edge, one grid step inside it, and one step into it on each side
[guard_grid]
[[guard_grid.region]]
name = "edge"
box = [0.0, 0.0, 10.0, 10.0]
tap = "ptap"
supply = "vss"

[[guard_grid.region]]
name = "inside"
box = [0.005, 0.005, 9.995, 9.995]
tap = "ptap"
supply = "vss"

[[guard_grid.region]]
name = "out_left"
box = [-0.005, 0.0, 10.0, 10.0]
tap = "ptap"
supply = "vss"

[[guard_grid.region]]
name = "out_bottom"
box = [0.0, -0.005, 10.0, 10.0]
tap = "ptap"
supply = "vss"

[[guard_grid.region]]
name = "out_right"
box = [0.0, 0.0, 10.005, 10.0]
tap = "ptap"
supply = "vss"

[[guard_grid.region]]
name = "out_top"
box = [0.0, 0.0, 10.0, 10.005]
tap = "ptap"
supply = "vss"

[guard_supply_twice]
[[guard_supply_twice.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_foreign_label]
[[guard_foreign_label.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_foreign_en_xi]
[[guard_foreign_en_xi.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_foreign_xi_en]
[[guard_foreign_xi_en.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_strapped_signal]
[[guard_strapped_signal.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_strapped_unlabelled]
[[guard_strapped_unlabelled.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_diffusion_short]
[[guard_diffusion_short.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

# The ntap ring of the next two cases has its inner edge at (0, 14) to (10, 24)
[guard_two_supplies]
[[guard_two_supplies.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[[guard_two_supplies.region]]
name = "upper"
box = [1.0, 15.0, 9.0, 23.0]
tap = "ntap"
supply = "vdd"

[guard_strapped_supplies]
[[guard_strapped_supplies.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[[guard_strapped_supplies.region]]
name = "upper"
box = [1.0, 15.0, 9.0, 23.0]
tap = "ntap"
supply = "vdd"

# The guard_double cases add a second ptap ring with its inner edge at (-2, -2) to (12, 12)
[guard_double]
[[guard_double.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_double_inner_shorted]
[[guard_double_inner_shorted.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_double_outer_shorted]
[[guard_double_outer_shorted.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_double_outer_other]
[[guard_double_outer_other.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_double_outer_floating]
[[guard_double_outer_floating.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_double_outer_uncontacted]
[[guard_double_outer_uncontacted.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"

[guard_double_both_floating]
[[guard_double_both_floating.region]]
name = "core"
box = [1.0, 1.0, 9.0, 9.0]
tap = "ptap"
supply = "vss"
