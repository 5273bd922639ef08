# ---------------------------------------------------------------------------
# run.toml : hand-check characterisation at tt
# ---------------------------------------------------------------------------

output = "build/tests/hand"
modes = ["gpio_strong"]

[[file]]
name = "hand_linear_pad.ibs"
typ = "tt"
