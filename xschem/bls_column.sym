v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 4 100 -50 120 -50 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 117.5 -52.5 122.5 -47.5 {name=OUT dir=out}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VB dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VDSR dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VBB dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=SMP dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=BYP dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {OUT} 95 -56 0 1 0.2 0.2 {}
T {VB} -95 -56 0 0 0.2 0.2 {}
T {VDSR} -95 -36 0 0 0.2 0.2 {}
T {VBB} -95 -16 0 0 0.2 0.2 {}
T {SMP} -95 4 0 0 0.2 0.2 {}
T {BYP} -95 24 0 0 0.2 0.2 {}
T {VDD} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 54 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 80 0 0 0.25 0.25 {}
T {@name} -100 -100 0 0 0.25 0.25 {}
