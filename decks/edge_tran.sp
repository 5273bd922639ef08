* oblique-trace edge transient: OUT pulse into a load, step limit by count
tran {step} {stop} 0 {max_step}
