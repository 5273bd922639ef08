* nokit models: two bins of a made-up device for the parsing cases
.param nokit_factor = {2.7E-03/1.35E-03}

.subckt nokit_fet d g s b
.param l = 1 w = 1 nf = 1
Mnokit_fet d g s b nokit_model l = {l} w = {w} nf = {nf}

* bin 1: every junction parameter
.model nokit_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6
+ wmax = 2E-6 version = 4.5 tnom = 30 permod = 1
+ xl = 0 xw = 0 wint = 1E-8
+ wln = 1 wwn = 1 wlc = 0 wwc = 0 wwlc = 0
+ cjs = {5.0E-04*nokit_factor} mjs = 0.3 pbs = 0.7
+ cjsws = 1E-10 mjsws = 0.05 pbsws = 0.3
+ cjswgs = 5E-11 mjswgs = 0.8 pbswgs = 0.5
+ cjswd = 2E-10
+ tpb = 1E-3 tpbsw = 1E-3 tpbswg = 0
+ tcj = 1E-3 tcjsw = 2E-4 tcjswg = 0

* bin 2: the gate-edge potential left out
.model nokit_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 2E-6
+ wmax = 4E-6 version = 4.5 tnom = 30 permod = 1
+ xl = 0 xw = 0 wint = 1E-8 dwc = 0
+ wln = 1 wwn = 1 wlc = 0 wwc = 0 wwlc = 0
+ cjs = {5.0E-04*nokit_factor} mjs = 0.3 pbs = 0.7
+ cjsws = 1E-10 mjsws = 0.05 pbsws = 0.3
+ cjswgs = 5E-11 mjswgs = 0.8
+ tpb = 1E-3 tpbsw = 1E-3 tpbswg = 0
+ tcj = 1E-3 tcjsw = 2E-4 tcjswg = 0
.ends nokit_fet
