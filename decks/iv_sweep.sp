* oblique-trace I-V sweep of the pad voltage
dc vpad {start} {stop} {step}
