v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch  constant-gm bias with wide-swing cascodes
============================================================} -1000 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -940 -1100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -940 -1060 0 0 {name=p2 lab=VSS}
C {opin.sym} -940 -1020 0 0 {name=p3 lab=NB}
C {opin.sym} -940 -980 0 0 {name=p4 lab=NC}
C {opin.sym} -940 -940 0 0 {name=p5 lab=PB}
C {opin.sym} -940 -900 0 0 {name=p6 lab=PC}
T {gm loop, NMOS side
----------------------------------------} -560 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -1000 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -970 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -520 -1000 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -480 -1030 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -480 -1000 0 1 {name=l4 lab=VDDA}
T {PMOS unit, IU into the NB diode} -530 -958 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -810 0 0 {name=MPC1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -780 0 1 {name=l5 lab=NB}
C {lab_pin.sym} -520 -810 0 0 {name=l6 lab=PC}
C {lab_pin.sym} -480 -840 0 1 {name=l7 lab=p1}
C {lab_pin.sym} -480 -810 0 1 {name=l8 lab=VDDA}
T {PMOS cascode unit} -530 -768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -620 0 0 {name=MNC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -650 0 1 {name=l9 lab=NB}
C {lab_pin.sym} -520 -620 0 0 {name=l10 lab=NC}
C {lab_pin.sym} -480 -590 0 1 {name=l11 lab=n1}
C {lab_pin.sym} -480 -620 0 1 {name=l12 lab=VSS}
T {NMOS cascode unit} -530 -578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -430 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -460 0 1 {name=l13 lab=n1}
C {lab_pin.sym} -520 -430 0 0 {name=l14 lab=NB}
C {lab_pin.sym} -480 -400 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -480 -430 0 1 {name=l16 lab=VSS}
T {NB reference unit, diode through MNC1} -530 -388 0 0 0.2 0.2 {}
T {gm loop, PMOS side
----------------------------------------} 60 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -1000 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -970 0 1 {name=l17 lab=p2}
C {lab_pin.sym} 100 -1000 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 140 -1030 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 140 -1000 0 1 {name=l20 lab=VDDA}
T {PB reference unit, diode through MPC2} 90 -958 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -810 0 0 {name=MPC2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -780 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 100 -810 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 140 -840 0 1 {name=l23 lab=p2}
C {lab_pin.sym} 140 -810 0 1 {name=l24 lab=VDDA}
T {PMOS cascode unit} 90 -768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -620 0 0 {name=MNC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -650 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 100 -620 0 0 {name=l26 lab=NC}
C {lab_pin.sym} 140 -590 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 140 -620 0 1 {name=l28 lab=VSS}
T {NMOS cascode unit} 90 -578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -430 0 0 {name=MN2 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -460 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 100 -430 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 140 -400 0 1 {name=l31 lab=rb}
C {lab_pin.sym} 140 -430 0 1 {name=l32 lab=VSS}
T {4 units, K = 4 gives gm(MN1) near 1/RB} 90 -388 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -240 0 0 {name=RB w=1u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -270 0 1 {name=l33 lab=rb}
C {lab_pin.sym} 120 -210 0 1 {name=l34 lab=VSS}
T {13.8 kOhm, IU = 10 uA at tt} 90 -198 0 0 0.2 0.2 {}
T {NC generator
----------------------------------------} 680 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -1000 0 0 {name=MP3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -970 0 1 {name=l35 lab=p3}
C {lab_pin.sym} 720 -1000 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 760 -1030 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 760 -1000 0 1 {name=l38 lab=VDDA}
T {PMOS unit} 710 -958 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -810 0 0 {name=MPC3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -780 0 1 {name=l39 lab=NC}
C {lab_pin.sym} 720 -810 0 0 {name=l40 lab=PC}
C {lab_pin.sym} 760 -840 0 1 {name=l41 lab=p3}
C {lab_pin.sym} 760 -810 0 1 {name=l42 lab=VDDA}
T {PMOS cascode unit} 710 -768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -620 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -650 0 1 {name=l43 lab=NC}
C {lab_pin.sym} 720 -620 0 0 {name=l44 lab=NC}
C {lab_pin.sym} 760 -590 0 1 {name=l45 lab=n3}
C {lab_pin.sym} 760 -620 0 1 {name=l46 lab=VSS}
T {cascode copy, same body bias as MNC1} 710 -578 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 -430 0 0 {name=RN w=1u l=185u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -460 0 1 {name=l47 lab=n3}
C {lab_pin.sym} 740 -400 0 1 {name=l48 lab=VSS}
T {48 kOhm, IU*RN puts unit drains 0.17 to 0.25 V over Vdsat} 710 -388 0 0 0.2 0.2 {}
T {PC generator
----------------------------------------} 1300 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1360 -1000 0 0 {name=RP w=1u l=185u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -1030 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1360 -970 0 1 {name=l50 lab=p4}
T {48 kOhm, mirror of RN for PMOS units} 1330 -958 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -810 0 0 {name=MP4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -780 0 1 {name=l51 lab=PC}
C {lab_pin.sym} 1340 -810 0 0 {name=l52 lab=PC}
C {lab_pin.sym} 1380 -840 0 1 {name=l53 lab=p4}
C {lab_pin.sym} 1380 -810 0 1 {name=l54 lab=VDDA}
T {cascode copy, same body bias as MPC1} 1330 -768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -620 0 0 {name=MNC4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -650 0 1 {name=l55 lab=PC}
C {lab_pin.sym} 1340 -620 0 0 {name=l56 lab=NC}
C {lab_pin.sym} 1380 -590 0 1 {name=l57 lab=n4}
C {lab_pin.sym} 1380 -620 0 1 {name=l58 lab=VSS}
T {NMOS cascode unit} 1330 -578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -430 0 0 {name=MN4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -460 0 1 {name=l59 lab=n4}
C {lab_pin.sym} 1340 -430 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 1380 -400 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1380 -430 0 1 {name=l62 lab=VSS}
T {NMOS unit, IU out of PC} 1330 -388 0 0 0.2 0.2 {}
T {start-up
----------------------------------------} 1920 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -1000 0 0 {name=MS1 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -970 0 1 {name=l63 lab=st}
C {lab_pin.sym} 1960 -1000 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2000 -1030 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 2000 -1000 0 1 {name=l66 lab=VDDA}
T {always-on pull-up, under 1.2 uA at fast} 1950 -958 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -810 0 0 {name=MS5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -840 0 1 {name=l67 lab=st}
C {lab_pin.sym} 1960 -810 0 0 {name=l68 lab=NC}
C {lab_pin.sym} 2000 -780 0 1 {name=l69 lab=sn}
C {lab_pin.sym} 2000 -810 0 1 {name=l70 lab=VSS}
T {sense needs NC too, NB alone can float up} 1950 -768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -620 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -650 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 1960 -620 0 0 {name=l72 lab=NB}
C {lab_pin.sym} 2000 -590 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2000 -620 0 1 {name=l74 lab=VSS}
T {holds st low once the loop runs} 1950 -578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -430 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -460 0 1 {name=l75 lab=PB}
C {lab_pin.sym} 1960 -430 0 0 {name=l76 lab=st}
C {lab_pin.sym} 2000 -400 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2000 -430 0 1 {name=l78 lab=VSS}
T {pulls PB down while the loop is dead} 1950 -388 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -240 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -270 0 1 {name=l79 lab=PC}
C {lab_pin.sym} 1960 -240 0 0 {name=l80 lab=st}
C {lab_pin.sym} 2000 -210 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2000 -240 0 1 {name=l82 lab=VSS}
T {pulls PC down so the cascodes conduct} 1950 -198 0 0 0.2 0.2 {}
T {decoupling and wire loads
----------------------------------------} 2540 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -1000 0 0 {name=CPB model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -1030 0 1 {name=l83 lab=PB}
C {lab_pin.sym} 2600 -970 0 1 {name=l84 lab=VDDA}
T {2 pF, PB follows VDDA at high frequency, bottom plate on VDDA} 2570 -958 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -810 0 0 {name=CNC model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -840 0 1 {name=l85 lab=NC}
C {lab_pin.sym} 2600 -780 0 1 {name=l86 lab=VSS}
T {4 pF, stops VDDA reaching the folding nodes through NC} 2570 -768 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -620 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 -650 0 1 {name=l87 lab=NB}
C {lab_pin.sym} 2600 -590 0 1 {name=l88 lab=VSS}
T {route to blocks} 2570 -578 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2760 -620 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2760 -650 0 1 {name=l89 lab=NC}
C {lab_pin.sym} 2760 -590 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -430 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 -460 0 1 {name=l91 lab=PB}
C {lab_pin.sym} 2600 -400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2760 -430 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2760 -460 0 1 {name=l93 lab=PC}
C {lab_pin.sym} 2760 -400 0 1 {name=l94 lab=VSS}
