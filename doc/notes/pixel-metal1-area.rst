Metal1 area at the pixel's follower source
==========================================

Once its fingers were right, bls_pixel failed M1.d (minimum Metal1 area
0.09 um2) at one place, the middle pad of the NMOS stack. That pad is sfs,
the follower's source and the select device's drain, and nothing else
connects to it, so its Metal1 was the PCell's own 0.16 by 0.3 um pad,
0.048 um2.

The pad now reaches 0.17 um further left, over the follower's gate, and is
0.33 by 0.3 um (0.099 um2). It grows towards the follower's gate rather than
towards SEL, because sfs follows PD, so the added coupling hardly loads the
photodiode node. The extracted layout puts 0.035 fF between sfs and PD.
