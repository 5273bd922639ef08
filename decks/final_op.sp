* oblique-trace final level: operating point with the edge's drive at its final value
op
