v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -440 0 0 0.4 0.4 {}
T {pixel} -60 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} -320 -360 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} -320 -320 0 0 {name=p2 lab=RSTN}
C {devices/ipin.sym} -320 -280 0 0 {name=p3 lab=SEL}
C {devices/opin.sym} -320 -240 0 0 {name=p4 lab=BUS}
C {devices/iopin.sym} -320 -200 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -320 -160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=mr w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 20 -360 20 -390 {lab=VDD}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 lab=VDD}
N 20 -300 20 -270 {lab=PD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=PD}
N -20 -330 -50 -330 {lab=RSTN}
C {devices/lab_pin.sym} -50 -330 0 0 {name=l3 lab=RSTN}
N 20 -330 110 -330 {lab=VDD}
C {devices/lab_pin.sym} 110 -330 0 1 {name=l4 lab=VDD}
T {reset pmos, minimum size} -60 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -90 0 0 {name=msf w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -120 20 -150 {lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 lab=VDD}
N 20 -60 20 -30 {lab=sfs}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=sfs}
N -20 -90 -50 -90 {lab=PD}
C {devices/lab_pin.sym} -50 -90 0 0 {name=l7 lab=PD}
N 20 -90 110 -90 {lab=VSS}
C {devices/lab_pin.sym} 110 -90 0 1 {name=l8 lab=VSS}
T {source follower, short l for high vt} -60 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=msel w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 120 20 90 {lab=sfs}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 lab=sfs}
N 20 180 20 210 {lab=BUS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l10 lab=BUS}
N -20 150 -50 150 {lab=SEL}
C {devices/lab_pin.sym} -50 150 0 0 {name=l11 lab=SEL}
N 20 150 110 150 {lab=VSS}
C {devices/lab_pin.sym} 110 150 0 1 {name=l12 lab=VSS}
T {row select, minimum size} -60 230 0 0 0.25 0.25 {}
