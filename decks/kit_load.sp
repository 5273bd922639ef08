* oblique-trace kit Liberty load at the die pad: C_load to ground through a selector
RKIT PAD KIT {r_select}
CKIT KIT 0   {c_load}
