KLayout runs that start together
================================

A whole sign-off run failed three planted faults at once with "the fault's
build failed, which is no catch". The three builds, one for each fault, each
started KLayout on a layout script at the same moment. Their logs show the
kit's PCell library failing as it loaded, with a missing
/tmp/via_stack_code_pre.py in one, a missing ihp/via_stack_code.py in
another and a via_stack_code module without via_stack in the third, and then
each script stopped on a PCell that was never made. On every start the
library writes a preprocessed copy of its via_stack module to that one fixed
file in /tmp, loads it and deletes it, so KLayout runs that start together
race for the file. The CI runs before had passed with the same builds, so the
race does not strike every time, and three KLayout runs started together by
hand afterwards all drew their layouts.

Every KLayout run of the project now goes through the Makefile under one
lock (flock on /tmp/sg13g2_pycell.lock), and the fault builds that drew the
sink array with KLayout directly call `make build/layout/bls_sinkarray.gds`
instead.
