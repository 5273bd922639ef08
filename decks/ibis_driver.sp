* oblique-trace behavioural driver: IBIS tables, C_comp, Ku and Kd of one edge
* abstol as in the pad bias deck
.option rshunt=1e12 abstol=1e-10

* supply of the Vio-referenced tables
VVIO VIO 0 DC {vio}

* switching coefficients from OUT's 50% crossing
VKU KU 0 PWL({ku})
VKD KD 0 PWL({kd})

* I-V tables, current into the pad
BPU PAD VIO I = v(KU) * pwl(v(VIO, PAD), {pullup})
BPD PAD 0   I = v(KD) * pwl(v(PAD), {pulldown})
BGC PAD 0   I = pwl(v(PAD), {gnd_clamp})
BPC PAD VIO I = pwl(v(VIO, PAD), {power_clamp})
CCOMP PAD 0 {c_comp}

* pad load
{load}
.end
