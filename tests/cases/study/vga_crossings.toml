include = ["signoff/vga.toml"]
name = "vga_crossings"

# the crossings of the sign-off corners
# None of them is a corner of signoff/vga.toml. Unlike the TIA's, that file adds no ss_bcs corner, so
# ss_bcs is run here.

# slow cold and fast hot
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"

# passives against transistors
[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"

# skewed and hot typical
[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.2
temp = 125
res = "typ"
cap = "typ"

# fs low and hot, with either passives
[[corner]]
name = "fs_hot_low"
process = "fs"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fs_hot_low_bcs"
process = "fs"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
