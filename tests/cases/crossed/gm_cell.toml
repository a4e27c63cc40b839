# gm_cell at the crossed corners, run once by hand with signoff sim, outside CI
include = ["signoff/gm_cell.toml", "tests/cases/crossed/crossings.toml"]
name = "gm_cell-crossed"
