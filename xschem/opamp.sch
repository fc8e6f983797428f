v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
opamp.sch  mirror-biased two-stage cascode integrator amplifier
============================================================} -1000 -1600 0 0 0.4 0.4 {}
C {iopin.sym} -940 -1300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -940 -1260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -940 -1220 0 0 {name=p3 lab=INP}
C {ipin.sym} -940 -1180 0 0 {name=p4 lab=INN}
C {opin.sym} -940 -1140 0 0 {name=p5 lab=OUT}
C {ipin.sym} -940 -1100 0 0 {name=p6 lab=NB}
C {ipin.sym} -940 -1060 0 0 {name=p7 lab=NC}
C {ipin.sym} -940 -1020 0 0 {name=p8 lab=PB}
C {ipin.sym} -940 -980 0 0 {name=p9 lab=PC}
T {input stage, node 4 half
----------------------------------------} -560 -1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -1200 0 0 {name=M11 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -1170 0 1 {name=l1 lab=tailc}
C {lab_pin.sym} -520 -1200 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -480 -1230 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -480 -1200 0 1 {name=l4 lab=VDDA}
T {3 PMOS units, 30 uA tail} -530 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -1010 0 0 {name=M11C l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -980 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -520 -1010 0 0 {name=l6 lab=PC}
C {lab_pin.sym} -480 -1040 0 1 {name=l7 lab=tailc}
C {lab_pin.sym} -480 -1010 0 1 {name=l8 lab=VDDA}
T {3 PMOS cascode units} -530 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -820 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -790 0 1 {name=l9 lab=f4}
C {lab_pin.sym} -520 -820 0 0 {name=l10 lab=INN}
C {lab_pin.sym} -480 -850 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -480 -820 0 1 {name=l12 lab=tail}
T {pair, 15 uA, well on tail, area for offset} -530 -778 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -630 0 0 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -660 0 1 {name=l13 lab=n4}
C {lab_pin.sym} -520 -630 0 0 {name=l14 lab=NC}
C {lab_pin.sym} -480 -600 0 1 {name=l15 lab=f4}
C {lab_pin.sym} -480 -630 0 1 {name=l16 lab=VSS}
T {wide so gm5 is 3 x gm1} -530 -588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -440 0 0 {name=M3 l=2u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -470 0 1 {name=l17 lab=f4}
C {lab_pin.sym} -520 -440 0 0 {name=l18 lab=NB}
C {lab_pin.sym} -480 -410 0 1 {name=l19 lab=s3}
C {lab_pin.sym} -480 -440 0 1 {name=l20 lab=VSS}
T {16 units, 40 uA = 1.33 x tail} -530 -398 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -250 0 0 {name=R3 w=4u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -280 0 1 {name=l21 lab=s3}
C {lab_pin.sym} -500 -220 0 1 {name=l22 lab=VSS}
T {RB/4, four copies of the MN2 and RB cell} -530 -208 0 0 0.2 0.2 {}
T {input stage, node 3 half
----------------------------------------} 60 -1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -820 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -790 0 1 {name=l23 lab=f3}
C {lab_pin.sym} 100 -820 0 0 {name=l24 lab=INP}
C {lab_pin.sym} 140 -850 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 140 -820 0 1 {name=l26 lab=tail}
T {matches M1} 90 -778 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -630 0 0 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -660 0 1 {name=l27 lab=n3}
C {lab_pin.sym} 100 -630 0 0 {name=l28 lab=NC}
C {lab_pin.sym} 140 -600 0 1 {name=l29 lab=f3}
C {lab_pin.sym} 140 -630 0 1 {name=l30 lab=VSS}
T {matches M5, takes the Cc current} 90 -588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -440 0 0 {name=M4 l=2u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -470 0 1 {name=l31 lab=f3}
C {lab_pin.sym} 100 -440 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 140 -410 0 1 {name=l33 lab=s4}
C {lab_pin.sym} 140 -440 0 1 {name=l34 lab=VSS}
T {matches M3} 90 -398 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -250 0 0 {name=R4 w=4u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -280 0 1 {name=l35 lab=s4}
C {lab_pin.sym} 120 -220 0 1 {name=l36 lab=VSS}
T {degeneration cuts the offset share of M4} 90 -208 0 0 0.2 0.2 {}
T {cascode mirror load
----------------------------------------} 680 -1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -1200 0 0 {name=M7 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -1170 0 1 {name=l37 lab=x4}
C {lab_pin.sym} 720 -1200 0 0 {name=l38 lab=x4}
C {lab_pin.sym} 760 -1230 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 760 -1200 0 1 {name=l40 lab=VDDA}
T {25 uA diode, sets the dummy current} 710 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -1010 0 0 {name=M9 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -980 0 1 {name=l41 lab=n4}
C {lab_pin.sym} 720 -1010 0 0 {name=l42 lab=n4}
C {lab_pin.sym} 760 -1040 0 1 {name=l43 lab=x4}
C {lab_pin.sym} 760 -1010 0 1 {name=l44 lab=x4}
T {diode, node 4, well on source for headroom} 710 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -1200 0 0 {name=M8 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1170 0 1 {name=l45 lab=x3}
C {lab_pin.sym} 1340 -1200 0 0 {name=l46 lab=x4}
C {lab_pin.sym} 1380 -1230 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1380 -1200 0 1 {name=l48 lab=VDDA}
T {matches M7} 1330 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -1010 0 0 {name=M10 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -980 0 1 {name=l49 lab=n3}
C {lab_pin.sym} 1340 -1010 0 0 {name=l50 lab=n4}
C {lab_pin.sym} 1380 -1040 0 1 {name=l51 lab=x3}
C {lab_pin.sym} 1380 -1010 0 1 {name=l52 lab=x3}
T {matches M9, drain is node 3} 1330 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -820 0 0 {name=C3 model=cap_cmim w=54.8u l=54.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -850 0 1 {name=l53 lab=n3}
C {lab_pin.sym} 1360 -790 0 1 {name=l54 lab=VDDA}
T {4.5 pF, node 3 follows VDDA through the ramp band, and the Cc loop is damped.
Larger, node 3 follows an edge faster than node 4, and the dummy over-corrects.
Bottom plate on VDDA, so its parasitic stays off node 3} 1330 -778 0 0 0.2 0.2 {}
T {level shifters
----------------------------------------} 1920 -1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -1200 0 0 {name=M17 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -1170 0 1 {name=l55 lab=n5}
C {lab_pin.sym} 1960 -1200 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 2000 -1230 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 2000 -1200 0 1 {name=l58 lab=VDDA}
T {PMOS unit, 10 uA} 1950 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -1010 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -980 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1960 -1010 0 0 {name=l60 lab=n3}
C {lab_pin.sym} 2000 -1040 0 1 {name=l61 lab=n5}
C {lab_pin.sym} 2000 -1010 0 1 {name=l62 lab=n5}
T {same density as M9, node 5 = node 3 + Vsg} 1950 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1200 0 0 {name=M17a l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1170 0 1 {name=l63 lab=n5a}
C {lab_pin.sym} 2580 -1200 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 2620 -1230 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 2620 -1200 0 1 {name=l66 lab=VDDA}
T {matches M17} 2570 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1010 0 0 {name=M16a l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -980 0 1 {name=l67 lab=vc13}
C {lab_pin.sym} 2580 -1010 0 0 {name=l68 lab=n4}
C {lab_pin.sym} 2620 -1040 0 1 {name=l69 lab=n5a}
C {lab_pin.sym} 2620 -1010 0 1 {name=l70 lab=n5a}
T {matches M16, its current feeds M18} 2570 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -820 0 0 {name=M18 l=1u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -850 0 1 {name=l71 lab=vc13}
C {lab_pin.sym} 2580 -820 0 0 {name=l72 lab=vc13}
C {lab_pin.sym} 2620 -790 0 1 {name=l73 lab=s18}
C {lab_pin.sym} 2620 -820 0 1 {name=l74 lab=VSS}
T {swing device, copy of M13a on R18} 2570 -778 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -630 0 0 {name=R18 w=1u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -660 0 1 {name=l75 lab=s18}
C {lab_pin.sym} 2600 -600 0 1 {name=l76 lab=VSS}
T {22 kOhm, M12 drain about 0.22 V, OUT floor 0.43 V} 2570 -588 0 0 0.2 0.2 {}
T {dummy output stage, 1:6
----------------------------------------} 3160 -1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -1200 0 0 {name=M15a l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -1170 0 1 {name=l77 lab=o15a}
C {lab_pin.sym} 3200 -1200 0 0 {name=l78 lab=n5a}
C {lab_pin.sym} 3240 -1230 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 3240 -1200 0 1 {name=l80 lab=VDDA}
T {sixth of M15, about 11 uA} 3190 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -1010 0 0 {name=M14a l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -980 0 1 {name=l81 lab=vg12}
C {lab_pin.sym} 3200 -1010 0 0 {name=l82 lab=vc14}
C {lab_pin.sym} 3240 -1040 0 1 {name=l83 lab=o15a}
C {lab_pin.sym} 3240 -1010 0 1 {name=l84 lab=o15a}
T {sixth of M14} 3190 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -820 0 0 {name=M13a l=1u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -850 0 1 {name=l85 lab=vg12}
C {lab_pin.sym} 3200 -820 0 0 {name=l86 lab=vc13}
C {lab_pin.sym} 3240 -790 0 1 {name=l87 lab=o12a}
C {lab_pin.sym} 3240 -820 0 1 {name=l88 lab=VSS}
T {sixth of M13} 3190 -778 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -630 0 0 {name=M12a l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -660 0 1 {name=l89 lab=o12a}
C {lab_pin.sym} 3200 -630 0 0 {name=l90 lab=vg12}
C {lab_pin.sym} 3240 -600 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 3240 -630 0 1 {name=l92 lab=VSS}
T {sixth of M12, diode through M13a} 3190 -588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3840 -1200 0 0 {name=R19 w=1u l=360u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 -1230 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 3840 -1170 0 1 {name=l94 lab=s19}
T {47 kOhm at the dummy current, M15 drain 0.2 V over Vdsat} 3810 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -1010 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -980 0 1 {name=l95 lab=vc14}
C {lab_pin.sym} 3820 -1010 0 0 {name=l96 lab=vc14}
C {lab_pin.sym} 3860 -1040 0 1 {name=l97 lab=s19}
C {lab_pin.sym} 3860 -1010 0 1 {name=l98 lab=s19}
T {copy of M14a, sets vc14} 3810 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -820 0 0 {name=M21 l=1u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -850 0 1 {name=l99 lab=vc14}
C {lab_pin.sym} 3820 -820 0 0 {name=l100 lab=vc13}
C {lab_pin.sym} 3860 -790 0 1 {name=l101 lab=s20}
C {lab_pin.sym} 3860 -820 0 1 {name=l102 lab=VSS}
T {copy of M13a} 3810 -778 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -630 0 0 {name=M20 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -660 0 1 {name=l103 lab=s20}
C {lab_pin.sym} 3820 -630 0 0 {name=l104 lab=vg12}
C {lab_pin.sym} 3860 -600 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3860 -630 0 1 {name=l106 lab=VSS}
T {copy of M12a, so the dummy current sets vc14} 3810 -588 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4150 -1010 0 0 {name=C14 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 4150 -1040 0 1 {name=l216 lab=vc14}
C {lab_pin.sym} 4150 -980 0 1 {name=l217 lab=VDDA}
T {1 pF, vc14 follows VDDA above the dummy loop's band} 4120 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4150 -820 0 0 {name=C4 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 4150 -850 0 1 {name=l218 lab=n4}
C {lab_pin.sym} 4150 -790 0 1 {name=l219 lab=VDDA}
T {0.5 pF, so node 4 follows a VDDA edge closely enough that the
mirror and the dummy stage pass little of it. More costs follower margin} 4120 -778 0 0 0.2 0.2 {}
T {output stage
----------------------------------------} 4400 -1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4460 -1200 0 0 {name=M15 l=1u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -1170 0 1 {name=l107 lab=o15}
C {lab_pin.sym} 4440 -1200 0 0 {name=l108 lab=n5}
C {lab_pin.sym} 4480 -1230 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 4480 -1200 0 1 {name=l110 lab=VDDA}
T {gain device, 68 uA for the gm that 8 pF on OUT needs. Wider
still, the dummy's late pull on OUT outweighs its push after a
VDDA edge. L = 1 um keeps node 5 fast} 4430 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4460 -1010 0 0 {name=M14 l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -980 0 1 {name=l111 lab=OUT}
C {lab_pin.sym} 4440 -1010 0 0 {name=l112 lab=vc14}
C {lab_pin.sym} 4480 -1040 0 1 {name=l113 lab=o15}
C {lab_pin.sym} 4480 -1010 0 1 {name=l114 lab=o15}
T {PMOS cascode, 6 x M14a} 4430 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 -820 0 0 {name=M13 l=1u w=360u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -850 0 1 {name=l115 lab=OUT}
C {lab_pin.sym} 4440 -820 0 0 {name=l116 lab=vc13}
C {lab_pin.sym} 4480 -790 0 1 {name=l117 lab=o12}
C {lab_pin.sym} 4480 -820 0 1 {name=l118 lab=VSS}
T {NMOS cascode, wide for the 0.45 V floor} 4430 -778 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 -630 0 0 {name=M12 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -660 0 1 {name=l119 lab=o12}
C {lab_pin.sym} 4440 -630 0 0 {name=l120 lab=vg12}
C {lab_pin.sym} 4480 -600 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 4480 -630 0 1 {name=l122 lab=VSS}
T {load, 6 x M12a, L = 1 um so vg12 settles within a few ns} 4430 -588 0 0 0.2 0.2 {}
T {dummy stage start-up
----------------------------------------} 5640 -1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -1200 0 0 {name=MK1 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -1230 0 1 {name=l200 lab=VDDA}
C {lab_pin.sym} 5680 -1200 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 5720 -1170 0 1 {name=l202 lab=st14}
C {lab_pin.sym} 5720 -1200 0 1 {name=l203 lab=VDDA}
T {weak pull-up, under 0.1 uA} 5670 -1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -1010 0 0 {name=MK2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -1040 0 1 {name=l204 lab=st14}
C {lab_pin.sym} 5680 -1010 0 0 {name=l205 lab=vg12}
C {lab_pin.sym} 5720 -980 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 5720 -1010 0 1 {name=l207 lab=VSS}
T {sense, pulls st14 down once the dummy conducts} 5670 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -820 0 0 {name=MK3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -850 0 1 {name=l208 lab=vc14}
C {lab_pin.sym} 5680 -820 0 0 {name=l209 lab=st14}
C {lab_pin.sym} 5720 -790 0 1 {name=l210 lab=k14}
C {lab_pin.sym} 5720 -820 0 1 {name=l211 lab=VSS}
T {kick switch} 5670 -778 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -630 0 0 {name=MK4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -660 0 1 {name=l212 lab=k14}
C {lab_pin.sym} 5680 -630 0 0 {name=l213 lab=NB}
C {lab_pin.sym} 5720 -600 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 5720 -630 0 1 {name=l215 lab=VSS}
T {NB unit, 10 uA into vc14 while vg12 is low} 5670 -588 0 0 0.2 0.2 {}
T {compensation
----------------------------------------} 5020 -1350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 5080 -1200 0 0 {name=CC model=cap_cmim w=54.8u l=54.8u m=1 spiceprefix=X}
C {lab_pin.sym} 5080 -1230 0 1 {name=l123 lab=f3}
C {lab_pin.sym} 5080 -1170 0 1 {name=l124 lab=OUT}
T {4.5 pF into the folding node, bottom plate on OUT} 5050 -1158 0 0 0.2 0.2 {}
