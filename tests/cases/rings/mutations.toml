# Mutations of built cells for the ring and dummy check, applied by tests/ring_mutations.py to a
# flat copy of build/gds/<cell>.gds. Fingers count from 0 at the left end of the row. An
# activ_gap is cut across the whole ring width, centred on the side, and `width` is its length
# along the side. A deleted or moved finger takes its gate poly and the contacts on it along.
# `says` is a line that the check must print, and `passes` whether the cell must still pass.
# The shared side of a ring with two holes runs across the width of the holes between them, and
# deleting it takes its Activ and contacts only, as side_activ_deleted does on any side. Segments
# of an rhigh ladder count from 0 at the left end of the row, the dummies included, and a deleted
# or moved segment takes every layer of its own below Metal1 along.

[[case]]
name = "ringwell_bottom_side_deleted"
cell = "ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2"
mutation = "side_deleted"
side = "bottom"
passes = false
says = "FAIL ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2 ring 1: Activ is not closed, its bottom side is missing"

[[case]]
name = "ringwell_top_side_deleted"
cell = "ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2"
mutation = "side_deleted"
side = "top"
passes = false
says = "FAIL ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2 ring 1: Activ is not closed, its top side is missing"

[[case]]
name = "ringsub_widest_left_side_deleted"
cell = "ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1"
mutation = "side_deleted"
side = "left"
passes = false
says = "FAIL ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1 ring 1: Activ is not closed, its left side is missing"

[[case]]
name = "ringsub_top_gap"
cell = "ringsub_r0p5u_hvn_w2u_l1u_ng2_x2"
mutation = "activ_gap"
side = "top"
width = 1.86
passes = false
says = "FAIL ringsub_r0p5u_hvn_w2u_l1u_ng2_x2 ring 1: Activ is not closed, a gap of 1.86 um crosses its top side at x = 4.275 to 6.135 um"

[[case]]
name = "ringwell_right_gap"
cell = "ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2"
mutation = "activ_gap"
side = "right"
width = 1.92
passes = false
says = "FAIL ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2 ring 1: Activ is not closed, a gap of 1.92 um crosses its right side at y = 0.735 to 2.655 um"

[[case]]
name = "ringwell_top_gap"
cell = "ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2"
mutation = "activ_gap"
side = "top"
width = 0.64
passes = false
says = "FAIL ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2 ring 1: Activ is not closed, a gap of 0.64 um crosses its top side at x = 3.31 to 3.95 um"

[[case]]
name = "ringsub_narrowest_left_gap"
cell = "ringsub_r0p3u_hvn_w0p3u_l0p45u_ng1_x2"
mutation = "activ_gap"
side = "left"
width = 1.70
passes = false
says = "FAIL ringsub_r0p3u_hvn_w0p3u_l0p45u_ng1_x2 ring 1: Activ is not closed, a gap of 1.7 um crosses its left side at y = 0.63 to 2.33 um"

[[case]]
name = "ringsub_widest_right_gap"
cell = "ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1"
mutation = "activ_gap"
side = "right"
width = 0.875
passes = false
says = "FAIL ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1 ring 1: Activ is not closed, a gap of 0.875 um crosses its right side at y = 7.285 to 8.16 um"

[[case]]
name = "ccpair_shared_side_deleted"
cell = "ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u"
mutation = "side_deleted"
side = "shared"
passes = false
says = "FAIL ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u ring 1: Activ is not closed, its shared side between rows 1 and 2 is missing"

[[case]]
name = "ccpair_shared_gap"
cell = "ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u"
mutation = "activ_gap"
side = "shared"
width = 1.0
passes = false
says = "FAIL ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u ring 1: Activ is not closed, a gap of 1 um crosses its shared side between rows 1 and 2 at x = 12.62 to 13.62 um"

[[case]]
name = "ipair_hvn_widest_inner_right_dummy_deleted"
cell = "ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u"
mutation = "finger_deleted"
finger = 202
passes = false
says = "FAIL ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u row 1: no dummy at the device pitch of 10.38 um right of finger 201, the right end device, whose next finger out (202) is 20.76 um away"

[[case]]
name = "ipair_hvp_widest_inner_right_dummy_deleted"
cell = "ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u"
mutation = "finger_deleted"
finger = 202
passes = false
says = "FAIL ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u row 1: no dummy at the device pitch of 10.38 um right of finger 201, the right end device, whose next finger out (202) is 20.76 um away"

[[case]]
name = "ipair_hvn_widest_inner_left_dummy_moved"
cell = "ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u"
mutation = "finger_moved"
finger = 1
dx = -25.7
passes = false
says = "FAIL ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u row 1: no dummy at the device pitch of 10.38 um left of finger 1, the left end device, whose next finger out (0) is 20.76 um away"

