* oblique-trace hand-check: no device models
