# ---------------------------------------------------------------------------
# kit_bound.toml : sign-off configuration with a kit C_comp row
# ---------------------------------------------------------------------------

include = "tests/cases/spec/kit_bound.limits.toml"

[[spec]]
name   = "kit_ccomp_error_pct"
figure = "playback.kit_ccomp_error_pct"
max    = 10
