Poly of the CALEN inverter beside its contacts
==============================================

The first complete drawing of bls_ref failed Cnt.f (Cont on Activ at least
0.11 um from GatPoly) at two places and Gat.d (GatPoly at least 0.07 um from
Activ) at one, all at the drain of xip in the ICAL park. The inverter's two
gates are joined by one straight poly line through the gap between xin and
xip, and both PCells were placed at the same x. The kit's 0.15 um NMOS puts
its gate 0.03 um to the right of the gate of the 0.3 um PMOS, so the joining
line ran 0.03 um into xip's drain.

xin now sits 0.03 um to the left, which puts both gates on one line, as the
inverters of the sink array already do. After this change the kit's deck
reports no violation.
