v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 -120 0 -100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IREF dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VB dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=VCAS dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ICAL dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=CALEN dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IREF} -95 -26 0 0 0.2 0.2 {}
T {VB} 95 -26 0 1 0.2 0.2 {}
T {VCAS} 95 -6 0 1 0.2 0.2 {}
T {ICAL} 95 14 0 1 0.2 0.2 {}
T {CALEN} -95 -6 0 0 0.2 0.2 {}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 50 0 0 0.25 0.25 {}
T {@name} -100 -70 0 0 0.25 0.25 {}
