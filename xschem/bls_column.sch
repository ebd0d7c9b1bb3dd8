v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -440 0 0 0.4 0.4 {}
T {sink} -60 -440 0 0 0.4 0.4 {}
T {sample switch} 580 -440 0 0 0.4 0.4 {}
T {bypass switch} 1220 -440 0 0 0.4 0.4 {}
T {local inverters} 1540 -440 0 0 0.4 0.4 {}
C {devices/opin.sym} -320 -360 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -320 -320 0 0 {name=p2 lab=VB}
C {devices/ipin.sym} -320 -280 0 0 {name=p3 lab=VCAS}
C {devices/ipin.sym} -320 -240 0 0 {name=p4 lab=SMP}
C {devices/ipin.sym} -320 -200 0 0 {name=p5 lab=BYP}
C {devices/iopin.sym} -320 -160 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -320 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -110 0 0 {name=mna w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -140 20 -170 {lab=nd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=nd}
N 20 -80 20 -50 {lab=ns}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 lab=ns}
N -20 -110 -50 -110 {lab=G}
C {devices/lab_pin.sym} -50 -110 0 0 {name=l3 lab=G}
N 20 -110 110 -110 {lab=VSS}
C {devices/lab_pin.sym} 110 -110 0 1 {name=l4 lab=VSS}
T {sink, two unit devices in series, low w/l keeps vg above 0.25 v} -60 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=mnb w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 80 20 50 {lab=ns}
C {devices/lab_pin.sym} 20 50 0 1 {name=l60 lab=ns}
N 20 140 20 170 {lab=VSS}
C {devices/lab_pin.sym} 20 170 0 1 {name=l61 lab=VSS}
N -20 110 -50 110 {lab=G}
C {devices/lab_pin.sym} -50 110 0 0 {name=l62 lab=G}
N 20 110 110 110 {lab=VSS}
C {devices/lab_pin.sym} 110 110 0 1 {name=l63 lab=VSS}
T {second unit, the mirrors of bls_ref use the same 0.2u by 4u} -60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -330 0 0 {name=mc w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -360 20 -390 {lab=OUT}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l5 lab=OUT}
N 20 -300 20 -270 {lab=nd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l6 lab=nd}
N -20 -330 -50 -330 {lab=VCAS}
C {devices/lab_pin.sym} -50 -330 0 0 {name=l7 lab=VCAS}
N 20 -330 110 -330 {lab=VSS}
C {devices/lab_pin.sym} 110 -330 0 1 {name=l8 lab=VSS}
T {cascode, l 4u for output resistance} -60 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 -330 0 0 {name=cc model=cap_cmim w=38.6u l=38.6u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 340 -360 340 -390 {lab=G}
C {devices/lab_pin.sym} 340 -390 0 1 {name=l9 lab=G}
N 340 -300 340 -270 {lab=VB}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l10 lab=VB}
T {cc 2.2 pf, top plate on g} 280 -250 0 0 0.25 0.25 {}
T {cc overrides format so its line carries no m=} 280 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -110 0 0 {name=sn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 660 -140 660 -170 {lab=G}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l11 lab=G}
N 660 -80 660 -50 {lab=OUT}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l12 lab=OUT}
N 620 -110 590 -110 {lab=SMP}
C {devices/lab_pin.sym} 590 -110 0 0 {name=l13 lab=SMP}
N 660 -110 750 -110 {lab=VSS}
C {devices/lab_pin.sym} 750 -110 0 1 {name=l14 lab=VSS}
T {sampling switch, minimum size} 580 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -330 0 0 {name=sp w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 660 -360 660 -390 {lab=OUT}
C {devices/lab_pin.sym} 660 -390 0 1 {name=l15 lab=OUT}
N 660 -300 660 -270 {lab=G}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l16 lab=G}
N 620 -330 590 -330 {lab=smpb}
C {devices/lab_pin.sym} 590 -330 0 0 {name=l17 lab=smpb}
N 660 -330 750 -330 {lab=VDD}
C {devices/lab_pin.sym} 750 -330 0 1 {name=l18 lab=VDD}
T {sampling switch, minimum size} 580 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -110 0 0 {name=dn w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 980 -140 980 -170 {lab=G}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l19 lab=G}
N 980 -80 980 -50 {lab=G}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l20 lab=G}
N 940 -110 910 -110 {lab=smpb}
C {devices/lab_pin.sym} 910 -110 0 0 {name=l21 lab=smpb}
N 980 -110 1070 -110 {lab=VSS}
C {devices/lab_pin.sym} 1070 -110 0 1 {name=l22 lab=VSS}
T {half-size dummy, antiphase} 900 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -330 0 0 {name=dp w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 980 -360 980 -390 {lab=G}
C {devices/lab_pin.sym} 980 -390 0 1 {name=l23 lab=G}
N 980 -300 980 -270 {lab=G}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l24 lab=G}
N 940 -330 910 -330 {lab=SMP}
C {devices/lab_pin.sym} 910 -330 0 0 {name=l25 lab=SMP}
N 980 -330 1070 -330 {lab=VDD}
C {devices/lab_pin.sym} 1070 -330 0 1 {name=l26 lab=VDD}
T {half-size dummy, antiphase} 900 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -110 0 0 {name=bn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1300 -140 1300 -170 {lab=G}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l27 lab=G}
N 1300 -80 1300 -50 {lab=VB}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l28 lab=VB}
N 1260 -110 1230 -110 {lab=BYP}
C {devices/lab_pin.sym} 1230 -110 0 0 {name=l29 lab=BYP}
N 1300 -110 1390 -110 {lab=VSS}
C {devices/lab_pin.sym} 1390 -110 0 1 {name=l30 lab=VSS}
T {bypass switch g to vb} 1220 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -330 0 0 {name=bp w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1300 -360 1300 -390 {lab=VB}
C {devices/lab_pin.sym} 1300 -390 0 1 {name=l31 lab=VB}
N 1300 -300 1300 -270 {lab=G}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l32 lab=G}
N 1260 -330 1230 -330 {lab=bypb}
C {devices/lab_pin.sym} 1230 -330 0 0 {name=l33 lab=bypb}
N 1300 -330 1390 -330 {lab=VDD}
C {devices/lab_pin.sym} 1390 -330 0 1 {name=l34 lab=VDD}
T {bypass switch g to vb} 1220 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -110 0 0 {name=i1n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1620 -140 1620 -170 {lab=smpb}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l35 lab=smpb}
N 1620 -80 1620 -50 {lab=VSS}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l36 lab=VSS}
N 1580 -110 1550 -110 {lab=SMP}
C {devices/lab_pin.sym} 1550 -110 0 0 {name=l37 lab=SMP}
N 1620 -110 1710 -110 {lab=VSS}
C {devices/lab_pin.sym} 1710 -110 0 1 {name=l38 lab=VSS}
T {smp inverter} 1540 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -330 0 0 {name=i1p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1620 -360 1620 -390 {lab=VDD}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l39 lab=VDD}
N 1620 -300 1620 -270 {lab=smpb}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l40 lab=smpb}
N 1580 -330 1550 -330 {lab=SMP}
C {devices/lab_pin.sym} 1550 -330 0 0 {name=l41 lab=SMP}
N 1620 -330 1710 -330 {lab=VDD}
C {devices/lab_pin.sym} 1710 -330 0 1 {name=l42 lab=VDD}
T {smp inverter} 1540 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -110 0 0 {name=i2n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1940 -140 1940 -170 {lab=bypb}
C {devices/lab_pin.sym} 1940 -170 0 1 {name=l43 lab=bypb}
N 1940 -80 1940 -50 {lab=VSS}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l44 lab=VSS}
N 1900 -110 1870 -110 {lab=BYP}
C {devices/lab_pin.sym} 1870 -110 0 0 {name=l45 lab=BYP}
N 1940 -110 2030 -110 {lab=VSS}
C {devices/lab_pin.sym} 2030 -110 0 1 {name=l46 lab=VSS}
T {byp inverter} 1860 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -330 0 0 {name=i2p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1940 -360 1940 -390 {lab=VDD}
C {devices/lab_pin.sym} 1940 -390 0 1 {name=l47 lab=VDD}
N 1940 -300 1940 -270 {lab=bypb}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l48 lab=bypb}
N 1900 -330 1870 -330 {lab=BYP}
C {devices/lab_pin.sym} 1870 -330 0 0 {name=l49 lab=BYP}
N 1940 -330 2030 -330 {lab=VDD}
C {devices/lab_pin.sym} 2030 -330 0 1 {name=l50 lab=VDD}
T {byp inverter} 1860 -250 0 0 0.25 0.25 {}
