# ---------------------------------------------------------------------------
# kit.toml : hand layout of two metal plates for the extraction tests
# ---------------------------------------------------------------------------

cell      = "hand_pad_layout"
schematic = "tests/cases/extract/pad.spice"
netlist   = "build/tests/extract/hand_pad_layout.spice"
library   = "tests/cases/hand/models.lib"

# lowest temperature of any corner that the kit characterises (C)
lowest_temperature = -40

[extraction]
layout  = "tests/cases/extract/hand_pad_layout.mag"
search  = ["tests/cases/extract"]
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
