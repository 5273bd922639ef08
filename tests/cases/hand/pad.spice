* oblique-trace hand-check pad: linear resistor driver with diode-law clamps and 2 pF
* Port order of sky130_fd_io__top_gpiov2. Currents into PAD in closed form:
*   driver low   V / 50
*   driver high  -(Vio - V) / 40
* The driver switches as OUT moves 0.5 ns later: Kd = 1 - OUTD / 1.8 and Ku = OUTD / 1.8.
*   GND clamp    -1e-6 * (exp(-V / 0.3) - 1)
*   POWER clamp  1e-6 * (exp((V - Vio) / 0.3) - 1)
.subckt hand_linear_pad AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM2 DM1 DM0
+ ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL
+ IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD
+ TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL

* OUT delayed by a matched ideal line
TOUT  OUT  0 OUTD 0 Z0=50 TD=0.5n
ROUTD OUTD 0 50

* driver
Bpd  PAD   VSSIO I = (v(OE_N) < 0.9) ? (1 - v(OUTD) / 1.8) * v(PAD, VSSIO) / 50 : 0
Bpu  VDDIO PAD   I = (v(OE_N) < 0.9) ? v(OUTD) / 1.8 * v(VDDIO, PAD) / 40 : 0

* clamps
Bgnd VSSIO PAD   I = 1e-6 * (exp(v(VSSIO, PAD) / 0.3) - 1)
Bpwr PAD   VDDIO I = 1e-6 * (exp(v(PAD, VDDIO) / 0.3) - 1)

* pad capacitance
Cpad PAD VSSIO 2p

* input buffer with hysteresis, output on VCCHIB: the feedback of IN moves the
* 1.65 V threshold by 0.15 V each way, and a 1 ps filter breaks the algebraic
* loop; it senses the pad with the driver off alone (OE_N high), so that it
* stays still in the edge runs
Bin  IN_RAW VSSD V = v(VCCHIB) * (1 + tanh(40 * (v(PAD) * v(OE_N) / v(VCCHIB) - 1.65 + 0.3 * (v(IN) / v(VCCHIB) - 0.5)))) / 2
Rin  IN_RAW IN 1k
Cin  IN VSSD 1f
.ends hand_linear_pad
