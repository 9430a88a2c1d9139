# ----------------------------------------------------------------------------
# preload.toml  the march deck cut short, for the preload check's test
# ----------------------------------------------------------------------------
# Not a sign-off configuration. tests/test_preload.py writes the deck into
# build/preload_case/ as a copy of the march deck whose stimulus has one
# cell's preload inverted, and expects its run to fail.

include = "signoff/dahram.toml"

[[bench]]
name = "preload_case"
deck = "build/preload_case/march.sp"
post = "python3 -m dahram.check march"
