* oblique-trace behavioural input: IBIS clamp tables and C_comp
* abstol as in the pad bias deck
.option rshunt=1e12 abstol=1e-10

* supply of the Vio-referenced table
VVIO VIO 0 DC {vio}

* I-V tables, current into the pad
BGC PAD 0   I = pwl(v(PAD), {gnd_clamp})
BPC PAD VIO I = pwl(v(VIO, PAD), {power_clamp})
CCOMP PAD 0 {c_comp}

* pad load
{load}
.end
