# ---------------------------------------------------------------------------
# limits.toml : hand-check corner
# ---------------------------------------------------------------------------

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
vdd = 1.8
temp = 25
params = {vio = 3.3}
