Sequencer lost in a folder with capitals
========================================

A clone in a folder whose path held capital letters ran every bench with the
sequencer as if there were none. ngspice lowers the case of a deck's lines,
and the path of the compiled sequencer reached the d_cosim model through a
.param, so Icarus was asked for a lowercase file that did not exist. It said so
in the log ("Unable to open input file"), ngspice warned that the
co-simulation had no ports, and the run went on with every control line at
zero. One such run in nine hung with both threads waiting.

make now writes the whole d_cosim model line, with the path on it
(build/rtl/bls_sequencer_vvp.inc). Sign-off replaces a path on a .model line
with a link in each run folder, so its case no longer matters there. The power
bench runs ngspice itself, so it writes the fixture out with its includes,
links the compiled sequencer into its own folder under a lowercase name and
fails before the run if the file does not open, and after it if the log shows
that the co-simulation did not load. The include is rewritten on every make,
so a clone that moves gets its own path, and a deck whose include is missing
stops at that include. An array run (signoff sim, typical) in a clone under
/tmp/CaseTest/Clone then loaded the sequencer, with no such line in its log,
and printed every figure of the bench.
