# LU.b cases: N+ active outside NWell against substrate ties (P+ active outside NWell).
# Boxes are [left, bottom, right, top] in um. A case expects either the worst distance
# in um or an error message part.

[[case]]
name = "tie_at_19um"
lub_worst_um = 19.0
[case.shapes]
activ = [[0, 0, 1, 1], [19, 0, 20, 1]]
psd   = [[18.8, -0.2, 20.2, 1.2]]

[[case]]
name = "tie_at_21um"
lub_worst_um = 21.0
[case.shapes]
activ = [[0, 0, 1, 1], [21, 0, 22, 1]]
psd   = [[20.8, -0.2, 22.2, 1.2]]

# nearest edge 0.5 um from the tie, far end 30.5 um
[[case]]
name = "long_strip"
lub_worst_um = 30.5
[case.shapes]
activ = [[0, 0, 30, 1], [-1.5, 0, -0.5, 1]]
psd   = [[-1.7, -0.2, -0.3, 1.2]]

# far corner (20, 20) against tie corner (-0.5, 1): hypot(20.5, 19)
[[case]]
name = "l_shape"
lub_worst_um = 27.951
[case.shapes]
activ = [[0, 0, 20, 1], [19, 0, 20, 20], [-1.5, 0, -0.5, 1]]
psd   = [[-1.7, -0.2, -0.3, 1.2]]

# corner (0, 0) against tie corner (13, 13): 13 * sqrt(2)
[[case]]
name = "diagonal"
lub_worst_um = 18.385
[case.shapes]
activ = [[0, 0, 1, 1], [13, 13, 14, 14]]
psd   = [[12.8, 12.8, 14.2, 14.2]]

[[case]]
name = "near_area_first"
lub_worst_um = 12.0
[case.shapes]
activ = [[0, 0, 1, 1], [-6, 0, -5, 1], [12, 0, 13, 1]]
psd   = [[-0.2, -0.2, 1.2, 1.2]]

[[case]]
name = "far_area_first"
lub_worst_um = 12.0
[case.shapes]
activ = [[0, 0, 1, 1], [-12, 0, -11, 1], [6, 0, 7, 1]]
psd   = [[-0.2, -0.2, 1.2, 1.2]]

# P+ in NWell is no tie, N+ in NWell and N+ under nSD.block are not counted
[[case]]
name = "wells_and_blocks"
lub_worst_um = 19.0
[case.shapes]
activ     = [[0, 0, 1, 1], [19, 0, 20, 1], [5, 0, 6, 1], [60, 0, 61, 1], [-40, 0, -39, 1]]
psd       = [[18.8, -0.2, 20.2, 1.2], [4.8, -0.2, 6.2, 1.2]]
nwell     = [[4, -1, 7, 2], [59, -1, 62, 2]]
nsd_block = [[-40.2, -0.2, -38.8, 1.2]]

# N+ under PWell.block lies outside the substrate
[[case]]
name = "pwell_block"
lub_worst_um = 19.0
[case.shapes]
activ       = [[0, 0, 1, 1], [19, 0, 20, 1], [50, 0, 51, 1]]
psd         = [[18.8, -0.2, 20.2, 1.2]]
pwell_block = [[49, -1, 52, 2]]

# the tie is drawn in a subcell placed 19 um to the right
[[case]]
name = "tie_in_subcell"
lub_worst_um = 19.0
child_origin = [19, 0]
[case.shapes]
activ = [[0, 0, 1, 1]]
[case.child]
activ = [[0, 0, 1, 1]]
psd   = [[-0.2, -0.2, 1.2, 1.2]]

[[case]]
name = "no_tie"
error = "no substrate tie"
[case.shapes]
activ = [[0, 0, 1, 1], [5, 0, 6, 1]]
psd   = [[4.8, -0.2, 6.2, 1.2]]
nwell = [[4, -1, 7, 2]]

[[case]]
name = "no_nplus"
error = "no N+ active"
[case.shapes]
activ = [[5, 0, 6, 1]]
psd   = [[4.8, -0.2, 6.2, 1.2]]
