v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=IREF dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=VB dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=VDSR dir=out}
B 5 117.5 7.5 122.5 12.5 {name=VBB dir=out}
B 5 117.5 27.5 122.5 32.5 {name=ICAL dir=out}
B 5 -122.5 -12.5 -117.5 -7.5 {name=CALEN dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {IREF} -95 -36 0 0 0.2 0.2 {}
T {CALEN} -95 -16 0 0 0.2 0.2 {}
T {VB} 95 -36 0 1 0.2 0.2 {}
T {VDSR} 95 -16 0 1 0.2 0.2 {}
T {VBB} 95 4 0 1 0.2 0.2 {}
T {ICAL} 95 24 0 1 0.2 0.2 {}
T {VDD} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 60 0 0 0.25 0.25 {}
T {@name} -100 -80 0 0 0.25 0.25 {}
