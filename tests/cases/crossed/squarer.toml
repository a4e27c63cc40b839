# squarer at the crossed corners, run once by hand with signoff sim, outside CI
include = ["signoff/squarer.toml", "tests/cases/crossed/crossings.toml"]
name = "squarer-crossed"
