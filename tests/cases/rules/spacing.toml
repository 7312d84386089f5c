# Wide-metal spacing cases. Boxes are [left, bottom, right, top] in um. Every count not
# listed under expect is zero.

[[case]]
name = "metal2_gap_0u23"
[case.expect]
mx_wide_space_violations = 1
[case.shapes]
metal2 = [[0, 0, 20, 1], [0, 1.23, 20, 1.43]]

[[case]]
name = "metal2_gap_0u25"
[case.expect]
[case.shapes]
metal2 = [[0, 0, 20, 1], [0, 1.25, 20, 1.45]]

[[case]]
name = "metal5_gap_0u23"
[case.expect]
mx_wide_space_violations = 1
[case.shapes]
metal5 = [[0, 0, 20, 1], [0, 1.23, 20, 1.43]]

# both lines wide, one gap
[[case]]
name = "metal2_two_wide"
[case.expect]
mx_wide_space_violations = 1
[case.shapes]
metal2 = [[0, 0, 20, 1], [0, 1.23, 20, 2.23]]

[[case]]
name = "metal1_gap_0u21"
[case.expect]
m1_wide_space_violations = 1
[case.shapes]
metal1 = [[0, 0, 20, 1], [0, 1.21, 20, 1.41]]

[[case]]
name = "metal1_gap_0u23"
[case.expect]
[case.shapes]
metal1 = [[0, 0, 20, 1], [0, 1.23, 20, 1.43]]

[[case]]
name = "metal1_run_0u9"
[case.expect]
[case.shapes]
metal1 = [[0, 0, 20, 1], [5, 1.21, 5.9, 1.41]]

[[case]]
name = "metal1_run_1u1"
[case.expect]
m1_wide_space_violations = 1
[case.shapes]
metal1 = [[0, 0, 20, 1], [5, 1.21, 6.1, 1.41]]

[[case]]
name = "metal1_narrow_0u28"
[case.expect]
[case.shapes]
metal1 = [[0, 0, 20, 0.28], [0, 0.48, 20, 0.76]]

[[case]]
name = "metal1_wide_0u32"
[case.expect]
m1_wide_space_violations = 1
[case.shapes]
metal1 = [[0, 0, 20, 0.32], [0, 0.52, 20, 0.72]]

# a tab on the far side of a narrow line makes it wide only as far as the tab reaches
[[case]]
name = "metal1_far_tab_0u8"
[case.expect]
[case.shapes]
metal1 = [[0, 0, 20, 0.2], [8, -2, 8.8, 0], [0, 0.41, 20, 0.61]]

[[case]]
name = "metal1_far_tab_1u2"
[case.expect]
m1_wide_space_violations = 1
[case.shapes]
metal1 = [[0, 0, 20, 0.2], [8, -2, 9.2, 0], [0, 0.41, 20, 0.61]]

[[case]]
name = "metal3_plates_0u55"
[case.expect]
huge_space_violations = 1
[case.shapes]
metal3 = [[0, 0, 12, 12], [0, 12.55, 12, 24.55]]

[[case]]
name = "metal3_plates_0u65"
[case.expect]
[case.shapes]
metal3 = [[0, 0, 12, 12], [0, 12.65, 12, 24.65]]

# the second plate is 9 um wide, so the run is 9 um
[[case]]
name = "metal3_plates_run_9u"
[case.expect]
[case.shapes]
metal3 = [[0, 0, 12, 12], [0, 12.55, 9, 24.55]]

# a gap of 0.21 um between plates breaks both rules
[[case]]
name = "metal1_plates_0u21"
[case.expect]
m1_wide_space_violations = 1
huge_space_violations = 1
[case.shapes]
metal1 = [[0, 0, 12, 12], [0, 12.21, 12, 24.21]]

[[case]]
name = "topmetal2_gap_4u5"
[case.expect]
tm2_wide_space_violations = 1
[case.shapes]
topmetal2 = [[0, 0, 60, 6], [0, 10.5, 60, 12.5]]

[[case]]
name = "topmetal2_gap_5u5"
[case.expect]
[case.shapes]
topmetal2 = [[0, 0, 60, 6], [0, 11.5, 60, 13.5]]

[[case]]
name = "topmetal2_run_40u"
[case.expect]
[case.shapes]
topmetal2 = [[0, 0, 60, 6], [10, 10.5, 50, 12.5]]

# an inductor's wide line is exempt
[[case]]
name = "topmetal2_inductor"
[case.expect]
[case.shapes]
topmetal2 = [[0, 0, 60, 6], [0, 10.5, 60, 12.5]]
ind       = [[-1, -1, 61, 7]]
