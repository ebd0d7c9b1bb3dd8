v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -440 0 0 0.4 0.4 {}
T {reference branch} -60 -440 0 0 0.4 0.4 {}
T {decoupling} 260 -440 0 0 0.4 0.4 {}
T {cascode bias} 580 -440 0 0 0.4 0.4 {}
T {calibration mirror} 1220 -440 0 0 0.4 0.4 {}
T {ical park} 1860 -440 0 0 0.4 0.4 {}
T {the caps override format so their lines carry no m=} 1860 460 0 0 0.25 0.25 {}
C {devices/ipin.sym} -320 -360 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -320 -320 0 0 {name=p2 lab=VB}
C {devices/opin.sym} -320 -280 0 0 {name=p3 lab=VCAS}
C {devices/opin.sym} -320 -240 0 0 {name=p4 lab=ICAL}
C {devices/ipin.sym} -320 -200 0 0 {name=p5 lab=CALEN}
C {devices/iopin.sym} -320 -160 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -320 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=mr1 w=1u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 80 20 50 {lab=nr}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=nr}
N 20 140 20 170 {lab=VSS}
C {devices/lab_pin.sym} 20 170 0 1 {name=l2 lab=VSS}
N -20 110 -50 110 {lab=VB}
C {devices/lab_pin.sym} -50 110 0 0 {name=l3 lab=VB}
N 20 110 110 110 {lab=VSS}
C {devices/lab_pin.sym} 110 110 0 1 {name=l4 lab=VSS}
T {reference sink, column w/l, 40 um2} -60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -110 0 0 {name=mr2 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -140 20 -170 {lab=IREF}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=IREF}
N 20 -80 20 -50 {lab=nr}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 lab=nr}
N -20 -110 -50 -110 {lab=VCAS}
C {devices/lab_pin.sym} -50 -110 0 0 {name=l7 lab=VCAS}
N 20 -110 110 -110 {lab=VSS}
C {devices/lab_pin.sym} 110 -110 0 1 {name=l8 lab=VSS}
T {cascode, same as every cascode} -60 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 -330 0 0 {name=rb w=0.5u l=3.5u b=0 m=1 model=rppd body=VSS spiceprefix=x}
N 20 -360 20 -390 {lab=IREF}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l9 lab=IREF}
N 20 -300 20 -270 {lab=VB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l10 lab=VB}
T {about 2 kohm, isolates iref from vb} -40 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 -110 0 0 {name=cdec model=cap_cmim w=45u l=45u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 340 -140 340 -170 {lab=VB}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l11 lab=VB}
N 340 -80 340 -50 {lab=VSS}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l12 lab=VSS}
T {vb decoupling, 3 pf} 280 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 110 0 0 {name=cvc model=cap_cmim w=13u l=13u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 340 80 340 50 {lab=VCAS}
C {devices/lab_pin.sym} 340 50 0 1 {name=l13 lab=VCAS}
N 340 140 340 170 {lab=VSS}
C {devices/lab_pin.sym} 340 170 0 1 {name=l14 lab=VSS}
T {vcas decoupling, 0.25 pf} 280 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 -330 0 0 {name=cpv model=cap_cmim w=18u l=18u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 340 -360 340 -390 {lab=pv}
C {devices/lab_pin.sym} 340 -390 0 1 {name=l15 lab=pv}
N 340 -300 340 -270 {lab=VDD}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l16 lab=VDD}
T {pmos bias decoupling, 0.5 pf} 280 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -110 0 0 {name=mv1 w=0.25u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 660 -140 660 -170 {lab=pv}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l17 lab=pv}
N 660 -80 660 -50 {lab=VSS}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l18 lab=VSS}
N 620 -110 590 -110 {lab=VB}
C {devices/lab_pin.sym} 590 -110 0 0 {name=l19 lab=VB}
N 660 -110 750 -110 {lab=VSS}
C {devices/lab_pin.sym} 750 -110 0 1 {name=l20 lab=VSS}
T {uncascoded vb copy, 25 na} 580 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -330 0 0 {name=mpv1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 660 -360 660 -390 {lab=VDD}
C {devices/lab_pin.sym} 660 -390 0 1 {name=l21 lab=VDD}
N 660 -300 660 -270 {lab=pv}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l22 lab=pv}
N 620 -330 590 -330 {lab=pv}
C {devices/lab_pin.sym} 590 -330 0 0 {name=l23 lab=pv}
N 660 -330 750 -330 {lab=VDD}
C {devices/lab_pin.sym} 750 -330 0 1 {name=l24 lab=VDD}
T {pmos diode, also biases cascodes} 580 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -330 0 0 {name=mpv2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 980 -360 980 -390 {lab=VDD}
C {devices/lab_pin.sym} 980 -390 0 1 {name=l25 lab=VDD}
N 980 -300 980 -270 {lab=VCAS}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l26 lab=VCAS}
N 940 -330 910 -330 {lab=pv}
C {devices/lab_pin.sym} 910 -330 0 0 {name=l27 lab=pv}
N 980 -330 1070 -330 {lab=VDD}
C {devices/lab_pin.sym} 1070 -330 0 1 {name=l28 lab=VDD}
T {mirror into the vcas diode} 900 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -110 0 0 {name=mvd w=0.15u l=45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 980 -140 980 -170 {lab=VCAS}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l29 lab=VCAS}
N 980 -80 980 -50 {lab=VSS}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l30 lab=VSS}
N 940 -110 910 -110 {lab=VCAS}
C {devices/lab_pin.sym} 910 -110 0 0 {name=l31 lab=VCAS}
N 980 -110 1070 -110 {lab=VSS}
C {devices/lab_pin.sym} 1070 -110 0 1 {name=l32 lab=VSS}
T {vcas diode, l 45u for 170 mv} 900 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 330 0 0 {name=mcp1 w=1u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1300 300 1300 270 {lab=nc}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l33 lab=nc}
N 1300 360 1300 390 {lab=VSS}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l34 lab=VSS}
N 1260 330 1230 330 {lab=VB}
C {devices/lab_pin.sym} 1230 330 0 0 {name=l35 lab=VB}
N 1300 330 1390 330 {lab=VSS}
C {devices/lab_pin.sym} 1390 330 0 1 {name=l36 lab=VSS}
T {calibration copy of vb} 1220 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 110 0 0 {name=mcp2 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1300 80 1300 50 {lab=pg}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l37 lab=pg}
N 1300 140 1300 170 {lab=nc}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l38 lab=nc}
N 1260 110 1230 110 {lab=VCAS}
C {devices/lab_pin.sym} 1230 110 0 0 {name=l39 lab=VCAS}
N 1300 110 1390 110 {lab=VSS}
C {devices/lab_pin.sym} 1390 110 0 1 {name=l40 lab=VSS}
T {cascode of the copy} 1220 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -330 0 0 {name=mp1 w=4u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1300 -360 1300 -390 {lab=VDD}
C {devices/lab_pin.sym} 1300 -390 0 1 {name=l41 lab=VDD}
N 1300 -300 1300 -270 {lab=a1}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l42 lab=a1}
N 1260 -330 1230 -330 {lab=pg}
C {devices/lab_pin.sym} 1230 -330 0 0 {name=l43 lab=pg}
N 1300 -330 1390 -330 {lab=VDD}
C {devices/lab_pin.sym} 1390 -330 0 1 {name=l44 lab=VDD}
T {pmos mirror input, 80 um2} 1220 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -110 0 0 {name=mp1c w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1300 -140 1300 -170 {lab=a1}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l45 lab=a1}
N 1300 -80 1300 -50 {lab=pg}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l46 lab=pg}
N 1260 -110 1230 -110 {lab=pv}
C {devices/lab_pin.sym} 1230 -110 0 0 {name=l47 lab=pv}
N 1300 -110 1390 -110 {lab=VDD}
C {devices/lab_pin.sym} 1390 -110 0 1 {name=l48 lab=VDD}
T {wide-swing cascode, gate on pv} 1220 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -330 0 0 {name=mp2 w=4u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1620 -360 1620 -390 {lab=VDD}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l49 lab=VDD}
N 1620 -300 1620 -270 {lab=a2}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l50 lab=a2}
N 1580 -330 1550 -330 {lab=pg}
C {devices/lab_pin.sym} 1550 -330 0 0 {name=l51 lab=pg}
N 1620 -330 1710 -330 {lab=VDD}
C {devices/lab_pin.sym} 1710 -330 0 1 {name=l52 lab=VDD}
T {pmos mirror output} 1540 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -110 0 0 {name=mp2c w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1620 -140 1620 -170 {lab=a2}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l53 lab=a2}
N 1620 -80 1620 -50 {lab=ICAL}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l54 lab=ICAL}
N 1580 -110 1550 -110 {lab=pv}
C {devices/lab_pin.sym} 1550 -110 0 0 {name=l55 lab=pv}
N 1620 -110 1710 -110 {lab=VDD}
C {devices/lab_pin.sym} 1710 -110 0 1 {name=l56 lab=VDD}
T {output cascode} 1540 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 110 0 0 {name=mrd w=0.2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1940 80 1940 50 {lab=rpl}
C {devices/lab_pin.sym} 1940 50 0 1 {name=l57 lab=rpl}
N 1940 140 1940 170 {lab=VSS}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l58 lab=VSS}
N 1900 110 1870 110 {lab=rpl}
C {devices/lab_pin.sym} 1870 110 0 0 {name=l59 lab=rpl}
N 1940 110 2030 110 {lab=VSS}
C {devices/lab_pin.sym} 2030 110 0 1 {name=l60 lab=VSS}
T {replica diode, column sink size} 1860 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -110 0 0 {name=srn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1940 -140 1940 -170 {lab=ICAL}
C {devices/lab_pin.sym} 1940 -170 0 1 {name=l61 lab=ICAL}
N 1940 -80 1940 -50 {lab=rpl}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l62 lab=rpl}
N 1900 -110 1870 -110 {lab=calenb}
C {devices/lab_pin.sym} 1870 -110 0 0 {name=l63 lab=calenb}
N 1940 -110 2030 -110 {lab=VSS}
C {devices/lab_pin.sym} 2030 -110 0 1 {name=l64 lab=VSS}
T {park switch, on while calen low} 1860 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -330 0 0 {name=srp w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1940 -360 1940 -390 {lab=rpl}
C {devices/lab_pin.sym} 1940 -390 0 1 {name=l65 lab=rpl}
N 1940 -300 1940 -270 {lab=ICAL}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l66 lab=ICAL}
N 1900 -330 1870 -330 {lab=CALEN}
C {devices/lab_pin.sym} 1870 -330 0 0 {name=l67 lab=CALEN}
N 1940 -330 2030 -330 {lab=VDD}
C {devices/lab_pin.sym} 2030 -330 0 1 {name=l68 lab=VDD}
T {park switch, on while calen low} 1860 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -110 0 0 {name=in w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2260 -140 2260 -170 {lab=calenb}
C {devices/lab_pin.sym} 2260 -170 0 1 {name=l69 lab=calenb}
N 2260 -80 2260 -50 {lab=VSS}
C {devices/lab_pin.sym} 2260 -50 0 1 {name=l70 lab=VSS}
N 2220 -110 2190 -110 {lab=CALEN}
C {devices/lab_pin.sym} 2190 -110 0 0 {name=l71 lab=CALEN}
N 2260 -110 2350 -110 {lab=VSS}
C {devices/lab_pin.sym} 2350 -110 0 1 {name=l72 lab=VSS}
T {calen inverter} 2180 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -330 0 0 {name=ip w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2260 -360 2260 -390 {lab=VDD}
C {devices/lab_pin.sym} 2260 -390 0 1 {name=l73 lab=VDD}
N 2260 -300 2260 -270 {lab=calenb}
C {devices/lab_pin.sym} 2260 -270 0 1 {name=l74 lab=calenb}
N 2220 -330 2190 -330 {lab=CALEN}
C {devices/lab_pin.sym} 2190 -330 0 0 {name=l75 lab=CALEN}
N 2260 -330 2350 -330 {lab=VDD}
C {devices/lab_pin.sym} 2350 -330 0 1 {name=l76 lab=VDD}
T {calen inverter} 2180 -250 0 0 0.25 0.25 {}
C {devices/capa.sym} 2260 110 0 0 {name=cical value=10f format="@name @pinlist @value"}
N 2260 80 2260 50 {lab=ICAL}
C {devices/lab_pin.sym} 2260 50 0 1 {name=l77 lab=ICAL}
N 2260 140 2260 170 {lab=VSS}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l78 lab=VSS}
T {ical wire load, estimated} 2200 190 0 0 0.25 0.25 {}
