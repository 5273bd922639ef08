* oblique-trace hand-check model library
.lib tt
.param corner_factor=1
.include empty_models.spice
.endl tt
