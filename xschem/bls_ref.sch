v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -440 -440 0 0 0.4 0.4 {}
T {reference} -80 -440 0 0 0.4 0.4 {}
T {reference booster} 720 -440 0 0 0.4 0.4 {}
T {decoupling} 1160 -440 0 0 0.4 0.4 {}
T {vdsr and vbb} 1600 -440 0 0 0.4 0.4 {}
T {calibration copy} 3480 -440 0 0 0.4 0.4 {}
T {copy booster} 4280 -440 0 0 0.4 0.4 {}
T {calibration mirror} 4720 -440 0 0 0.4 0.4 {}
T {ical park} 5160 -440 0 0 0.4 0.4 {}
T {start-up aid} 5960 -440 0 0 0.4 0.4 {}
T {the caps override format so their lines carry no m=} 1020 1190 0 0 0.25 0.25 {}
C {devices/ipin.sym} -320 -360 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -320 -320 0 0 {name=p2 lab=VB}
C {devices/opin.sym} -320 -280 0 0 {name=p3 lab=VDSR}
C {devices/opin.sym} -320 -240 0 0 {name=p4 lab=VBB}
C {devices/opin.sym} -320 -200 0 0 {name=p5 lab=ICAL}
C {devices/ipin.sym} -320 -160 0 0 {name=p6 lab=CALEN}
C {devices/iopin.sym} -320 -120 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -320 -80 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -330 0 0 {name=mcr w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -360 20 -390 {lab=IREF}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 lab=IREF}
N 20 -300 20 -270 {lab=ndr}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=ndr}
N -20 -330 -50 -330 {lab=cgr}
C {devices/lab_pin.sym} -50 -330 0 0 {name=l3 lab=cgr}
N 20 -330 110 -330 {lab=VSS}
C {devices/lab_pin.sym} 110 -330 0 1 {name=l4 lab=VSS}
T {reference cascode, the column's size} -60 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -110 0 0 {name=rb w=0.5u l=3.5u b=0 m=1 model=rppd body=VSS spiceprefix=x}
N 0 -140 0 -170 {lab=IREF}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l5 lab=IREF}
N 0 -80 0 -50 {lab=VB}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l6 lab=VB}
T {about 2 kohm, keeps vb a port of its own, carries gate current only} -60 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=mra1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 80 20 50 {lab=ndr}
C {devices/lab_pin.sym} 20 50 0 1 {name=l7 lab=ndr}
N 20 140 20 170 {lab=ra1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 lab=ra1}
N -20 110 -50 110 {lab=VB}
C {devices/lab_pin.sym} -50 110 0 0 {name=l9 lab=VB}
N 20 110 110 110 {lab=VSS}
C {devices/lab_pin.sym} 110 110 0 1 {name=l10 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} -60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=mra2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 300 20 270 {lab=ra1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=ra1}
N 20 360 20 390 {lab=ra2}
C {devices/lab_pin.sym} 20 390 0 1 {name=l12 lab=ra2}
N -20 330 -50 330 {lab=VB}
C {devices/lab_pin.sym} -50 330 0 0 {name=l13 lab=VB}
N 20 330 110 330 {lab=VSS}
C {devices/lab_pin.sym} 110 330 0 1 {name=l14 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} -60 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=mra3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 520 20 490 {lab=ra2}
C {devices/lab_pin.sym} 20 490 0 1 {name=l15 lab=ra2}
N 20 580 20 610 {lab=ra3}
C {devices/lab_pin.sym} 20 610 0 1 {name=l16 lab=ra3}
N -20 550 -50 550 {lab=VB}
C {devices/lab_pin.sym} -50 550 0 0 {name=l17 lab=VB}
N 20 550 110 550 {lab=VSS}
C {devices/lab_pin.sym} 110 550 0 1 {name=l18 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} -60 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 770 0 0 {name=mra4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 740 20 710 {lab=ra3}
C {devices/lab_pin.sym} 20 710 0 1 {name=l19 lab=ra3}
N 20 800 20 830 {lab=VSS}
C {devices/lab_pin.sym} 20 830 0 1 {name=l20 lab=VSS}
N -20 770 -50 770 {lab=VB}
C {devices/lab_pin.sym} -50 770 0 0 {name=l21 lab=VB}
N 20 770 110 770 {lab=VSS}
C {devices/lab_pin.sym} 110 770 0 1 {name=l22 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} -60 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -330 0 0 {name=mrb1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 -360 380 -390 {lab=ndr}
C {devices/lab_pin.sym} 380 -390 0 1 {name=l23 lab=ndr}
N 380 -300 380 -270 {lab=rb1}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l24 lab=rb1}
N 340 -330 310 -330 {lab=VB}
C {devices/lab_pin.sym} 310 -330 0 0 {name=l25 lab=VB}
N 380 -330 470 -330 {lab=VSS}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l26 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 300 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -110 0 0 {name=mrb2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 -140 380 -170 {lab=rb1}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l27 lab=rb1}
N 380 -80 380 -50 {lab=rb2}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l28 lab=rb2}
N 340 -110 310 -110 {lab=VB}
C {devices/lab_pin.sym} 310 -110 0 0 {name=l29 lab=VB}
N 380 -110 470 -110 {lab=VSS}
C {devices/lab_pin.sym} 470 -110 0 1 {name=l30 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 110 0 0 {name=mrb3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 80 380 50 {lab=rb2}
C {devices/lab_pin.sym} 380 50 0 1 {name=l31 lab=rb2}
N 380 140 380 170 {lab=rb3}
C {devices/lab_pin.sym} 380 170 0 1 {name=l32 lab=rb3}
N 340 110 310 110 {lab=VB}
C {devices/lab_pin.sym} 310 110 0 0 {name=l33 lab=VB}
N 380 110 470 110 {lab=VSS}
C {devices/lab_pin.sym} 470 110 0 1 {name=l34 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 300 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 330 0 0 {name=mrb4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 300 380 270 {lab=rb3}
C {devices/lab_pin.sym} 380 270 0 1 {name=l35 lab=rb3}
N 380 360 380 390 {lab=VSS}
C {devices/lab_pin.sym} 380 390 0 1 {name=l36 lab=VSS}
N 340 330 310 330 {lab=VB}
C {devices/lab_pin.sym} 310 330 0 0 {name=l37 lab=VB}
N 380 330 470 330 {lab=VSS}
C {devices/lab_pin.sym} 470 330 0 1 {name=l38 lab=VSS}
T {reference unit, 2 x 4 is the column w/l at 4x area} 300 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -330 0 0 {name=mbrpa w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 820 -360 820 -390 {lab=VDD}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l39 lab=VDD}
N 820 -300 820 -270 {lab=bdr}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l40 lab=bdr}
N 780 -330 750 -330 {lab=bdr}
C {devices/lab_pin.sym} 750 -330 0 0 {name=l41 lab=bdr}
N 820 -330 910 -330 {lab=VDD}
C {devices/lab_pin.sym} 910 -330 0 1 {name=l42 lab=VDD}
T {mirror load, the column's} 740 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -110 0 0 {name=mbra w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 820 -140 820 -170 {lab=bdr}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l43 lab=bdr}
N 820 -80 820 -50 {lab=btr}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l44 lab=btr}
N 780 -110 750 -110 {lab=VDSR}
C {devices/lab_pin.sym} 750 -110 0 0 {name=l45 lab=VDSR}
N 820 -110 910 -110 {lab=VSS}
C {devices/lab_pin.sym} 910 -110 0 1 {name=l46 lab=VSS}
T {pair, the column's, vdsr on the diode side} 740 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 110 0 0 {name=mbrpb w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 820 80 820 50 {lab=VDD}
C {devices/lab_pin.sym} 820 50 0 1 {name=l47 lab=VDD}
N 820 140 820 170 {lab=cgr}
C {devices/lab_pin.sym} 820 170 0 1 {name=l48 lab=cgr}
N 780 110 750 110 {lab=bdr}
C {devices/lab_pin.sym} 750 110 0 0 {name=l49 lab=bdr}
N 820 110 910 110 {lab=VDD}
C {devices/lab_pin.sym} 910 110 0 1 {name=l50 lab=VDD}
T {mirror load, the column's} 740 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 330 0 0 {name=mbrb w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 820 300 820 270 {lab=cgr}
C {devices/lab_pin.sym} 820 270 0 1 {name=l51 lab=cgr}
N 820 360 820 390 {lab=btr}
C {devices/lab_pin.sym} 820 390 0 1 {name=l52 lab=btr}
N 780 330 750 330 {lab=ndr}
C {devices/lab_pin.sym} 750 330 0 0 {name=l53 lab=ndr}
N 820 330 910 330 {lab=VSS}
C {devices/lab_pin.sym} 910 330 0 1 {name=l54 lab=VSS}
T {pair, ndr on the output side} 740 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=mbrt1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 820 520 820 490 {lab=btr}
C {devices/lab_pin.sym} 820 490 0 1 {name=l55 lab=btr}
N 820 580 820 610 {lab=bmr}
C {devices/lab_pin.sym} 820 610 0 1 {name=l56 lab=bmr}
N 780 550 750 550 {lab=VBB}
C {devices/lab_pin.sym} 750 550 0 0 {name=l57 lab=VBB}
N 820 550 910 550 {lab=VSS}
C {devices/lab_pin.sym} 910 550 0 1 {name=l58 lab=VSS}
T {tail, two column tails in series for about 5 na} 740 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 770 0 0 {name=mbrt2 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 820 740 820 710 {lab=bmr}
C {devices/lab_pin.sym} 820 710 0 1 {name=l59 lab=bmr}
N 820 800 820 830 {lab=VSS}
C {devices/lab_pin.sym} 820 830 0 1 {name=l60 lab=VSS}
N 780 770 750 770 {lab=VBB}
C {devices/lab_pin.sym} 750 770 0 0 {name=l61 lab=VBB}
N 820 770 910 770 {lab=VSS}
C {devices/lab_pin.sym} 910 770 0 1 {name=l62 lab=VSS}
T {tail, two column tails in series for about 5 na} 740 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -330 0 0 {name=cvb model=cap_cmim w=64u l=64u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 1240 -360 1240 -390 {lab=VB}
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l63 lab=VB}
N 1240 -300 1240 -270 {lab=VSS}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=l64 lab=VSS}
T {vb decoupling, 6 pf} 1180 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -110 0 0 {name=cvd model=cap_cmim w=26u l=26u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 1240 -140 1240 -170 {lab=VDSR}
C {devices/lab_pin.sym} 1240 -170 0 1 {name=l65 lab=VDSR}
N 1240 -80 1240 -50 {lab=VSS}
C {devices/lab_pin.sym} 1240 -50 0 1 {name=l66 lab=VSS}
T {vdsr decoupling, 1 pf keeps a 0.4 v bus step to 20 uv on vdsr} 1180 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -330 0 0 {name=mpv w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1700 -360 1700 -390 {lab=VDD}
C {devices/lab_pin.sym} 1700 -390 0 1 {name=l67 lab=VDD}
N 1700 -300 1700 -270 {lab=pv}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l68 lab=pv}
N 1660 -330 1630 -330 {lab=pv}
C {devices/lab_pin.sym} 1630 -330 0 0 {name=l69 lab=pv}
N 1700 -330 1790 -330 {lab=VDD}
C {devices/lab_pin.sym} 1790 -330 0 1 {name=l70 lab=VDD}
T {pmos diode, narrow and long so pv also biases the mirror cascodes. pv has no cap, so it falls fast at power-up} 1620 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -110 0 0 {name=mpb w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1700 -140 1700 -170 {lab=VDD}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l71 lab=VDD}
N 1700 -80 1700 -50 {lab=VBB}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l72 lab=VBB}
N 1660 -110 1630 -110 {lab=pv}
C {devices/lab_pin.sym} 1630 -110 0 0 {name=l73 lab=pv}
N 1700 -110 1790 -110 {lab=VDD}
C {devices/lab_pin.sym} 1790 -110 0 1 {name=l74 lab=VDD}
T {vbb mirror, 1:1} 1620 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 110 0 0 {name=mbb w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1700 80 1700 50 {lab=VBB}
C {devices/lab_pin.sym} 1700 50 0 1 {name=l75 lab=VBB}
N 1700 140 1700 170 {lab=VSS}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l76 lab=VSS}
N 1660 110 1630 110 {lab=VBB}
C {devices/lab_pin.sym} 1630 110 0 0 {name=l77 lab=VBB}
N 1700 110 1790 110 {lab=VSS}
C {devices/lab_pin.sym} 1790 110 0 1 {name=l78 lab=VSS}
T {vbb diode, the column's tail device on 10 na} 1620 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 330 0 0 {name=mf w=2u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1700 300 1700 270 {lab=VDD}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l79 lab=VDD}
N 1700 360 1700 390 {lab=VDSR}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l80 lab=VDSR}
N 1660 330 1630 330 {lab=VB}
C {devices/lab_pin.sym} 1630 330 0 0 {name=l81 lab=VB}
N 1700 330 1790 330 {lab=VSS}
C {devices/lab_pin.sym} 1790 330 0 1 {name=l82 lab=VSS}
T {vdsr follower, l 20u flattens vdsr to 0.175 v at ff and 0.22 v at ss 0 c} 1620 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 550 0 0 {name=mfl w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1700 520 1700 490 {lab=VDSR}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l83 lab=VDSR}
N 1700 580 1700 610 {lab=VSS}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l84 lab=VSS}
N 1660 550 1630 550 {lab=VBB}
C {devices/lab_pin.sym} 1630 550 0 0 {name=l85 lab=VBB}
N 1700 550 1790 550 {lab=VSS}
C {devices/lab_pin.sym} 1790 550 0 1 {name=l86 lab=VSS}
T {follower load, 10 na from vbb} 1620 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 770 0 0 {name=mvs1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1700 740 1700 710 {lab=pv}
C {devices/lab_pin.sym} 1700 710 0 1 {name=l87 lab=pv}
N 1700 800 1700 830 {lab=vs1}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l88 lab=vs1}
N 1660 770 1630 770 {lab=VB}
C {devices/lab_pin.sym} 1630 770 0 0 {name=l89 lab=VB}
N 1700 770 1790 770 {lab=VSS}
C {devices/lab_pin.sym} 1790 770 0 1 {name=l90 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 1620 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -330 0 0 {name=mvs2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2060 -360 2060 -390 {lab=vs1}
C {devices/lab_pin.sym} 2060 -390 0 1 {name=l91 lab=vs1}
N 2060 -300 2060 -270 {lab=vs2}
C {devices/lab_pin.sym} 2060 -270 0 1 {name=l92 lab=vs2}
N 2020 -330 1990 -330 {lab=VB}
C {devices/lab_pin.sym} 1990 -330 0 0 {name=l93 lab=VB}
N 2060 -330 2150 -330 {lab=VSS}
C {devices/lab_pin.sym} 2150 -330 0 1 {name=l94 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 1980 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -110 0 0 {name=mvs3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2060 -140 2060 -170 {lab=vs2}
C {devices/lab_pin.sym} 2060 -170 0 1 {name=l95 lab=vs2}
N 2060 -80 2060 -50 {lab=vs3}
C {devices/lab_pin.sym} 2060 -50 0 1 {name=l96 lab=vs3}
N 2020 -110 1990 -110 {lab=VB}
C {devices/lab_pin.sym} 1990 -110 0 0 {name=l97 lab=VB}
N 2060 -110 2150 -110 {lab=VSS}
C {devices/lab_pin.sym} 2150 -110 0 1 {name=l98 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 1980 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 110 0 0 {name=mvs4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2060 80 2060 50 {lab=vs3}
C {devices/lab_pin.sym} 2060 50 0 1 {name=l99 lab=vs3}
N 2060 140 2060 170 {lab=vs4}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l100 lab=vs4}
N 2020 110 1990 110 {lab=VB}
C {devices/lab_pin.sym} 1990 110 0 0 {name=l101 lab=VB}
N 2060 110 2150 110 {lab=VSS}
C {devices/lab_pin.sym} 2150 110 0 1 {name=l102 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 1980 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 330 0 0 {name=mvs5 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2060 300 2060 270 {lab=vs4}
C {devices/lab_pin.sym} 2060 270 0 1 {name=l103 lab=vs4}
N 2060 360 2060 390 {lab=vs5}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l104 lab=vs5}
N 2020 330 1990 330 {lab=VB}
C {devices/lab_pin.sym} 1990 330 0 0 {name=l105 lab=VB}
N 2060 330 2150 330 {lab=VSS}
C {devices/lab_pin.sym} 2150 330 0 1 {name=l106 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 1980 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 550 0 0 {name=mvs6 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2060 520 2060 490 {lab=vs5}
C {devices/lab_pin.sym} 2060 490 0 1 {name=l107 lab=vs5}
N 2060 580 2060 610 {lab=vs6}
C {devices/lab_pin.sym} 2060 610 0 1 {name=l108 lab=vs6}
N 2020 550 1990 550 {lab=VB}
C {devices/lab_pin.sym} 1990 550 0 0 {name=l109 lab=VB}
N 2060 550 2150 550 {lab=VSS}
C {devices/lab_pin.sym} 2150 550 0 1 {name=l110 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 1980 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 770 0 0 {name=mvs7 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2060 740 2060 710 {lab=vs6}
C {devices/lab_pin.sym} 2060 710 0 1 {name=l111 lab=vs6}
N 2060 800 2060 830 {lab=vs7}
C {devices/lab_pin.sym} 2060 830 0 1 {name=l112 lab=vs7}
N 2020 770 1990 770 {lab=VB}
C {devices/lab_pin.sym} 1990 770 0 0 {name=l113 lab=VB}
N 2060 770 2150 770 {lab=VSS}
C {devices/lab_pin.sym} 2150 770 0 1 {name=l114 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 1980 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -330 0 0 {name=mvs8 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2420 -360 2420 -390 {lab=vs7}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l115 lab=vs7}
N 2420 -300 2420 -270 {lab=vs8}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l116 lab=vs8}
N 2380 -330 2350 -330 {lab=VB}
C {devices/lab_pin.sym} 2350 -330 0 0 {name=l117 lab=VB}
N 2420 -330 2510 -330 {lab=VSS}
C {devices/lab_pin.sym} 2510 -330 0 1 {name=l118 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2340 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -110 0 0 {name=mvs9 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2420 -140 2420 -170 {lab=vs8}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l119 lab=vs8}
N 2420 -80 2420 -50 {lab=vs9}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l120 lab=vs9}
N 2380 -110 2350 -110 {lab=VB}
C {devices/lab_pin.sym} 2350 -110 0 0 {name=l121 lab=VB}
N 2420 -110 2510 -110 {lab=VSS}
C {devices/lab_pin.sym} 2510 -110 0 1 {name=l122 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2340 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 110 0 0 {name=mvs10 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2420 80 2420 50 {lab=vs9}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l123 lab=vs9}
N 2420 140 2420 170 {lab=vs10}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l124 lab=vs10}
N 2380 110 2350 110 {lab=VB}
C {devices/lab_pin.sym} 2350 110 0 0 {name=l125 lab=VB}
N 2420 110 2510 110 {lab=VSS}
C {devices/lab_pin.sym} 2510 110 0 1 {name=l126 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2340 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 330 0 0 {name=mvs11 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2420 300 2420 270 {lab=vs10}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l127 lab=vs10}
N 2420 360 2420 390 {lab=vs11}
C {devices/lab_pin.sym} 2420 390 0 1 {name=l128 lab=vs11}
N 2380 330 2350 330 {lab=VB}
C {devices/lab_pin.sym} 2350 330 0 0 {name=l129 lab=VB}
N 2420 330 2510 330 {lab=VSS}
C {devices/lab_pin.sym} 2510 330 0 1 {name=l130 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2340 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 550 0 0 {name=mvs12 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2420 520 2420 490 {lab=vs11}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l131 lab=vs11}
N 2420 580 2420 610 {lab=vs12}
C {devices/lab_pin.sym} 2420 610 0 1 {name=l132 lab=vs12}
N 2380 550 2350 550 {lab=VB}
C {devices/lab_pin.sym} 2350 550 0 0 {name=l133 lab=VB}
N 2420 550 2510 550 {lab=VSS}
C {devices/lab_pin.sym} 2510 550 0 1 {name=l134 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2340 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 770 0 0 {name=mvs13 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2420 740 2420 710 {lab=vs12}
C {devices/lab_pin.sym} 2420 710 0 1 {name=l135 lab=vs12}
N 2420 800 2420 830 {lab=vs13}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l136 lab=vs13}
N 2380 770 2350 770 {lab=VB}
C {devices/lab_pin.sym} 2350 770 0 0 {name=l137 lab=VB}
N 2420 770 2510 770 {lab=VSS}
C {devices/lab_pin.sym} 2510 770 0 1 {name=l138 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2340 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -330 0 0 {name=mvs14 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2780 -360 2780 -390 {lab=vs13}
C {devices/lab_pin.sym} 2780 -390 0 1 {name=l139 lab=vs13}
N 2780 -300 2780 -270 {lab=vs14}
C {devices/lab_pin.sym} 2780 -270 0 1 {name=l140 lab=vs14}
N 2740 -330 2710 -330 {lab=VB}
C {devices/lab_pin.sym} 2710 -330 0 0 {name=l141 lab=VB}
N 2780 -330 2870 -330 {lab=VSS}
C {devices/lab_pin.sym} 2870 -330 0 1 {name=l142 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2700 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -110 0 0 {name=mvs15 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2780 -140 2780 -170 {lab=vs14}
C {devices/lab_pin.sym} 2780 -170 0 1 {name=l143 lab=vs14}
N 2780 -80 2780 -50 {lab=vs15}
C {devices/lab_pin.sym} 2780 -50 0 1 {name=l144 lab=vs15}
N 2740 -110 2710 -110 {lab=VB}
C {devices/lab_pin.sym} 2710 -110 0 0 {name=l145 lab=VB}
N 2780 -110 2870 -110 {lab=VSS}
C {devices/lab_pin.sym} 2870 -110 0 1 {name=l146 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2700 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 110 0 0 {name=mvs16 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2780 80 2780 50 {lab=vs15}
C {devices/lab_pin.sym} 2780 50 0 1 {name=l147 lab=vs15}
N 2780 140 2780 170 {lab=vs16}
C {devices/lab_pin.sym} 2780 170 0 1 {name=l148 lab=vs16}
N 2740 110 2710 110 {lab=VB}
C {devices/lab_pin.sym} 2710 110 0 0 {name=l149 lab=VB}
N 2780 110 2870 110 {lab=VSS}
C {devices/lab_pin.sym} 2870 110 0 1 {name=l150 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2700 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 330 0 0 {name=mvs17 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2780 300 2780 270 {lab=vs16}
C {devices/lab_pin.sym} 2780 270 0 1 {name=l151 lab=vs16}
N 2780 360 2780 390 {lab=vs17}
C {devices/lab_pin.sym} 2780 390 0 1 {name=l152 lab=vs17}
N 2740 330 2710 330 {lab=VB}
C {devices/lab_pin.sym} 2710 330 0 0 {name=l153 lab=VB}
N 2780 330 2870 330 {lab=VSS}
C {devices/lab_pin.sym} 2870 330 0 1 {name=l154 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2700 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 550 0 0 {name=mvs18 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2780 520 2780 490 {lab=vs17}
C {devices/lab_pin.sym} 2780 490 0 1 {name=l155 lab=vs17}
N 2780 580 2780 610 {lab=vs18}
C {devices/lab_pin.sym} 2780 610 0 1 {name=l156 lab=vs18}
N 2740 550 2710 550 {lab=VB}
C {devices/lab_pin.sym} 2710 550 0 0 {name=l157 lab=VB}
N 2780 550 2870 550 {lab=VSS}
C {devices/lab_pin.sym} 2870 550 0 1 {name=l158 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2700 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 770 0 0 {name=mvs19 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2780 740 2780 710 {lab=vs18}
C {devices/lab_pin.sym} 2780 710 0 1 {name=l159 lab=vs18}
N 2780 800 2780 830 {lab=vs19}
C {devices/lab_pin.sym} 2780 830 0 1 {name=l160 lab=vs19}
N 2740 770 2710 770 {lab=VB}
C {devices/lab_pin.sym} 2710 770 0 0 {name=l161 lab=VB}
N 2780 770 2870 770 {lab=VSS}
C {devices/lab_pin.sym} 2870 770 0 1 {name=l162 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 2700 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -330 0 0 {name=mvs20 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3140 -360 3140 -390 {lab=vs19}
C {devices/lab_pin.sym} 3140 -390 0 1 {name=l163 lab=vs19}
N 3140 -300 3140 -270 {lab=VSS}
C {devices/lab_pin.sym} 3140 -270 0 1 {name=l164 lab=VSS}
N 3100 -330 3070 -330 {lab=VB}
C {devices/lab_pin.sym} 3070 -330 0 0 {name=l165 lab=VB}
N 3140 -330 3230 -330 {lab=VSS}
C {devices/lab_pin.sym} 3230 -330 0 1 {name=l166 lab=VSS}
T {vb copy unit, 20 in series for 10 na} 3060 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -330 0 0 {name=mcc w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3580 -360 3580 -390 {lab=pg}
C {devices/lab_pin.sym} 3580 -390 0 1 {name=l167 lab=pg}
N 3580 -300 3580 -270 {lab=ndc}
C {devices/lab_pin.sym} 3580 -270 0 1 {name=l168 lab=ndc}
N 3540 -330 3510 -330 {lab=cgc}
C {devices/lab_pin.sym} 3510 -330 0 0 {name=l169 lab=cgc}
N 3580 -330 3670 -330 {lab=VSS}
C {devices/lab_pin.sym} 3670 -330 0 1 {name=l170 lab=VSS}
T {copy cascode, the reference's size} 3500 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -110 0 0 {name=mca1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3580 -140 3580 -170 {lab=ndc}
C {devices/lab_pin.sym} 3580 -170 0 1 {name=l171 lab=ndc}
N 3580 -80 3580 -50 {lab=ca1}
C {devices/lab_pin.sym} 3580 -50 0 1 {name=l172 lab=ca1}
N 3540 -110 3510 -110 {lab=VB}
C {devices/lab_pin.sym} 3510 -110 0 0 {name=l173 lab=VB}
N 3580 -110 3670 -110 {lab=VSS}
C {devices/lab_pin.sym} 3670 -110 0 1 {name=l174 lab=VSS}
T {copy unit, the reference's strings} 3500 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 110 0 0 {name=mca2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3580 80 3580 50 {lab=ca1}
C {devices/lab_pin.sym} 3580 50 0 1 {name=l175 lab=ca1}
N 3580 140 3580 170 {lab=ca2}
C {devices/lab_pin.sym} 3580 170 0 1 {name=l176 lab=ca2}
N 3540 110 3510 110 {lab=VB}
C {devices/lab_pin.sym} 3510 110 0 0 {name=l177 lab=VB}
N 3580 110 3670 110 {lab=VSS}
C {devices/lab_pin.sym} 3670 110 0 1 {name=l178 lab=VSS}
T {copy unit, the reference's strings} 3500 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 330 0 0 {name=mca3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3580 300 3580 270 {lab=ca2}
C {devices/lab_pin.sym} 3580 270 0 1 {name=l179 lab=ca2}
N 3580 360 3580 390 {lab=ca3}
C {devices/lab_pin.sym} 3580 390 0 1 {name=l180 lab=ca3}
N 3540 330 3510 330 {lab=VB}
C {devices/lab_pin.sym} 3510 330 0 0 {name=l181 lab=VB}
N 3580 330 3670 330 {lab=VSS}
C {devices/lab_pin.sym} 3670 330 0 1 {name=l182 lab=VSS}
T {copy unit, the reference's strings} 3500 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 550 0 0 {name=mca4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3580 520 3580 490 {lab=ca3}
C {devices/lab_pin.sym} 3580 490 0 1 {name=l183 lab=ca3}
N 3580 580 3580 610 {lab=VSS}
C {devices/lab_pin.sym} 3580 610 0 1 {name=l184 lab=VSS}
N 3540 550 3510 550 {lab=VB}
C {devices/lab_pin.sym} 3510 550 0 0 {name=l185 lab=VB}
N 3580 550 3670 550 {lab=VSS}
C {devices/lab_pin.sym} 3670 550 0 1 {name=l186 lab=VSS}
T {copy unit, the reference's strings} 3500 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 770 0 0 {name=mcb1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3580 740 3580 710 {lab=ndc}
C {devices/lab_pin.sym} 3580 710 0 1 {name=l187 lab=ndc}
N 3580 800 3580 830 {lab=cb1}
C {devices/lab_pin.sym} 3580 830 0 1 {name=l188 lab=cb1}
N 3540 770 3510 770 {lab=VB}
C {devices/lab_pin.sym} 3510 770 0 0 {name=l189 lab=VB}
N 3580 770 3670 770 {lab=VSS}
C {devices/lab_pin.sym} 3670 770 0 1 {name=l190 lab=VSS}
T {copy unit, the reference's strings} 3500 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -330 0 0 {name=mcb2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3940 -360 3940 -390 {lab=cb1}
C {devices/lab_pin.sym} 3940 -390 0 1 {name=l191 lab=cb1}
N 3940 -300 3940 -270 {lab=cb2}
C {devices/lab_pin.sym} 3940 -270 0 1 {name=l192 lab=cb2}
N 3900 -330 3870 -330 {lab=VB}
C {devices/lab_pin.sym} 3870 -330 0 0 {name=l193 lab=VB}
N 3940 -330 4030 -330 {lab=VSS}
C {devices/lab_pin.sym} 4030 -330 0 1 {name=l194 lab=VSS}
T {copy unit, the reference's strings} 3860 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -110 0 0 {name=mcb3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3940 -140 3940 -170 {lab=cb2}
C {devices/lab_pin.sym} 3940 -170 0 1 {name=l195 lab=cb2}
N 3940 -80 3940 -50 {lab=cb3}
C {devices/lab_pin.sym} 3940 -50 0 1 {name=l196 lab=cb3}
N 3900 -110 3870 -110 {lab=VB}
C {devices/lab_pin.sym} 3870 -110 0 0 {name=l197 lab=VB}
N 3940 -110 4030 -110 {lab=VSS}
C {devices/lab_pin.sym} 4030 -110 0 1 {name=l198 lab=VSS}
T {copy unit, the reference's strings} 3860 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 110 0 0 {name=mcb4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 3940 80 3940 50 {lab=cb3}
C {devices/lab_pin.sym} 3940 50 0 1 {name=l199 lab=cb3}
N 3940 140 3940 170 {lab=VSS}
C {devices/lab_pin.sym} 3940 170 0 1 {name=l200 lab=VSS}
N 3900 110 3870 110 {lab=VB}
C {devices/lab_pin.sym} 3870 110 0 0 {name=l201 lab=VB}
N 3940 110 4030 110 {lab=VSS}
C {devices/lab_pin.sym} 4030 110 0 1 {name=l202 lab=VSS}
T {copy unit, the reference's strings} 3860 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -330 0 0 {name=mbcpa w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 4380 -360 4380 -390 {lab=VDD}
C {devices/lab_pin.sym} 4380 -390 0 1 {name=l203 lab=VDD}
N 4380 -300 4380 -270 {lab=bdc}
C {devices/lab_pin.sym} 4380 -270 0 1 {name=l204 lab=bdc}
N 4340 -330 4310 -330 {lab=bdc}
C {devices/lab_pin.sym} 4310 -330 0 0 {name=l205 lab=bdc}
N 4380 -330 4470 -330 {lab=VDD}
C {devices/lab_pin.sym} 4470 -330 0 1 {name=l206 lab=VDD}
T {mirror load, the column's} 4300 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 -110 0 0 {name=mbca w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 4380 -140 4380 -170 {lab=bdc}
C {devices/lab_pin.sym} 4380 -170 0 1 {name=l207 lab=bdc}
N 4380 -80 4380 -50 {lab=btc}
C {devices/lab_pin.sym} 4380 -50 0 1 {name=l208 lab=btc}
N 4340 -110 4310 -110 {lab=VDSR}
C {devices/lab_pin.sym} 4310 -110 0 0 {name=l209 lab=VDSR}
N 4380 -110 4470 -110 {lab=VSS}
C {devices/lab_pin.sym} 4470 -110 0 1 {name=l210 lab=VSS}
T {pair, the column's, vdsr on the diode side} 4300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 110 0 0 {name=mbcpb w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 4380 80 4380 50 {lab=VDD}
C {devices/lab_pin.sym} 4380 50 0 1 {name=l211 lab=VDD}
N 4380 140 4380 170 {lab=cgc}
C {devices/lab_pin.sym} 4380 170 0 1 {name=l212 lab=cgc}
N 4340 110 4310 110 {lab=bdc}
C {devices/lab_pin.sym} 4310 110 0 0 {name=l213 lab=bdc}
N 4380 110 4470 110 {lab=VDD}
C {devices/lab_pin.sym} 4470 110 0 1 {name=l214 lab=VDD}
T {mirror load, the column's} 4300 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 330 0 0 {name=mbcb w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 4380 300 4380 270 {lab=cgc}
C {devices/lab_pin.sym} 4380 270 0 1 {name=l215 lab=cgc}
N 4380 360 4380 390 {lab=btc}
C {devices/lab_pin.sym} 4380 390 0 1 {name=l216 lab=btc}
N 4340 330 4310 330 {lab=ndc}
C {devices/lab_pin.sym} 4310 330 0 0 {name=l217 lab=ndc}
N 4380 330 4470 330 {lab=VSS}
C {devices/lab_pin.sym} 4470 330 0 1 {name=l218 lab=VSS}
T {pair, ndc on the output side} 4300 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 550 0 0 {name=mbct1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 4380 520 4380 490 {lab=btc}
C {devices/lab_pin.sym} 4380 490 0 1 {name=l219 lab=btc}
N 4380 580 4380 610 {lab=bmc}
C {devices/lab_pin.sym} 4380 610 0 1 {name=l220 lab=bmc}
N 4340 550 4310 550 {lab=VBB}
C {devices/lab_pin.sym} 4310 550 0 0 {name=l221 lab=VBB}
N 4380 550 4470 550 {lab=VSS}
C {devices/lab_pin.sym} 4470 550 0 1 {name=l222 lab=VSS}
T {tail, two column tails in series for about 5 na} 4300 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 770 0 0 {name=mbct2 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 4380 740 4380 710 {lab=bmc}
C {devices/lab_pin.sym} 4380 710 0 1 {name=l223 lab=bmc}
N 4380 800 4380 830 {lab=VSS}
C {devices/lab_pin.sym} 4380 830 0 1 {name=l224 lab=VSS}
N 4340 770 4310 770 {lab=VBB}
C {devices/lab_pin.sym} 4310 770 0 0 {name=l225 lab=VBB}
N 4380 770 4470 770 {lab=VSS}
C {devices/lab_pin.sym} 4470 770 0 1 {name=l226 lab=VSS}
T {tail, two column tails in series for about 5 na} 4300 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -330 0 0 {name=mp1 w=4u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 4820 -360 4820 -390 {lab=VDD}
C {devices/lab_pin.sym} 4820 -390 0 1 {name=l227 lab=VDD}
N 4820 -300 4820 -270 {lab=a1}
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l228 lab=a1}
N 4780 -330 4750 -330 {lab=pg}
C {devices/lab_pin.sym} 4750 -330 0 0 {name=l229 lab=pg}
N 4820 -330 4910 -330 {lab=VDD}
C {devices/lab_pin.sym} 4910 -330 0 1 {name=l230 lab=VDD}
T {pmos mirror input, 80 um2} 4740 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -110 0 0 {name=mp1c w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 4820 -140 4820 -170 {lab=a1}
C {devices/lab_pin.sym} 4820 -170 0 1 {name=l231 lab=a1}
N 4820 -80 4820 -50 {lab=pg}
C {devices/lab_pin.sym} 4820 -50 0 1 {name=l232 lab=pg}
N 4780 -110 4750 -110 {lab=pv}
C {devices/lab_pin.sym} 4750 -110 0 0 {name=l233 lab=pv}
N 4820 -110 4910 -110 {lab=VDD}
C {devices/lab_pin.sym} 4910 -110 0 1 {name=l234 lab=VDD}
T {wide-swing cascode, gate on pv} 4740 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 110 0 0 {name=mp2 w=4u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 4820 80 4820 50 {lab=VDD}
C {devices/lab_pin.sym} 4820 50 0 1 {name=l235 lab=VDD}
N 4820 140 4820 170 {lab=a2}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l236 lab=a2}
N 4780 110 4750 110 {lab=pg}
C {devices/lab_pin.sym} 4750 110 0 0 {name=l237 lab=pg}
N 4820 110 4910 110 {lab=VDD}
C {devices/lab_pin.sym} 4910 110 0 1 {name=l238 lab=VDD}
T {pmos mirror output} 4740 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 330 0 0 {name=mp2c w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 4820 300 4820 270 {lab=a2}
C {devices/lab_pin.sym} 4820 270 0 1 {name=l239 lab=a2}
N 4820 360 4820 390 {lab=ICAL}
C {devices/lab_pin.sym} 4820 390 0 1 {name=l240 lab=ICAL}
N 4780 330 4750 330 {lab=pv}
C {devices/lab_pin.sym} 4750 330 0 0 {name=l241 lab=pv}
N 4820 330 4910 330 {lab=VDD}
C {devices/lab_pin.sym} 4910 330 0 1 {name=l242 lab=VDD}
T {output cascode} 4740 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 -330 0 0 {name=mrd1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5260 -360 5260 -390 {lab=rpl}
C {devices/lab_pin.sym} 5260 -390 0 1 {name=l243 lab=rpl}
N 5260 -300 5260 -270 {lab=rdm}
C {devices/lab_pin.sym} 5260 -270 0 1 {name=l244 lab=rdm}
N 5220 -330 5190 -330 {lab=rpl}
C {devices/lab_pin.sym} 5190 -330 0 0 {name=l245 lab=rpl}
N 5260 -330 5350 -330 {lab=VSS}
C {devices/lab_pin.sym} 5350 -330 0 1 {name=l246 lab=VSS}
T {replica unit, plain diode} 5180 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 -110 0 0 {name=mrd2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5260 -140 5260 -170 {lab=rdm}
C {devices/lab_pin.sym} 5260 -170 0 1 {name=l247 lab=rdm}
N 5260 -80 5260 -50 {lab=VSS}
C {devices/lab_pin.sym} 5260 -50 0 1 {name=l248 lab=VSS}
N 5220 -110 5190 -110 {lab=rpl}
C {devices/lab_pin.sym} 5190 -110 0 0 {name=l249 lab=rpl}
N 5260 -110 5350 -110 {lab=VSS}
C {devices/lab_pin.sym} 5350 -110 0 1 {name=l250 lab=VSS}
T {replica unit, two in series as in the column} 5180 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 110 0 0 {name=srp w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 5260 80 5260 50 {lab=rpl}
C {devices/lab_pin.sym} 5260 50 0 1 {name=l251 lab=rpl}
N 5260 140 5260 170 {lab=ICAL}
C {devices/lab_pin.sym} 5260 170 0 1 {name=l252 lab=ICAL}
N 5220 110 5190 110 {lab=CALEN}
C {devices/lab_pin.sym} 5190 110 0 0 {name=l253 lab=CALEN}
N 5260 110 5350 110 {lab=VDD}
C {devices/lab_pin.sym} 5350 110 0 1 {name=l254 lab=VDD}
T {park switch, on while calen low} 5180 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 330 0 0 {name=srn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5260 300 5260 270 {lab=ICAL}
C {devices/lab_pin.sym} 5260 270 0 1 {name=l255 lab=ICAL}
N 5260 360 5260 390 {lab=rpl}
C {devices/lab_pin.sym} 5260 390 0 1 {name=l256 lab=rpl}
N 5220 330 5190 330 {lab=calenb}
C {devices/lab_pin.sym} 5190 330 0 0 {name=l257 lab=calenb}
N 5260 330 5350 330 {lab=VSS}
C {devices/lab_pin.sym} 5350 330 0 1 {name=l258 lab=VSS}
T {park switch, on while calen low} 5180 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 550 0 0 {name=ip w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 5260 520 5260 490 {lab=VDD}
C {devices/lab_pin.sym} 5260 490 0 1 {name=l259 lab=VDD}
N 5260 580 5260 610 {lab=calenb}
C {devices/lab_pin.sym} 5260 610 0 1 {name=l260 lab=calenb}
N 5220 550 5190 550 {lab=CALEN}
C {devices/lab_pin.sym} 5190 550 0 0 {name=l261 lab=CALEN}
N 5260 550 5350 550 {lab=VDD}
C {devices/lab_pin.sym} 5350 550 0 1 {name=l262 lab=VDD}
T {calen inverter} 5180 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 770 0 0 {name=in w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 5260 740 5260 710 {lab=calenb}
C {devices/lab_pin.sym} 5260 710 0 1 {name=l263 lab=calenb}
N 5260 800 5260 830 {lab=VSS}
C {devices/lab_pin.sym} 5260 830 0 1 {name=l264 lab=VSS}
N 5220 770 5190 770 {lab=CALEN}
C {devices/lab_pin.sym} 5190 770 0 0 {name=l265 lab=CALEN}
N 5260 770 5350 770 {lab=VSS}
C {devices/lab_pin.sym} 5350 770 0 1 {name=l266 lab=VSS}
T {calen inverter} 5180 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6040 -330 0 0 {name=ckd model=cap_cmim w=11u l=11u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 6040 -360 6040 -390 {lab=kd}
C {devices/lab_pin.sym} 6040 -390 0 1 {name=l269 lab=kd}
N 6040 -300 6040 -270 {lab=VDD}
C {devices/lab_pin.sym} 6040 -270 0 1 {name=l270 lab=VDD}
T {kd follows the vdd ramp, 180 ff sets the clamp current} 5980 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 -110 0 0 {name=mks w=0.6u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6060 -140 6060 -170 {lab=VDD}
C {devices/lab_pin.sym} 6060 -170 0 1 {name=l271 lab=VDD}
N 6060 -80 6060 -50 {lab=VB}
C {devices/lab_pin.sym} 6060 -50 0 1 {name=l272 lab=VB}
N 6020 -110 5990 -110 {lab=kd}
C {devices/lab_pin.sym} 5990 -110 0 0 {name=l273 lab=kd}
N 6060 -110 6150 -110 {lab=VSS}
C {devices/lab_pin.sym} 6150 -110 0 1 {name=l274 lab=VSS}
T {vb kick, 0.6u charges 6 pf within the ramp, off at vgs = -vb} 5980 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 110 0 0 {name=mkg w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6060 80 6060 50 {lab=VDD}
C {devices/lab_pin.sym} 6060 50 0 1 {name=l275 lab=VDD}
N 6060 140 6060 170 {lab=cgr}
C {devices/lab_pin.sym} 6060 170 0 1 {name=l276 lab=cgr}
N 6020 110 5990 110 {lab=kd}
C {devices/lab_pin.sym} 5990 110 0 0 {name=l277 lab=kd}
N 6060 110 6150 110 {lab=VSS}
C {devices/lab_pin.sym} 6150 110 0 1 {name=l278 lab=VSS}
T {cascode gate kick, opens the reference before its booster runs, off at vgs = -cgr} 5980 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 330 0 0 {name=mkc w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6060 300 6060 270 {lab=kd}
C {devices/lab_pin.sym} 6060 270 0 1 {name=l279 lab=kd}
N 6060 360 6060 390 {lab=ky}
C {devices/lab_pin.sym} 6060 390 0 1 {name=l280 lab=ky}
N 6020 330 5990 330 {lab=kd}
C {devices/lab_pin.sym} 5990 330 0 0 {name=l281 lab=kd}
N 6060 330 6150 330 {lab=VSS}
C {devices/lab_pin.sym} 6150 330 0 1 {name=l282 lab=VSS}
T {clamp diode, the kick's own vgs} 5980 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 550 0 0 {name=mkn w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6060 520 6060 490 {lab=kd}
C {devices/lab_pin.sym} 6060 490 0 1 {name=l283 lab=kd}
N 6060 580 6060 610 {lab=VSS}
C {devices/lab_pin.sym} 6060 610 0 1 {name=l284 lab=VSS}
N 6020 550 5990 550 {lab=VBB}
C {devices/lab_pin.sym} 5990 550 0 0 {name=l285 lab=VBB}
N 6060 550 6150 550 {lab=VSS}
C {devices/lab_pin.sym} 6150 550 0 1 {name=l286 lab=VSS}
T {detector, two column tails, ends the kick once vbb is up} 5980 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 770 0 0 {name=mkr1 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6060 740 6060 710 {lab=ky}
C {devices/lab_pin.sym} 6060 710 0 1 {name=l287 lab=ky}
N 6060 800 6060 830 {lab=ky1}
C {devices/lab_pin.sym} 6060 830 0 1 {name=l288 lab=ky1}
N 6020 770 5990 770 {lab=ky}
C {devices/lab_pin.sym} 5990 770 0 0 {name=l289 lab=ky}
N 6060 770 6150 770 {lab=VSS}
C {devices/lab_pin.sym} 6150 770 0 1 {name=l290 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 5980 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -330 0 0 {name=mkr2 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6420 -360 6420 -390 {lab=ky1}
C {devices/lab_pin.sym} 6420 -390 0 1 {name=l291 lab=ky1}
N 6420 -300 6420 -270 {lab=ky2}
C {devices/lab_pin.sym} 6420 -270 0 1 {name=l292 lab=ky2}
N 6380 -330 6350 -330 {lab=ky}
C {devices/lab_pin.sym} 6350 -330 0 0 {name=l293 lab=ky}
N 6420 -330 6510 -330 {lab=VSS}
C {devices/lab_pin.sym} 6510 -330 0 1 {name=l294 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6340 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -110 0 0 {name=mkr3 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6420 -140 6420 -170 {lab=ky2}
C {devices/lab_pin.sym} 6420 -170 0 1 {name=l295 lab=ky2}
N 6420 -80 6420 -50 {lab=ky3}
C {devices/lab_pin.sym} 6420 -50 0 1 {name=l296 lab=ky3}
N 6380 -110 6350 -110 {lab=ky}
C {devices/lab_pin.sym} 6350 -110 0 0 {name=l297 lab=ky}
N 6420 -110 6510 -110 {lab=VSS}
C {devices/lab_pin.sym} 6510 -110 0 1 {name=l298 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6340 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 110 0 0 {name=mkr4 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6420 80 6420 50 {lab=ky3}
C {devices/lab_pin.sym} 6420 50 0 1 {name=l299 lab=ky3}
N 6420 140 6420 170 {lab=ky4}
C {devices/lab_pin.sym} 6420 170 0 1 {name=l300 lab=ky4}
N 6380 110 6350 110 {lab=ky}
C {devices/lab_pin.sym} 6350 110 0 0 {name=l301 lab=ky}
N 6420 110 6510 110 {lab=VSS}
C {devices/lab_pin.sym} 6510 110 0 1 {name=l302 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6340 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 330 0 0 {name=mkr5 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6420 300 6420 270 {lab=ky4}
C {devices/lab_pin.sym} 6420 270 0 1 {name=l303 lab=ky4}
N 6420 360 6420 390 {lab=ky5}
C {devices/lab_pin.sym} 6420 390 0 1 {name=l304 lab=ky5}
N 6380 330 6350 330 {lab=ky}
C {devices/lab_pin.sym} 6350 330 0 0 {name=l305 lab=ky}
N 6420 330 6510 330 {lab=VSS}
C {devices/lab_pin.sym} 6510 330 0 1 {name=l306 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6340 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 550 0 0 {name=mkr6 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6420 520 6420 490 {lab=ky5}
C {devices/lab_pin.sym} 6420 490 0 1 {name=l307 lab=ky5}
N 6420 580 6420 610 {lab=ky6}
C {devices/lab_pin.sym} 6420 610 0 1 {name=l308 lab=ky6}
N 6380 550 6350 550 {lab=ky}
C {devices/lab_pin.sym} 6350 550 0 0 {name=l309 lab=ky}
N 6420 550 6510 550 {lab=VSS}
C {devices/lab_pin.sym} 6510 550 0 1 {name=l310 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6340 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 770 0 0 {name=mkr7 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6420 740 6420 710 {lab=ky6}
C {devices/lab_pin.sym} 6420 710 0 1 {name=l311 lab=ky6}
N 6420 800 6420 830 {lab=ky7}
C {devices/lab_pin.sym} 6420 830 0 1 {name=l312 lab=ky7}
N 6380 770 6350 770 {lab=ky}
C {devices/lab_pin.sym} 6350 770 0 0 {name=l313 lab=ky}
N 6420 770 6510 770 {lab=VSS}
C {devices/lab_pin.sym} 6510 770 0 1 {name=l314 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6340 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6760 -330 0 0 {name=mkr8 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6780 -360 6780 -390 {lab=ky7}
C {devices/lab_pin.sym} 6780 -390 0 1 {name=l315 lab=ky7}
N 6780 -300 6780 -270 {lab=ky8}
C {devices/lab_pin.sym} 6780 -270 0 1 {name=l316 lab=ky8}
N 6740 -330 6710 -330 {lab=ky}
C {devices/lab_pin.sym} 6710 -330 0 0 {name=l317 lab=ky}
N 6780 -330 6870 -330 {lab=VSS}
C {devices/lab_pin.sym} 6870 -330 0 1 {name=l318 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6700 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6760 -110 0 0 {name=mkr9 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6780 -140 6780 -170 {lab=ky8}
C {devices/lab_pin.sym} 6780 -170 0 1 {name=l319 lab=ky8}
N 6780 -80 6780 -50 {lab=ky9}
C {devices/lab_pin.sym} 6780 -50 0 1 {name=l320 lab=ky9}
N 6740 -110 6710 -110 {lab=ky}
C {devices/lab_pin.sym} 6710 -110 0 0 {name=l321 lab=ky}
N 6780 -110 6870 -110 {lab=VSS}
C {devices/lab_pin.sym} 6870 -110 0 1 {name=l322 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6700 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6760 110 0 0 {name=mkr10 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6780 80 6780 50 {lab=ky9}
C {devices/lab_pin.sym} 6780 50 0 1 {name=l323 lab=ky9}
N 6780 140 6780 170 {lab=ky10}
C {devices/lab_pin.sym} 6780 170 0 1 {name=l324 lab=ky10}
N 6740 110 6710 110 {lab=ky}
C {devices/lab_pin.sym} 6710 110 0 0 {name=l325 lab=ky}
N 6780 110 6870 110 {lab=VSS}
C {devices/lab_pin.sym} 6870 110 0 1 {name=l326 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6700 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6760 330 0 0 {name=mkr11 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6780 300 6780 270 {lab=ky10}
C {devices/lab_pin.sym} 6780 270 0 1 {name=l327 lab=ky10}
N 6780 360 6780 390 {lab=ky11}
C {devices/lab_pin.sym} 6780 390 0 1 {name=l328 lab=ky11}
N 6740 330 6710 330 {lab=ky}
C {devices/lab_pin.sym} 6710 330 0 0 {name=l329 lab=ky}
N 6780 330 6870 330 {lab=VSS}
C {devices/lab_pin.sym} 6870 330 0 1 {name=l330 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6700 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6760 550 0 0 {name=mkr12 w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 6780 520 6780 490 {lab=ky11}
C {devices/lab_pin.sym} 6780 490 0 1 {name=l331 lab=ky11}
N 6780 580 6780 610 {lab=VSS}
C {devices/lab_pin.sym} 6780 610 0 1 {name=l332 lab=VSS}
N 6740 550 6710 550 {lab=ky}
C {devices/lab_pin.sym} 6710 550 0 0 {name=l333 lab=ky}
N 6780 550 6870 550 {lab=VSS}
C {devices/lab_pin.sym} 6870 550 0 1 {name=l334 lab=VSS}
T {clamp unit, 12 in series put vb near its final level} 6700 630 0 0 0.25 0.25 {}
