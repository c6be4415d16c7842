# Cell selection of the antenna check: library cells take the pattern, a [[cell]] its own layout or none.
# None of these GDS files exist, so every cell that is run fails.
[library]
layout = "tests/cases/antenna/{cell}.gds"
cells = ["first", "second"]

[[cell]]
name = "drawn"
layout = "tests/cases/antenna/drawn.gds"

[[cell]]
name = "schematic_only"
layout = ""
