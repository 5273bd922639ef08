# ---------------------------------------------------------------------------
# kit_bound.limits.toml : included file with a tighter kit C_comp row
# ---------------------------------------------------------------------------

[[spec]]
name   = "kit_ccomp_error_pct_tight"
figure = "playback.kit_ccomp_error_pct"
max    = 7.5

[[spec]]
name   = "ccomp_error_pct"
figure = "playback.ccomp_error_pct"
max    = 3
