* oblique-trace C_comp: slow linear ramp of the pad, driver off
tran {step} {stop} 0 {max_step}
