# GDS layer and datatype of each drawing layer in the rule cases (sg13g2.lyp)

activ       = [1, 0]
nsd_block   = [7, 21]
metal1      = [8, 0]
metal2      = [10, 0]
psd         = [14, 0]
ind         = [27, 0]
metal3      = [30, 0]
nwell       = [31, 0]
pwell_block = [46, 21]
metal4      = [50, 0]
metal5      = [67, 0]
topmetal2   = [134, 0]
