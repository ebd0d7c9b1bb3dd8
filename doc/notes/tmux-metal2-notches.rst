Metal2 notches between via landings in the mux
==============================================

The first drawing of bls_tmux failed M2.b (minimum Metal2 space or notch
0.21 um) at two edges of the parked line in the first band. In strip 8 the
drop from that line to parked's Metal3 line and the via of the nor leg's NMOS
sit 0.47 um apart. Their landings are 0.29 um square on a line 0.2 um wide,
so the line's edges between them formed notches 0.18 um wide. The parked line
is now drawn 0.29 um wide, as wide as its landings.

The same fault came back once the PMOS contact of the ICAL gate moved beside
its ICAL pad. The calenb jog from that contact to calenb's Metal3 line is only
0.49 um long, and its landings left a notch 0.2 um wide. That jog is drawn
0.29 um wide as well. The sign-off run of the fixed layout reports no DRC
violation.
