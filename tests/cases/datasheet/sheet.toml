include = "signoff/sheet.limits.toml"

[library]
cells = ["dzcomp", "salatch"]

[[cell]]
name = "dzcomp"
layout = "build/layout/dzcomp.mag"

[[spec]]
name = "mean_1ua"
about = "Clock-period mean at 1 uA, with mismatch"
max = 40

[[spec]]
name = "threshold"
about = "Comparator threshold on the extracted layout"
min = 42
max = 68
