# The channel at the crossed corners, run once by hand with signoff sim, outside CI
include = ["signoff/channel.toml", "tests/cases/crossed/crossings.toml"]
name = "channel-crossed"
