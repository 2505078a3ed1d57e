# the project's starting index, with a library table of the made-up cells of the Liberty cases

[library]
cells = "tests/cases/kit_comparison/cells.toml"

[tables]
slews_ns = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286, 0.6507428, 0.988, 1.5]
loads_pf_per_drive = [0.000125, 0.0004031878, 0.001300483, 0.00419471, 0.01353005, 0.04364123, 0.1407648]
