# cap_pair at the crossed corners, run once by hand with signoff sim, outside CI
include = ["signoff/cap_pair.toml", "tests/cases/crossed/crossings.toml"]
name = "cap_pair-crossed"
