v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -440 0 0 0.4 0.4 {}
T {sink and cascode} -60 -440 0 0 0.4 0.4 {}
T {booster} 300 -440 0 0 0.4 0.4 {}
T {coupling capacitor} 940 -440 0 0 0.4 0.4 {}
T {sample switch} 1260 -440 0 0 0.4 0.4 {}
T {bypass switch} 1900 -440 0 0 0.4 0.4 {}
T {local inverters} 2220 -440 0 0 0.4 0.4 {}
C {devices/opin.sym} -320 -360 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -320 -320 0 0 {name=p2 lab=VB}
C {devices/ipin.sym} -320 -280 0 0 {name=p3 lab=VDSR}
C {devices/ipin.sym} -320 -240 0 0 {name=p4 lab=VBB}
C {devices/ipin.sym} -320 -200 0 0 {name=p5 lab=SMP}
C {devices/ipin.sym} -320 -160 0 0 {name=p6 lab=BYP}
C {devices/iopin.sym} -320 -120 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -320 -80 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -330 0 0 {name=mc w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -360 20 -390 {lab=OUT}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 lab=OUT}
N 20 -300 20 -270 {lab=nd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=nd}
N -20 -330 -50 -330 {lab=cg}
C {devices/lab_pin.sym} -50 -330 0 0 {name=l3 lab=cg}
N 20 -330 110 -330 {lab=VSS}
C {devices/lab_pin.sym} 110 -330 0 1 {name=l4 lab=VSS}
T {cascode, narrow so that a bus step couples little onto cg} -60 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -110 0 0 {name=mna w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 -140 20 -170 {lab=nd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=nd}
N 20 -80 20 -50 {lab=ns}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 lab=ns}
N -20 -110 -50 -110 {lab=G}
C {devices/lab_pin.sym} -50 -110 0 0 {name=l7 lab=G}
N 20 -110 110 -110 {lab=VSS}
C {devices/lab_pin.sym} 110 -110 0 1 {name=l8 lab=VSS}
T {sink, two unit devices in series, vg stays 60 mv above vdsr at ff} -60 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=mnb w=0.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 20 80 20 50 {lab=ns}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 lab=ns}
N 20 140 20 170 {lab=VSS}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 lab=VSS}
N -20 110 -50 110 {lab=G}
C {devices/lab_pin.sym} -50 110 0 0 {name=l11 lab=G}
N 20 110 110 110 {lab=VSS}
C {devices/lab_pin.sym} 110 110 0 1 {name=l12 lab=VSS}
T {second unit, the mirrors of bls_ref use the same 0.2u by 4u} -60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -330 0 0 {name=pa w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 380 -360 380 -390 {lab=VDD}
C {devices/lab_pin.sym} 380 -390 0 1 {name=l13 lab=VDD}
N 380 -300 380 -270 {lab=bd}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l14 lab=bd}
N 340 -330 310 -330 {lab=bd}
C {devices/lab_pin.sym} 310 -330 0 0 {name=l15 lab=bd}
N 380 -330 470 -330 {lab=VDD}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l16 lab=VDD}
T {mirror load, short: the pair sets the gain} 300 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -110 0 0 {name=ba w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 -140 380 -170 {lab=bd}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l17 lab=bd}
N 380 -80 380 -50 {lab=bt}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l18 lab=bt}
N 340 -110 310 -110 {lab=VDSR}
C {devices/lab_pin.sym} 310 -110 0 0 {name=l19 lab=VDSR}
N 380 -110 470 -110 {lab=VSS}
C {devices/lab_pin.sym} 470 -110 0 1 {name=l20 lab=VSS}
T {pair, small gate load on nd keeps the loop fast} 300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 110 0 0 {name=bt w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 380 80 380 50 {lab=bt}
C {devices/lab_pin.sym} 380 50 0 1 {name=l21 lab=bt}
N 380 140 380 170 {lab=VSS}
C {devices/lab_pin.sym} 380 170 0 1 {name=l22 lab=VSS}
N 340 110 310 110 {lab=VBB}
C {devices/lab_pin.sym} 310 110 0 0 {name=l23 lab=VBB}
N 380 110 470 110 {lab=VSS}
C {devices/lab_pin.sym} 470 110 0 1 {name=l24 lab=VSS}
T {tail, 10 na from vbb, sets the handover recovery} 300 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -330 0 0 {name=pb w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 700 -360 700 -390 {lab=VDD}
C {devices/lab_pin.sym} 700 -390 0 1 {name=l25 lab=VDD}
N 700 -300 700 -270 {lab=cg}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l26 lab=cg}
N 660 -330 630 -330 {lab=bd}
C {devices/lab_pin.sym} 630 -330 0 0 {name=l27 lab=bd}
N 700 -330 790 -330 {lab=VDD}
C {devices/lab_pin.sym} 790 -330 0 1 {name=l28 lab=VDD}
T {mirror load, short: the pair sets the gain} 620 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -110 0 0 {name=bb w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 700 -140 700 -170 {lab=cg}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l29 lab=cg}
N 700 -80 700 -50 {lab=bt}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l30 lab=bt}
N 660 -110 630 -110 {lab=nd}
C {devices/lab_pin.sym} 630 -110 0 0 {name=l31 lab=nd}
N 700 -110 790 -110 {lab=VSS}
C {devices/lab_pin.sym} 790 -110 0 1 {name=l32 lab=VSS}
T {pair, nd on the output side so the loop is negative} 620 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 110 0 0 {name=mk w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 700 80 700 50 {lab=VSS}
C {devices/lab_pin.sym} 700 50 0 1 {name=l83 lab=VSS}
N 700 140 700 170 {lab=VSS}
C {devices/lab_pin.sym} 700 170 0 1 {name=l84 lab=VSS}
N 660 110 630 110 {lab=cg}
C {devices/lab_pin.sym} 630 110 0 0 {name=l85 lab=cg}
N 700 110 790 110 {lab=VSS}
C {devices/lab_pin.sym} 790 110 0 1 {name=l86 lab=VSS}
T {gate capacitor on cg, 3.5 fF for 65 deg of booster margin} 620 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -330 0 0 {name=cc model=cap_cmim w=38.6u l=38.6u spiceprefix=x format="@spiceprefix@name @pinlist @model w=@w l=@l"}
N 1020 -360 1020 -390 {lab=G}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l33 lab=G}
N 1020 -300 1020 -270 {lab=VB}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l34 lab=VB}
T {cc 2.2 pf, top plate on g} 960 -250 0 0 0.25 0.25 {}
T {cc overrides format so its line carries no m=} 960 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -110 0 0 {name=sn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1340 -140 1340 -170 {lab=G}
C {devices/lab_pin.sym} 1340 -170 0 1 {name=l35 lab=G}
N 1340 -80 1340 -50 {lab=OUT}
C {devices/lab_pin.sym} 1340 -50 0 1 {name=l36 lab=OUT}
N 1300 -110 1270 -110 {lab=smpd}
C {devices/lab_pin.sym} 1270 -110 0 0 {name=l37 lab=smpd}
N 1340 -110 1430 -110 {lab=VSS}
C {devices/lab_pin.sym} 1430 -110 0 1 {name=l38 lab=VSS}
T {sampling switch, minimum size} 1260 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -330 0 0 {name=sp w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1340 -360 1340 -390 {lab=OUT}
C {devices/lab_pin.sym} 1340 -390 0 1 {name=l39 lab=OUT}
N 1340 -300 1340 -270 {lab=G}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l40 lab=G}
N 1300 -330 1270 -330 {lab=smpb}
C {devices/lab_pin.sym} 1270 -330 0 0 {name=l41 lab=smpb}
N 1340 -330 1430 -330 {lab=VDD}
C {devices/lab_pin.sym} 1430 -330 0 1 {name=l42 lab=VDD}
T {sampling switch, minimum size} 1260 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -110 0 0 {name=dn w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1660 -140 1660 -170 {lab=G}
C {devices/lab_pin.sym} 1660 -170 0 1 {name=l43 lab=G}
N 1660 -80 1660 -50 {lab=G}
C {devices/lab_pin.sym} 1660 -50 0 1 {name=l44 lab=G}
N 1620 -110 1590 -110 {lab=smpb}
C {devices/lab_pin.sym} 1590 -110 0 0 {name=l45 lab=smpb}
N 1660 -110 1750 -110 {lab=VSS}
C {devices/lab_pin.sym} 1750 -110 0 1 {name=l46 lab=VSS}
T {half-size dummy, antiphase} 1580 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -330 0 0 {name=dp w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1660 -360 1660 -390 {lab=G}
C {devices/lab_pin.sym} 1660 -390 0 1 {name=l47 lab=G}
N 1660 -300 1660 -270 {lab=G}
C {devices/lab_pin.sym} 1660 -270 0 1 {name=l48 lab=G}
N 1620 -330 1590 -330 {lab=smpd}
C {devices/lab_pin.sym} 1590 -330 0 0 {name=l49 lab=smpd}
N 1660 -330 1750 -330 {lab=VDD}
C {devices/lab_pin.sym} 1750 -330 0 1 {name=l50 lab=VDD}
T {half-size dummy, antiphase} 1580 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -110 0 0 {name=bn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1980 -140 1980 -170 {lab=G}
C {devices/lab_pin.sym} 1980 -170 0 1 {name=l51 lab=G}
N 1980 -80 1980 -50 {lab=VB}
C {devices/lab_pin.sym} 1980 -50 0 1 {name=l52 lab=VB}
N 1940 -110 1910 -110 {lab=BYP}
C {devices/lab_pin.sym} 1910 -110 0 0 {name=l53 lab=BYP}
N 1980 -110 2070 -110 {lab=VSS}
C {devices/lab_pin.sym} 2070 -110 0 1 {name=l54 lab=VSS}
T {bypass switch g to vb} 1900 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -330 0 0 {name=bp w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1980 -360 1980 -390 {lab=VB}
C {devices/lab_pin.sym} 1980 -390 0 1 {name=l55 lab=VB}
N 1980 -300 1980 -270 {lab=G}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=l56 lab=G}
N 1940 -330 1910 -330 {lab=bypb}
C {devices/lab_pin.sym} 1910 -330 0 0 {name=l57 lab=bypb}
N 1980 -330 2070 -330 {lab=VDD}
C {devices/lab_pin.sym} 2070 -330 0 1 {name=l58 lab=VDD}
T {bypass switch g to vb} 1900 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -110 0 0 {name=i1n w=0.15u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2300 -140 2300 -170 {lab=smpb}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l59 lab=smpb}
N 2300 -80 2300 -50 {lab=VSS}
C {devices/lab_pin.sym} 2300 -50 0 1 {name=l60 lab=VSS}
N 2260 -110 2230 -110 {lab=SMP}
C {devices/lab_pin.sym} 2230 -110 0 0 {name=l61 lab=SMP}
N 2300 -110 2390 -110 {lab=VSS}
C {devices/lab_pin.sym} 2390 -110 0 1 {name=l62 lab=VSS}
T {smp inverter, long: the switch closes 3 ns after pre opens the preset gate} 2220 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -330 0 0 {name=i1p w=0.15u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2300 -360 2300 -390 {lab=VDD}
C {devices/lab_pin.sym} 2300 -390 0 1 {name=l63 lab=VDD}
N 2300 -300 2300 -270 {lab=smpb}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l64 lab=smpb}
N 2260 -330 2230 -330 {lab=SMP}
C {devices/lab_pin.sym} 2230 -330 0 0 {name=l65 lab=SMP}
N 2300 -330 2390 -330 {lab=VDD}
C {devices/lab_pin.sym} 2390 -330 0 1 {name=l66 lab=VDD}
T {smp inverter, long for the break-before-make} 2220 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -110 0 0 {name=i3n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2620 -140 2620 -170 {lab=smpd}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l67 lab=smpd}
N 2620 -80 2620 -50 {lab=VSS}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l68 lab=VSS}
N 2580 -110 2550 -110 {lab=smpb}
C {devices/lab_pin.sym} 2550 -110 0 0 {name=l69 lab=smpb}
N 2620 -110 2710 -110 {lab=VSS}
C {devices/lab_pin.sym} 2710 -110 0 1 {name=l70 lab=VSS}
T {smpd inverter} 2540 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -330 0 0 {name=i3p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2620 -360 2620 -390 {lab=VDD}
C {devices/lab_pin.sym} 2620 -390 0 1 {name=l71 lab=VDD}
N 2620 -300 2620 -270 {lab=smpd}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l72 lab=smpd}
N 2580 -330 2550 -330 {lab=smpb}
C {devices/lab_pin.sym} 2550 -330 0 0 {name=l73 lab=smpb}
N 2620 -330 2710 -330 {lab=VDD}
C {devices/lab_pin.sym} 2710 -330 0 1 {name=l74 lab=VDD}
T {smpd inverter} 2540 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -110 0 0 {name=i2n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2940 -140 2940 -170 {lab=bypb}
C {devices/lab_pin.sym} 2940 -170 0 1 {name=l75 lab=bypb}
N 2940 -80 2940 -50 {lab=VSS}
C {devices/lab_pin.sym} 2940 -50 0 1 {name=l76 lab=VSS}
N 2900 -110 2870 -110 {lab=BYP}
C {devices/lab_pin.sym} 2870 -110 0 0 {name=l77 lab=BYP}
N 2940 -110 3030 -110 {lab=VSS}
C {devices/lab_pin.sym} 3030 -110 0 1 {name=l78 lab=VSS}
T {byp inverter} 2860 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -330 0 0 {name=i2p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2940 -360 2940 -390 {lab=VDD}
C {devices/lab_pin.sym} 2940 -390 0 1 {name=l79 lab=VDD}
N 2940 -300 2940 -270 {lab=bypb}
C {devices/lab_pin.sym} 2940 -270 0 1 {name=l80 lab=bypb}
N 2900 -330 2870 -330 {lab=BYP}
C {devices/lab_pin.sym} 2870 -330 0 0 {name=l81 lab=BYP}
N 2940 -330 3030 -330 {lab=VDD}
C {devices/lab_pin.sym} 3030 -330 0 1 {name=l82 lab=VDD}
T {byp inverter} 2860 -250 0 0 0.25 0.25 {}
