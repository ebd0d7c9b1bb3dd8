Project path with a space
=========================

A clone under "/tmp/space test" stopped at once in ``make`` with "test: too many
arguments". The rule that writes the d_cosim include tested ``$(abspath $<)``
without quotes, and the shell split the path at the space. The path is now
quoted, and ``make all`` builds every netlist, the layout and the sequencer in
such a clone.

``make sim`` then reached sign-off, which stopped with "SIGNOFF ERROR: .include
in benches/array.sp: there is no file /tmp/space". The sign-off command splits
the project path at the space. A quoted ``.include`` and a run through a symlink
without a space gave the same error, because the command resolves the physical
path. Every make target that runs sign-off (``sim``, ``signoff``, ``test`` and
``model-params``) therefore depends on ``signoff-path``, which stops at once
with a message that names the space. The limit stands in signoff/pending as a
tool row.
