* oblique-trace waveform fixture at the die pad: R_fixture to V_fixture, C_fixture 0
RFIX PAD FIX {r_fixture}
VFIX FIX 0   DC {v_fixture}
