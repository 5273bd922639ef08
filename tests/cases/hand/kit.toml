# ---------------------------------------------------------------------------
# kit.toml : hand-check pad in place of the kit cell
# ---------------------------------------------------------------------------

cell = "hand_linear_pad"
netlist = "tests/cases/hand/pad.spice"
library = "tests/cases/hand/models.lib"
lowest_temperature = -40
