LVS after the column gained its cg capacitor
============================================

While the regulated-cascode array was being drawn, the column schematic
changed. The booster's PMOS loads went from 0.3/4 um to 0.3/1 um, and a
0.6/0.5 um NMOS (mk) was added with its gate on cg and its source, drain and
body on VSS. LVS then failed with 108 NMOS in the layout against 117 in the
schematic, VSS lacking nine bodies and 18 source or drain pins, and every cg
net one NMOS gate short.

mk is now drawn in each column beside MC, on the VSS rail, with its gate
joined to MC's gate by a Metal1 path that stays clear of OUT. The load length
is one constant in the script.
