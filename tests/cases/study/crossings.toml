include = ["signoff/tia.toml"]
name = "tia_crossings"

# the crossings of the sign-off corners that signoff/tia.toml keeps no row for
# ss_bcs is a corner of signoff/tia.toml, and the hot supply row covers ff with bcs passives at 125 C.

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

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"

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
