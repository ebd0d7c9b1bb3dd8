v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -440 -440 0 0 0.4 0.4 {}
T {reference branch} -80 -440 0 0 0.4 0.4 {}
T {decoupling} 1000 -440 0 0 0.4 0.4 {}
T {cascode bias} 1360 -440 0 0 0.4 0.4 {}
T {calibration copy} 2800 -440 0 0 0.4 0.4 {}
T {calibration mirror} 3880 -440 0 0 0.4 0.4 {}
T {ical park} 4600 -440 0 0 0.4 0.4 {}
T {start-up aid} 5680 -440 0 0 0.4 0.4 {}
T {the caps override format so their lines carry no m=} 1020 890 0 0 0.25 0.25 {}
C {devices/ipin.sym} -320 -360 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -320 -320 0 0 {name=p2 lab=VB}
C {devices/opin.sym} -320 -280 0 0 {name=p3 lab=VCAS}
C {devices/opin.sym} -320 -240 0 0 {name=p4 lab=ICAL}
C {devices/ipin.sym} -320 -200 0 0 {name=p5 lab=CALEN}
C {devices/iopin.sym} -320 -160 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -320 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -330 0 0 {name=mr3 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -360 20 -390 {lab=IREF}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 lab=IREF}
N 20 -300 20 -270 {lab=ntop}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=ntop}
N -20 -330 -50 -330 {lab=IREF}
C {devices/lab_pin.sym} -50 -330 0 0 {name=l3 lab=IREF}
N 20 -330 110 -330 {lab=VSS}
C {devices/lab_pin.sym} 110 -330 0 1 {name=l4 lab=VSS}
T {top diode, sets the copy cascode drain at vb} -60 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -110 0 0 {name=mr2 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -140 20 -170 {lab=ntop}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=ntop}
N 20 -80 20 -50 {lab=nr}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 lab=nr}
N -20 -110 -50 -110 {lab=VCAS}
C {devices/lab_pin.sym} -50 -110 0 0 {name=l7 lab=VCAS}
N 20 -110 110 -110 {lab=VSS}
C {devices/lab_pin.sym} 110 -110 0 1 {name=l8 lab=VSS}
T {cascode, same as every column cascode} -60 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 110 0 0 {name=rb w=0.5u l=3.5u b=0 m=1 model=rppd body=VSS spiceprefix=x}
N 0 80 0 50 {lab=ntop}
C {devices/lab_pin.sym} 0 50 0 1 {name=l9 lab=ntop}
N 0 140 0 170 {lab=VB}
C {devices/lab_pin.sym} 0 170 0 1 {name=l10 lab=VB}
T {about 2 kohm, isolates vb from the stack} -60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -330 0 0 {name=mr1a1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 -360 380 -390 {lab=nr}
C {devices/lab_pin.sym} 380 -390 0 1 {name=l11 lab=nr}
N 380 -300 380 -270 {lab=ra1}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l12 lab=ra1}
N 340 -330 310 -330 {lab=VB}
C {devices/lab_pin.sym} 310 -330 0 0 {name=l13 lab=VB}
N 380 -330 470 -330 {lab=VSS}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l14 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 300 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -110 0 0 {name=mr1a2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 -140 380 -170 {lab=ra1}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l15 lab=ra1}
N 380 -80 380 -50 {lab=ra2}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l16 lab=ra2}
N 340 -110 310 -110 {lab=VB}
C {devices/lab_pin.sym} 310 -110 0 0 {name=l17 lab=VB}
N 380 -110 470 -110 {lab=VSS}
C {devices/lab_pin.sym} 470 -110 0 1 {name=l18 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 110 0 0 {name=mr1a3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 80 380 50 {lab=ra2}
C {devices/lab_pin.sym} 380 50 0 1 {name=l19 lab=ra2}
N 380 140 380 170 {lab=ra3}
C {devices/lab_pin.sym} 380 170 0 1 {name=l20 lab=ra3}
N 340 110 310 110 {lab=VB}
C {devices/lab_pin.sym} 310 110 0 0 {name=l21 lab=VB}
N 380 110 470 110 {lab=VSS}
C {devices/lab_pin.sym} 470 110 0 1 {name=l22 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 300 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 330 0 0 {name=mr1a4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 300 380 270 {lab=ra3}
C {devices/lab_pin.sym} 380 270 0 1 {name=l23 lab=ra3}
N 380 360 380 390 {lab=VSS}
C {devices/lab_pin.sym} 380 390 0 1 {name=l24 lab=VSS}
N 340 330 310 330 {lab=VB}
C {devices/lab_pin.sym} 310 330 0 0 {name=l25 lab=VB}
N 380 330 470 330 {lab=VSS}
C {devices/lab_pin.sym} 470 330 0 1 {name=l26 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 300 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -330 0 0 {name=mr1b1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 740 -360 740 -390 {lab=nr}
C {devices/lab_pin.sym} 740 -390 0 1 {name=l27 lab=nr}
N 740 -300 740 -270 {lab=rb1}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l28 lab=rb1}
N 700 -330 670 -330 {lab=VB}
C {devices/lab_pin.sym} 670 -330 0 0 {name=l29 lab=VB}
N 740 -330 830 -330 {lab=VSS}
C {devices/lab_pin.sym} 830 -330 0 1 {name=l30 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 660 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -110 0 0 {name=mr1b2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 740 -140 740 -170 {lab=rb1}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l31 lab=rb1}
N 740 -80 740 -50 {lab=rb2}
C {devices/lab_pin.sym} 740 -50 0 1 {name=l32 lab=rb2}
N 700 -110 670 -110 {lab=VB}
C {devices/lab_pin.sym} 670 -110 0 0 {name=l33 lab=VB}
N 740 -110 830 -110 {lab=VSS}
C {devices/lab_pin.sym} 830 -110 0 1 {name=l34 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 660 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 110 0 0 {name=mr1b3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 740 80 740 50 {lab=rb2}
C {devices/lab_pin.sym} 740 50 0 1 {name=l35 lab=rb2}
N 740 140 740 170 {lab=rb3}
C {devices/lab_pin.sym} 740 170 0 1 {name=l36 lab=rb3}
N 700 110 670 110 {lab=VB}
C {devices/lab_pin.sym} 670 110 0 0 {name=l37 lab=VB}
N 740 110 830 110 {lab=VSS}
C {devices/lab_pin.sym} 830 110 0 1 {name=l38 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 660 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 330 0 0 {name=mr1b4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 740 300 740 270 {lab=rb3}
C {devices/lab_pin.sym} 740 270 0 1 {name=l39 lab=rb3}
N 740 360 740 390 {lab=VSS}
C {devices/lab_pin.sym} 740 390 0 1 {name=l40 lab=VSS}
N 700 330 670 330 {lab=VB}
C {devices/lab_pin.sym} 670 330 0 0 {name=l41 lab=VB}
N 740 330 830 330 {lab=VSS}
C {devices/lab_pin.sym} 830 330 0 1 {name=l42 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 660 410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -330 0 0 {name=cdec model=cap_cmim w=45u l=45u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 1080 -360 1080 -390 {lab=VB}
C {devices/lab_pin.sym} 1080 -390 0 1 {name=l43 lab=VB}
N 1080 -300 1080 -270 {lab=VSS}
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l44 lab=VSS}
T {vb decoupling, 3 pf} 1020 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -110 0 0 {name=cvc model=cap_cmim w=13u l=13u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 1080 -140 1080 -170 {lab=VCAS}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l45 lab=VCAS}
N 1080 -80 1080 -50 {lab=VSS}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l46 lab=VSS}
T {vcas decoupling, 0.25 pf} 1020 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1080 110 0 0 {name=cpv model=cap_cmim w=18u l=18u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 1080 80 1080 50 {lab=pv}
C {devices/lab_pin.sym} 1080 50 0 1 {name=l47 lab=pv}
N 1080 140 1080 170 {lab=VDD}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l48 lab=VDD}
T {pmos bias decoupling, 0.5 pf} 1020 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -330 0 0 {name=mv1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1460 -360 1460 -390 {lab=pv}
C {devices/lab_pin.sym} 1460 -390 0 1 {name=l49 lab=pv}
N 1460 -300 1460 -270 {lab=v1}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l50 lab=v1}
N 1420 -330 1390 -330 {lab=VB}
C {devices/lab_pin.sym} 1390 -330 0 0 {name=l51 lab=VB}
N 1460 -330 1550 -330 {lab=VSS}
C {devices/lab_pin.sym} 1550 -330 0 1 {name=l52 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1380 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -110 0 0 {name=mv2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1460 -140 1460 -170 {lab=v1}
C {devices/lab_pin.sym} 1460 -170 0 1 {name=l53 lab=v1}
N 1460 -80 1460 -50 {lab=v2}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l54 lab=v2}
N 1420 -110 1390 -110 {lab=VB}
C {devices/lab_pin.sym} 1390 -110 0 0 {name=l55 lab=VB}
N 1460 -110 1550 -110 {lab=VSS}
C {devices/lab_pin.sym} 1550 -110 0 1 {name=l56 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1380 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 110 0 0 {name=mv3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1460 80 1460 50 {lab=v2}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l57 lab=v2}
N 1460 140 1460 170 {lab=v3}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l58 lab=v3}
N 1420 110 1390 110 {lab=VB}
C {devices/lab_pin.sym} 1390 110 0 0 {name=l59 lab=VB}
N 1460 110 1550 110 {lab=VSS}
C {devices/lab_pin.sym} 1550 110 0 1 {name=l60 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1380 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 330 0 0 {name=mv4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1460 300 1460 270 {lab=v3}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l61 lab=v3}
N 1460 360 1460 390 {lab=v4}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l62 lab=v4}
N 1420 330 1390 330 {lab=VB}
C {devices/lab_pin.sym} 1390 330 0 0 {name=l63 lab=VB}
N 1460 330 1550 330 {lab=VSS}
C {devices/lab_pin.sym} 1550 330 0 1 {name=l64 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1380 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 550 0 0 {name=mv5 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1460 520 1460 490 {lab=v4}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l65 lab=v4}
N 1460 580 1460 610 {lab=v5}
C {devices/lab_pin.sym} 1460 610 0 1 {name=l66 lab=v5}
N 1420 550 1390 550 {lab=VB}
C {devices/lab_pin.sym} 1390 550 0 0 {name=l67 lab=VB}
N 1460 550 1550 550 {lab=VSS}
C {devices/lab_pin.sym} 1550 550 0 1 {name=l68 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1380 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 770 0 0 {name=mv6 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1460 740 1460 710 {lab=v5}
C {devices/lab_pin.sym} 1460 710 0 1 {name=l69 lab=v5}
N 1460 800 1460 830 {lab=v6}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l70 lab=v6}
N 1420 770 1390 770 {lab=VB}
C {devices/lab_pin.sym} 1390 770 0 0 {name=l71 lab=VB}
N 1460 770 1550 770 {lab=VSS}
C {devices/lab_pin.sym} 1550 770 0 1 {name=l72 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1380 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -330 0 0 {name=mv7 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1820 -360 1820 -390 {lab=v6}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l73 lab=v6}
N 1820 -300 1820 -270 {lab=v7}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l74 lab=v7}
N 1780 -330 1750 -330 {lab=VB}
C {devices/lab_pin.sym} 1750 -330 0 0 {name=l75 lab=VB}
N 1820 -330 1910 -330 {lab=VSS}
C {devices/lab_pin.sym} 1910 -330 0 1 {name=l76 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1740 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -110 0 0 {name=mv8 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1820 -140 1820 -170 {lab=v7}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l77 lab=v7}
N 1820 -80 1820 -50 {lab=v8}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l78 lab=v8}
N 1780 -110 1750 -110 {lab=VB}
C {devices/lab_pin.sym} 1750 -110 0 0 {name=l79 lab=VB}
N 1820 -110 1910 -110 {lab=VSS}
C {devices/lab_pin.sym} 1910 -110 0 1 {name=l80 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1740 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 110 0 0 {name=mv9 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1820 80 1820 50 {lab=v8}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l81 lab=v8}
N 1820 140 1820 170 {lab=v9}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l82 lab=v9}
N 1780 110 1750 110 {lab=VB}
C {devices/lab_pin.sym} 1750 110 0 0 {name=l83 lab=VB}
N 1820 110 1910 110 {lab=VSS}
C {devices/lab_pin.sym} 1910 110 0 1 {name=l84 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1740 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 330 0 0 {name=mv10 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1820 300 1820 270 {lab=v9}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l85 lab=v9}
N 1820 360 1820 390 {lab=v10}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l86 lab=v10}
N 1780 330 1750 330 {lab=VB}
C {devices/lab_pin.sym} 1750 330 0 0 {name=l87 lab=VB}
N 1820 330 1910 330 {lab=VSS}
C {devices/lab_pin.sym} 1910 330 0 1 {name=l88 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1740 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 550 0 0 {name=mv11 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1820 520 1820 490 {lab=v10}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l89 lab=v10}
N 1820 580 1820 610 {lab=v11}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l90 lab=v11}
N 1780 550 1750 550 {lab=VB}
C {devices/lab_pin.sym} 1750 550 0 0 {name=l91 lab=VB}
N 1820 550 1910 550 {lab=VSS}
C {devices/lab_pin.sym} 1910 550 0 1 {name=l92 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1740 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 770 0 0 {name=mv12 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1820 740 1820 710 {lab=v11}
C {devices/lab_pin.sym} 1820 710 0 1 {name=l93 lab=v11}
N 1820 800 1820 830 {lab=VSS}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l94 lab=VSS}
N 1780 770 1750 770 {lab=VB}
C {devices/lab_pin.sym} 1750 770 0 0 {name=l95 lab=VB}
N 1820 770 1910 770 {lab=VSS}
C {devices/lab_pin.sym} 1910 770 0 1 {name=l96 lab=VSS}
T {vcas copy unit, 12 in series for 20 na} 1740 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -330 0 0 {name=mpv1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2180 -360 2180 -390 {lab=VDD}
C {devices/lab_pin.sym} 2180 -390 0 1 {name=l97 lab=VDD}
N 2180 -300 2180 -270 {lab=pv}
C {devices/lab_pin.sym} 2180 -270 0 1 {name=l98 lab=pv}
N 2140 -330 2110 -330 {lab=pv}
C {devices/lab_pin.sym} 2110 -330 0 0 {name=l99 lab=pv}
N 2180 -330 2270 -330 {lab=VDD}
C {devices/lab_pin.sym} 2270 -330 0 1 {name=l100 lab=VDD}
T {pmos diode, also biases cascodes} 2100 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -110 0 0 {name=mpv2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2180 -140 2180 -170 {lab=VDD}
C {devices/lab_pin.sym} 2180 -170 0 1 {name=l101 lab=VDD}
N 2180 -80 2180 -50 {lab=VCAS}
C {devices/lab_pin.sym} 2180 -50 0 1 {name=l102 lab=VCAS}
N 2140 -110 2110 -110 {lab=pv}
C {devices/lab_pin.sym} 2110 -110 0 0 {name=l103 lab=pv}
N 2180 -110 2270 -110 {lab=VDD}
C {devices/lab_pin.sym} 2270 -110 0 1 {name=l104 lab=VDD}
T {mirror into the vcas diode} 2100 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 110 0 0 {name=mvd w=0.15u l=46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2180 80 2180 50 {lab=VCAS}
C {devices/lab_pin.sym} 2180 50 0 1 {name=l105 lab=VCAS}
N 2180 140 2180 170 {lab=vw}
C {devices/lab_pin.sym} 2180 170 0 1 {name=l106 lab=vw}
N 2140 110 2110 110 {lab=VCAS}
C {devices/lab_pin.sym} 2110 110 0 0 {name=l107 lab=VCAS}
N 2180 110 2270 110 {lab=VSS}
C {devices/lab_pin.sym} 2270 110 0 1 {name=l108 lab=VSS}
T {vcas diode, l 46u puts the sinks at 130 mv} 2100 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 330 0 0 {name=mvw w=640u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2180 300 2180 270 {lab=vw}
C {devices/lab_pin.sym} 2180 270 0 1 {name=l240 lab=vw}
N 2180 360 2180 390 {lab=VSS}
C {devices/lab_pin.sym} 2180 390 0 1 {name=l241 lab=VSS}
N 2140 330 2110 330 {lab=vw}
C {devices/lab_pin.sym} 2110 330 0 0 {name=l242 lab=vw}
N 2180 330 2270 330 {lab=VSS}
C {devices/lab_pin.sym} 2270 330 0 1 {name=l243 lab=VSS}
T {wide diode under the vcas diode, 640u so that its vgs adds sink vds at cold and little at 70 c} 2100 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -330 0 0 {name=mcp3 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2540 -360 2540 -390 {lab=pg}
C {devices/lab_pin.sym} 2540 -390 0 1 {name=l109 lab=pg}
N 2540 -300 2540 -270 {lab=ncd}
C {devices/lab_pin.sym} 2540 -270 0 1 {name=l110 lab=ncd}
N 2500 -330 2470 -330 {lab=IREF}
C {devices/lab_pin.sym} 2470 -330 0 0 {name=l111 lab=IREF}
N 2540 -330 2630 -330 {lab=VSS}
C {devices/lab_pin.sym} 2630 -330 0 1 {name=l112 lab=VSS}
T {holds the copy cascode drain at vb} 2460 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -110 0 0 {name=mcp2 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2540 -140 2540 -170 {lab=ncd}
C {devices/lab_pin.sym} 2540 -170 0 1 {name=l113 lab=ncd}
N 2540 -80 2540 -50 {lab=nc}
C {devices/lab_pin.sym} 2540 -50 0 1 {name=l114 lab=nc}
N 2500 -110 2470 -110 {lab=VCAS}
C {devices/lab_pin.sym} 2470 -110 0 0 {name=l115 lab=VCAS}
N 2540 -110 2630 -110 {lab=VSS}
C {devices/lab_pin.sym} 2630 -110 0 1 {name=l116 lab=VSS}
T {cascode of the copy, same as the column} 2460 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -330 0 0 {name=mcp1a1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2900 -360 2900 -390 {lab=nc}
C {devices/lab_pin.sym} 2900 -390 0 1 {name=l117 lab=nc}
N 2900 -300 2900 -270 {lab=ca1}
C {devices/lab_pin.sym} 2900 -270 0 1 {name=l118 lab=ca1}
N 2860 -330 2830 -330 {lab=VB}
C {devices/lab_pin.sym} 2830 -330 0 0 {name=l119 lab=VB}
N 2900 -330 2990 -330 {lab=VSS}
C {devices/lab_pin.sym} 2990 -330 0 1 {name=l120 lab=VSS}
T {copy unit, 2 x 4 is the column w/l at 4x area} 2820 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -110 0 0 {name=mcp1a2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2900 -140 2900 -170 {lab=ca1}
C {devices/lab_pin.sym} 2900 -170 0 1 {name=l121 lab=ca1}
N 2900 -80 2900 -50 {lab=ca2}
C {devices/lab_pin.sym} 2900 -50 0 1 {name=l122 lab=ca2}
N 2860 -110 2830 -110 {lab=VB}
C {devices/lab_pin.sym} 2830 -110 0 0 {name=l123 lab=VB}
N 2900 -110 2990 -110 {lab=VSS}
C {devices/lab_pin.sym} 2990 -110 0 1 {name=l124 lab=VSS}
T {copy unit, 2 x 4 is the column w/l at 4x area} 2820 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 110 0 0 {name=mcp1a3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2900 80 2900 50 {lab=ca2}
C {devices/lab_pin.sym} 2900 50 0 1 {name=l125 lab=ca2}
N 2900 140 2900 170 {lab=ca3}
C {devices/lab_pin.sym} 2900 170 0 1 {name=l126 lab=ca3}
N 2860 110 2830 110 {lab=VB}
C {devices/lab_pin.sym} 2830 110 0 0 {name=l127 lab=VB}
N 2900 110 2990 110 {lab=VSS}
C {devices/lab_pin.sym} 2990 110 0 1 {name=l128 lab=VSS}
T {copy unit, 2 x 4 is the column w/l at 4x area} 2820 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 330 0 0 {name=mcp1a4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2900 300 2900 270 {lab=ca3}
C {devices/lab_pin.sym} 2900 270 0 1 {name=l129 lab=ca3}
N 2900 360 2900 390 {lab=VSS}
C {devices/lab_pin.sym} 2900 390 0 1 {name=l130 lab=VSS}
N 2860 330 2830 330 {lab=VB}
C {devices/lab_pin.sym} 2830 330 0 0 {name=l131 lab=VB}
N 2900 330 2990 330 {lab=VSS}
C {devices/lab_pin.sym} 2990 330 0 1 {name=l132 lab=VSS}
T {copy unit, 2 x 4 is the column w/l at 4x area} 2820 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -330 0 0 {name=mcp1b1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3260 -360 3260 -390 {lab=nc}
C {devices/lab_pin.sym} 3260 -390 0 1 {name=l133 lab=nc}
N 3260 -300 3260 -270 {lab=cb1}
C {devices/lab_pin.sym} 3260 -270 0 1 {name=l134 lab=cb1}
N 3220 -330 3190 -330 {lab=VB}
C {devices/lab_pin.sym} 3190 -330 0 0 {name=l135 lab=VB}
N 3260 -330 3350 -330 {lab=VSS}
C {devices/lab_pin.sym} 3350 -330 0 1 {name=l136 lab=VSS}
T {copy unit, 2 x 4 is the column w/l at 4x area} 3180 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -110 0 0 {name=mcp1b2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3260 -140 3260 -170 {lab=cb1}
C {devices/lab_pin.sym} 3260 -170 0 1 {name=l137 lab=cb1}
N 3260 -80 3260 -50 {lab=cb2}
C {devices/lab_pin.sym} 3260 -50 0 1 {name=l138 lab=cb2}
N 3220 -110 3190 -110 {lab=VB}
C {devices/lab_pin.sym} 3190 -110 0 0 {name=l139 lab=VB}
N 3260 -110 3350 -110 {lab=VSS}
C {devices/lab_pin.sym} 3350 -110 0 1 {name=l140 lab=VSS}
T {copy unit, 2 x 4 is the column w/l at 4x area} 3180 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 110 0 0 {name=mcp1b3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3260 80 3260 50 {lab=cb2}
C {devices/lab_pin.sym} 3260 50 0 1 {name=l141 lab=cb2}
N 3260 140 3260 170 {lab=cb3}
C {devices/lab_pin.sym} 3260 170 0 1 {name=l142 lab=cb3}
N 3220 110 3190 110 {lab=VB}
C {devices/lab_pin.sym} 3190 110 0 0 {name=l143 lab=VB}
N 3260 110 3350 110 {lab=VSS}
C {devices/lab_pin.sym} 3350 110 0 1 {name=l144 lab=VSS}
T {copy unit, 2 x 4 is the column w/l at 4x area} 3180 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 330 0 0 {name=mcp1b4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3260 300 3260 270 {lab=cb3}
C {devices/lab_pin.sym} 3260 270 0 1 {name=l145 lab=cb3}
N 3260 360 3260 390 {lab=VSS}
C {devices/lab_pin.sym} 3260 390 0 1 {name=l146 lab=VSS}
N 3220 330 3190 330 {lab=VB}
C {devices/lab_pin.sym} 3190 330 0 0 {name=l147 lab=VB}
N 3260 330 3350 330 {lab=VSS}
C {devices/lab_pin.sym} 3350 330 0 1 {name=l148 lab=VSS}
T {copy unit, 2 x 4 is the column w/l at 4x area} 3180 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -330 0 0 {name=mp1 w=4u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 3980 -360 3980 -390 {lab=VDD}
C {devices/lab_pin.sym} 3980 -390 0 1 {name=l149 lab=VDD}
N 3980 -300 3980 -270 {lab=a1}
C {devices/lab_pin.sym} 3980 -270 0 1 {name=l150 lab=a1}
N 3940 -330 3910 -330 {lab=pg}
C {devices/lab_pin.sym} 3910 -330 0 0 {name=l151 lab=pg}
N 3980 -330 4070 -330 {lab=VDD}
C {devices/lab_pin.sym} 4070 -330 0 1 {name=l152 lab=VDD}
T {pmos mirror input, 80 um2} 3900 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -110 0 0 {name=mp1c w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 3980 -140 3980 -170 {lab=a1}
C {devices/lab_pin.sym} 3980 -170 0 1 {name=l153 lab=a1}
N 3980 -80 3980 -50 {lab=pg}
C {devices/lab_pin.sym} 3980 -50 0 1 {name=l154 lab=pg}
N 3940 -110 3910 -110 {lab=pv}
C {devices/lab_pin.sym} 3910 -110 0 0 {name=l155 lab=pv}
N 3980 -110 4070 -110 {lab=VDD}
C {devices/lab_pin.sym} 4070 -110 0 1 {name=l156 lab=VDD}
T {wide-swing cascode, gate on pv} 3900 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 -330 0 0 {name=mp2 w=4u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 4340 -360 4340 -390 {lab=VDD}
C {devices/lab_pin.sym} 4340 -390 0 1 {name=l157 lab=VDD}
N 4340 -300 4340 -270 {lab=a2}
C {devices/lab_pin.sym} 4340 -270 0 1 {name=l158 lab=a2}
N 4300 -330 4270 -330 {lab=pg}
C {devices/lab_pin.sym} 4270 -330 0 0 {name=l159 lab=pg}
N 4340 -330 4430 -330 {lab=VDD}
C {devices/lab_pin.sym} 4430 -330 0 1 {name=l160 lab=VDD}
T {pmos mirror output} 4260 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 -110 0 0 {name=mp2c w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 4340 -140 4340 -170 {lab=a2}
C {devices/lab_pin.sym} 4340 -170 0 1 {name=l161 lab=a2}
N 4340 -80 4340 -50 {lab=ICAL}
C {devices/lab_pin.sym} 4340 -50 0 1 {name=l162 lab=ICAL}
N 4300 -110 4270 -110 {lab=pv}
C {devices/lab_pin.sym} 4270 -110 0 0 {name=l163 lab=pv}
N 4340 -110 4430 -110 {lab=VDD}
C {devices/lab_pin.sym} 4430 -110 0 1 {name=l164 lab=VDD}
T {output cascode} 4260 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 -330 0 0 {name=mrd1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 4700 -360 4700 -390 {lab=rpl}
C {devices/lab_pin.sym} 4700 -390 0 1 {name=l165 lab=rpl}
N 4700 -300 4700 -270 {lab=rdm}
C {devices/lab_pin.sym} 4700 -270 0 1 {name=l166 lab=rdm}
N 4660 -330 4630 -330 {lab=rpl}
C {devices/lab_pin.sym} 4630 -330 0 0 {name=l167 lab=rpl}
N 4700 -330 4790 -330 {lab=VSS}
C {devices/lab_pin.sym} 4790 -330 0 1 {name=l168 lab=VSS}
T {replica unit, plain diode with no cascode on vcas} 4620 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 -110 0 0 {name=mrd2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 4700 -140 4700 -170 {lab=rdm}
C {devices/lab_pin.sym} 4700 -170 0 1 {name=l169 lab=rdm}
N 4700 -80 4700 -50 {lab=VSS}
C {devices/lab_pin.sym} 4700 -50 0 1 {name=l170 lab=VSS}
N 4660 -110 4630 -110 {lab=rpl}
C {devices/lab_pin.sym} 4630 -110 0 0 {name=l171 lab=rpl}
N 4700 -110 4790 -110 {lab=VSS}
C {devices/lab_pin.sym} 4790 -110 0 1 {name=l172 lab=VSS}
T {replica unit, two in series as in the column} 4620 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -330 0 0 {name=srp w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 5060 -360 5060 -390 {lab=rpl}
C {devices/lab_pin.sym} 5060 -390 0 1 {name=l173 lab=rpl}
N 5060 -300 5060 -270 {lab=ICAL}
C {devices/lab_pin.sym} 5060 -270 0 1 {name=l174 lab=ICAL}
N 5020 -330 4990 -330 {lab=CALEN}
C {devices/lab_pin.sym} 4990 -330 0 0 {name=l175 lab=CALEN}
N 5060 -330 5150 -330 {lab=VDD}
C {devices/lab_pin.sym} 5150 -330 0 1 {name=l176 lab=VDD}
T {park switch, on while calen low} 4980 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -110 0 0 {name=srn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5060 -140 5060 -170 {lab=ICAL}
C {devices/lab_pin.sym} 5060 -170 0 1 {name=l177 lab=ICAL}
N 5060 -80 5060 -50 {lab=rpl}
C {devices/lab_pin.sym} 5060 -50 0 1 {name=l178 lab=rpl}
N 5020 -110 4990 -110 {lab=calenb}
C {devices/lab_pin.sym} 4990 -110 0 0 {name=l179 lab=calenb}
N 5060 -110 5150 -110 {lab=VSS}
C {devices/lab_pin.sym} 5150 -110 0 1 {name=l180 lab=VSS}
T {park switch, on while calen low} 4980 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -330 0 0 {name=ip w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 5420 -360 5420 -390 {lab=VDD}
C {devices/lab_pin.sym} 5420 -390 0 1 {name=l181 lab=VDD}
N 5420 -300 5420 -270 {lab=calenb}
C {devices/lab_pin.sym} 5420 -270 0 1 {name=l182 lab=calenb}
N 5380 -330 5350 -330 {lab=CALEN}
C {devices/lab_pin.sym} 5350 -330 0 0 {name=l183 lab=CALEN}
N 5420 -330 5510 -330 {lab=VDD}
C {devices/lab_pin.sym} 5510 -330 0 1 {name=l184 lab=VDD}
T {calen inverter} 5340 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -110 0 0 {name=in w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5420 -140 5420 -170 {lab=calenb}
C {devices/lab_pin.sym} 5420 -170 0 1 {name=l185 lab=calenb}
N 5420 -80 5420 -50 {lab=VSS}
C {devices/lab_pin.sym} 5420 -50 0 1 {name=l186 lab=VSS}
N 5380 -110 5350 -110 {lab=CALEN}
C {devices/lab_pin.sym} 5350 -110 0 0 {name=l187 lab=CALEN}
N 5420 -110 5510 -110 {lab=VSS}
C {devices/lab_pin.sym} 5510 -110 0 1 {name=l188 lab=VSS}
T {calen inverter} 5340 -30 0 0 0.25 0.25 {}
C {devices/capa.sym} 5400 110 0 0 {name=cical value=10f format="@name @pinlist @value"}
N 5400 80 5400 50 {lab=ICAL}
C {devices/lab_pin.sym} 5400 50 0 1 {name=l189 lab=ICAL}
N 5400 140 5400 170 {lab=VSS}
C {devices/lab_pin.sym} 5400 170 0 1 {name=l190 lab=VSS}
T {ical wire load, estimated} 5340 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 -330 0 0 {name=mks w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5780 -360 5780 -390 {lab=VDD}
C {devices/lab_pin.sym} 5780 -390 0 1 {name=l191 lab=VDD}
N 5780 -300 5780 -270 {lab=VB}
C {devices/lab_pin.sym} 5780 -270 0 1 {name=l192 lab=VB}
N 5740 -330 5710 -330 {lab=kd}
C {devices/lab_pin.sym} 5710 -330 0 0 {name=l193 lab=kd}
N 5780 -330 5870 -330 {lab=VSS}
C {devices/lab_pin.sym} 5870 -330 0 1 {name=l194 lab=VSS}
T {vb kick, off at vgs = -vb} 5700 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 -110 0 0 {name=mkw w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5780 -140 5780 -170 {lab=VDD}
C {devices/lab_pin.sym} 5780 -170 0 1 {name=l195 lab=VDD}
N 5780 -80 5780 -50 {lab=VCAS}
C {devices/lab_pin.sym} 5780 -50 0 1 {name=l196 lab=VCAS}
N 5740 -110 5710 -110 {lab=kd}
C {devices/lab_pin.sym} 5710 -110 0 0 {name=l197 lab=kd}
N 5780 -110 5870 -110 {lab=VSS}
C {devices/lab_pin.sym} 5870 -110 0 1 {name=l198 lab=VSS}
T {vcas kick, long so vcas stays below vb} 5700 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 110 0 0 {name=mkv w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5780 80 5780 50 {lab=pv}
C {devices/lab_pin.sym} 5780 50 0 1 {name=l199 lab=pv}
N 5780 140 5780 170 {lab=VB}
C {devices/lab_pin.sym} 5780 170 0 1 {name=l200 lab=VB}
N 5740 110 5710 110 {lab=kd}
C {devices/lab_pin.sym} 5710 110 0 0 {name=l201 lab=kd}
N 5780 110 5870 110 {lab=VSS}
C {devices/lab_pin.sym} 5870 110 0 1 {name=l202 lab=VSS}
T {pv pull-down, source on vb to shut off} 5700 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5760 330 0 0 {name=ckd model=cap_cmim w=11u l=11u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 5760 300 5760 270 {lab=kd}
C {devices/lab_pin.sym} 5760 270 0 1 {name=l203 lab=kd}
N 5760 360 5760 390 {lab=VDD}
C {devices/lab_pin.sym} 5760 390 0 1 {name=l204 lab=VDD}
T {kd follows the vdd ramp, 180 ff sets the kick level} 5700 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 -330 0 0 {name=mkn1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6140 -360 6140 -390 {lab=kd}
C {devices/lab_pin.sym} 6140 -390 0 1 {name=l205 lab=kd}
N 6140 -300 6140 -270 {lab=k1}
C {devices/lab_pin.sym} 6140 -270 0 1 {name=l206 lab=k1}
N 6100 -330 6070 -330 {lab=VCAS}
C {devices/lab_pin.sym} 6070 -330 0 0 {name=l207 lab=VCAS}
N 6140 -330 6230 -330 {lab=VSS}
C {devices/lab_pin.sym} 6230 -330 0 1 {name=l208 lab=VSS}
T {detector unit, gate on vcas to keep its leakage off vb} 6060 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 -110 0 0 {name=mkn2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6140 -140 6140 -170 {lab=k1}
C {devices/lab_pin.sym} 6140 -170 0 1 {name=l209 lab=k1}
N 6140 -80 6140 -50 {lab=k2}
C {devices/lab_pin.sym} 6140 -50 0 1 {name=l210 lab=k2}
N 6100 -110 6070 -110 {lab=VCAS}
C {devices/lab_pin.sym} 6070 -110 0 0 {name=l211 lab=VCAS}
N 6140 -110 6230 -110 {lab=VSS}
C {devices/lab_pin.sym} 6230 -110 0 1 {name=l212 lab=VSS}
T {detector unit, gate on vcas to keep its leakage off vb} 6060 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 110 0 0 {name=mkn3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6140 80 6140 50 {lab=k2}
C {devices/lab_pin.sym} 6140 50 0 1 {name=l213 lab=k2}
N 6140 140 6140 170 {lab=k3}
C {devices/lab_pin.sym} 6140 170 0 1 {name=l214 lab=k3}
N 6100 110 6070 110 {lab=VCAS}
C {devices/lab_pin.sym} 6070 110 0 0 {name=l215 lab=VCAS}
N 6140 110 6230 110 {lab=VSS}
C {devices/lab_pin.sym} 6230 110 0 1 {name=l216 lab=VSS}
T {detector unit, gate on vcas to keep its leakage off vb} 6060 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 330 0 0 {name=mkn4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6140 300 6140 270 {lab=k3}
C {devices/lab_pin.sym} 6140 270 0 1 {name=l217 lab=k3}
N 6140 360 6140 390 {lab=k4}
C {devices/lab_pin.sym} 6140 390 0 1 {name=l218 lab=k4}
N 6100 330 6070 330 {lab=VCAS}
C {devices/lab_pin.sym} 6070 330 0 0 {name=l219 lab=VCAS}
N 6140 330 6230 330 {lab=VSS}
C {devices/lab_pin.sym} 6230 330 0 1 {name=l220 lab=VSS}
T {detector unit, gate on vcas to keep its leakage off vb} 6060 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 -330 0 0 {name=mkn5 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6500 -360 6500 -390 {lab=k4}
C {devices/lab_pin.sym} 6500 -390 0 1 {name=l221 lab=k4}
N 6500 -300 6500 -270 {lab=k5}
C {devices/lab_pin.sym} 6500 -270 0 1 {name=l222 lab=k5}
N 6460 -330 6430 -330 {lab=VCAS}
C {devices/lab_pin.sym} 6430 -330 0 0 {name=l223 lab=VCAS}
N 6500 -330 6590 -330 {lab=VSS}
C {devices/lab_pin.sym} 6590 -330 0 1 {name=l224 lab=VSS}
T {detector unit, gate on vcas to keep its leakage off vb} 6420 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 -110 0 0 {name=mkn6 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6500 -140 6500 -170 {lab=k5}
C {devices/lab_pin.sym} 6500 -170 0 1 {name=l225 lab=k5}
N 6500 -80 6500 -50 {lab=k6}
C {devices/lab_pin.sym} 6500 -50 0 1 {name=l226 lab=k6}
N 6460 -110 6430 -110 {lab=VCAS}
C {devices/lab_pin.sym} 6430 -110 0 0 {name=l227 lab=VCAS}
N 6500 -110 6590 -110 {lab=VSS}
C {devices/lab_pin.sym} 6590 -110 0 1 {name=l228 lab=VSS}
T {detector unit, gate on vcas to keep its leakage off vb} 6420 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 110 0 0 {name=mkn7 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6500 80 6500 50 {lab=k6}
C {devices/lab_pin.sym} 6500 50 0 1 {name=l229 lab=k6}
N 6500 140 6500 170 {lab=k7}
C {devices/lab_pin.sym} 6500 170 0 1 {name=l230 lab=k7}
N 6460 110 6430 110 {lab=VCAS}
C {devices/lab_pin.sym} 6430 110 0 0 {name=l231 lab=VCAS}
N 6500 110 6590 110 {lab=VSS}
C {devices/lab_pin.sym} 6590 110 0 1 {name=l232 lab=VSS}
T {detector unit, gate on vcas to keep its leakage off vb} 6420 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 330 0 0 {name=mkn8 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6500 300 6500 270 {lab=k7}
C {devices/lab_pin.sym} 6500 270 0 1 {name=l233 lab=k7}
N 6500 360 6500 390 {lab=VSS}
C {devices/lab_pin.sym} 6500 390 0 1 {name=l234 lab=VSS}
N 6460 330 6430 330 {lab=VCAS}
C {devices/lab_pin.sym} 6430 330 0 0 {name=l235 lab=VCAS}
N 6500 330 6590 330 {lab=VSS}
C {devices/lab_pin.sym} 6590 330 0 1 {name=l236 lab=VSS}
T {detector unit, gate on vcas to keep its leakage off vb} 6420 410 0 0 0.25 0.25 {}
