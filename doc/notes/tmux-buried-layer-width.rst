Buried layer beside the mux's n-well ties
=========================================

The first drawing of bls_tmux failed NBL.a (minimum nBuLay width 1.0 um) at
six places, two at the leftmost n-well tie of each of the three device bands.

The kit's deck adds a buried layer of its own wherever an n-well is wide
enough. It shrinks NWell by 1.5 um, grows the rest back by 0.5 um, and joins
the result to the nBuLay that the ntap1 PCell draws. Each band's n-well ran
3.19 um tall, from below the PMOS row up over the VDD rail, so the deck grew a
strip 1.19 um tall along the whole band. Where that strip met the tie's own
nBuLay, the joined shape had a corner only 0.97 um across.

Each band's n-well now starts 0.25 um higher and is 2.94 um tall, under the
3 um at which the deck grows a buried layer. The PMOS PCells still bring their
own well down around their actives. The n-wells of the copy mirror and of the
booster loads are wider and were not flagged. The sign-off run of the fixed
layout reports no DRC violation.
