* oblique-trace C_comp: pad admittance at one bias point, driver off
ac lin 1 {frequency} {frequency}
