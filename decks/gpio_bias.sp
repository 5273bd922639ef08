* oblique-trace gpio pad bias: sky130_fd_io__top_gpiov2 as a GPIO in normal operation
* rshunt gives floating metal of an extraction a DC path to ground
* abstol of 100 pA: at 1 pA the round-off of the pad at rest fails Newton's
* current test at ff and cuts every step eightfold until OUT switches
.option scale=1e-6 rshunt=1e12 abstol=1e-10
{models}
.include {netlist}

* pad: pin order of the kit netlist
Xpad AMUXBUS_A AMUXBUS_B 0 0 0 DM2 DM1 DM0 VIO VIO 0 VCORE 0 VIO 0 0 IN IN_H 0 OE_N OUT PAD
+ PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCORE VCORE VIO VIO VIO
+ 0 0 0 0 VIO 0 {cell}

* supplies
VVIO   VIO   0 DC {vio}
VVCORE VCORE 0 DC {vcore}

* mode and data: set per point by alter
VDM2  DM2  0 DC 0
VDM1  DM1  0 DC 0
VDM0  DM0  0 DC 0
VSLOW SLOW 0 DC 0
VOEN  OE_N 0 DC {vcore}
VOUT  OUT  0 {out_source}

* pad load
{load}
.end