[[case]]
name = "ipair_hvp_widest_inner_left_dummy_moved"
cell = "ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u"
mutation = "finger_moved"
finger = 1
dx = -25.7
passes = false
says = "FAIL ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u row 1: no dummy at the device pitch of 10.38 um left of finger 1, the left end device, whose next finger out (0) is 20.76 um away"

# With the outer of two dummies gone, the inner one still faces the end device at the pitch.
[[case]]
name = "ipair_hvn_widest_outer_left_dummy_deleted"
cell = "ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u"
mutation = "finger_deleted"
finger = 0
passes = true
says = "PASS ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u: 1 ring closed and contacted on every side, 203 NMOS and 0 PMOS channels inside, dummies at the device pitch beside every end device of 1 matched row"

[[case]]
name = "ipair_hvp_widest_outer_right_dummy_deleted"
cell = "ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u"
mutation = "finger_deleted"
finger = 203
passes = true
says = "PASS ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u: 1 ring closed and contacted on every side, 0 NMOS and 203 PMOS channels inside, dummies at the device pitch beside every end device of 1 matched row"

# The mirror rows share one gate net and differ in their drains, so they are matched rows too.
[[case]]
name = "mirror_hvn_least_mirror_left_dummy_deleted"
cell = "mirror_hvn_w0p6u_l0p45u_ng2_cas_w0p6u_l0p45u_ng2_n1_id_d1_r0p3u"
mutation = "finger_deleted"
row = 1
finger = 0
passes = false
says = "FAIL mirror_hvn_w0p6u_l0p45u_ng2_cas_w0p6u_l0p45u_ng2_n1_id_d1_r0p3u row 1: no dummy left of finger 0, the left end device"

[[case]]
name = "mirror_hvp_plan_cascode_right_dummy_deleted"
cell = "mirror_hvp_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u"
mutation = "finger_deleted"
row = 2
finger = 25
passes = false
says = "FAIL mirror_hvp_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u row 2: no dummy right of finger 24, the right end device"

[[case]]
name = "mirror_hvn_plan_mirror_right_dummy_moved"
cell = "mirror_hvn_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u"
mutation = "finger_moved"
row = 1
finger = 45
dx = 0.005
passes = false
says = "FAIL mirror_hvn_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u row 1: no dummy at the device pitch of 4.38 um right of finger 44, the right end device, whose next finger out (45) is 4.385 um away"

# An rhigh ladder's ring holds no channel, so it is found and judged by the rhigh inside it.
[[case]]
name = "ladder_widest_bottom_side_activ_deleted"
cell = "ladder_rhigh_w332p65u_l1000u_b0_x1_r1p655u"
mutation = "side_activ_deleted"
side = "bottom"
passes = false
says = "FAIL ladder_rhigh_w332p65u_l1000u_b0_x1_r1p655u ring 1: Activ is not closed, its bottom side is missing"

[[case]]
name = "ladder_most_top_side_deleted"
cell = "ladder_rhigh_w0p5u_l0p96u_b0_x755_r1p655u"
mutation = "side_deleted"
side = "top"
passes = false
says = "FAIL ladder_rhigh_w0p5u_l0p96u_b0_x755_r1p655u ring 1: Activ is not closed, its top side is missing"

[[case]]
name = "ladder_least_left_side_deleted"
cell = "ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u"
mutation = "side_deleted"
side = "left"
passes = false
says = "FAIL ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u ring 1: Activ is not closed, its left side is missing"

[[case]]
name = "ladder_least_right_gap"
cell = "ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u"
mutation = "activ_gap"
side = "right"
width = 1.955
passes = false
says = "FAIL ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u ring 1: Activ is not closed, a gap of 1.955 um crosses its right side at y = 0.78 to 2.735 um"

[[case]]
name = "ladder_sense_top_gap"
cell = "ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u"
mutation = "activ_gap"
side = "top"
width = 1.435
passes = false
says = "FAIL ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u ring 1: Activ is not closed, a gap of 1.435 um crosses its top side at x = 24.34 to 25.775 um"

[[case]]
name = "ladder_sense_bottom_gap"
cell = "ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u"
mutation = "activ_gap"
side = "bottom"
width = 1.285
passes = false
says = "FAIL ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u ring 1: Activ is not closed, a gap of 1.285 um crosses its bottom side at x = 24.415 to 25.7 um"

[[case]]
name = "ladder_sense_left_dummy_deleted"
cell = "ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u"
mutation = "segment_deleted"
segment = 0
passes = false
says = "FAIL ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u rhigh row 1: no dummy segment left of segment 0, the left end segment"

# Moved 5 um out, the dummy lands beyond the ring, so it leaves the row as well.
[[case]]
name = "ladder_most_right_dummy_moved"
cell = "ladder_rhigh_w0p5u_l0p96u_b0_x755_r1p655u"
mutation = "segment_moved"
segment = 756
dx = 5.0
passes = false
says = "FAIL ladder_rhigh_w0p5u_l0p96u_b0_x755_r1p655u rhigh row 1: no dummy segment right of segment 755, the right end segment"
