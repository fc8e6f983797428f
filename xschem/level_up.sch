v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
level_up.sch  1.2 V to VDDA level shifter
============================================================} -1000 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -940 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -940 -660 0 0 {name=p2 lab=VDD}
C {iopin.sym} -940 -620 0 0 {name=p3 lab=VSS}
C {ipin.sym} -940 -580 0 0 {name=p4 lab=IN}
C {opin.sym} -940 -540 0 0 {name=p5 lab=OUT}
C {opin.sym} -940 -500 0 0 {name=p6 lab=OUT_B}
T {input complement on VDD
----------------------------------------} -560 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -600 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -570 0 1 {name=l1 lab=IN_B}
C {lab_pin.sym} -520 -600 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -480 -630 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -480 -600 0 1 {name=l4 lab=VDD}
T {IN_B inverter on VDD,
L 0.45 um since it sees only VDD} -530 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -380 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -410 0 1 {name=l5 lab=IN_B}
C {lab_pin.sym} -520 -380 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -480 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -480 -380 0 1 {name=l8 lab=VSS}
T {narrow, so IN_B falls slowly
and M4 lets go of X gently} -530 -338 0 0 0.2 0.2 {}
T {cross-coupled core
----------------------------------------} -140 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -600 0 0 {name=M3 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -630 0 1 {name=l9 lab=X_B}
C {lab_pin.sym} -100 -600 0 0 {name=l10 lab=IN}
C {lab_pin.sym} -60 -570 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -60 -600 0 1 {name=l12 lab=VSS}
T {pull-downs outrun M5/M6 at VDD 1.08 V
and ss -20 C, L 0.6 um for the VDDA drain} -110 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -380 0 0 {name=M4 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -410 0 1 {name=l13 lab=X}
C {lab_pin.sym} -100 -380 0 0 {name=l14 lab=IN_B}
C {lab_pin.sym} -60 -350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -60 -380 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -160 0 0 {name=M5 l=0.7u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -130 0 1 {name=l17 lab=X_B}
C {lab_pin.sym} -100 -160 0 0 {name=l18 lab=X}
C {lab_pin.sym} -60 -190 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} -60 -160 0 1 {name=l20 lab=VDDA}
T {weak cross-coupled loads, L 0.7 um
keeps the contest short at 3.6 V} -110 -118 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 60 0 0 {name=M6 l=0.7u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 90 0 1 {name=l21 lab=X}
C {lab_pin.sym} -100 60 0 0 {name=l22 lab=X_B}
C {lab_pin.sym} -60 30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} -60 60 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 280 0 0 {name=M15 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 250 0 1 {name=l61 lab=X_B}
C {lab_pin.sym} -100 280 0 0 {name=l62 lab=X}
C {lab_pin.sym} -60 310 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -60 280 0 1 {name=l64 lab=VSS}
T {keepers hold the low side while its pull-down
turns off. Without them X_B fell 0.45 V below VSS.} -110 322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 500 0 0 {name=M16 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 470 0 1 {name=l65 lab=X}
C {lab_pin.sym} -100 500 0 0 {name=l66 lab=X_B}
C {lab_pin.sym} -60 530 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -60 500 0 1 {name=l68 lab=VSS}
T {output buffers
----------------------------------------} 280 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -600 0 0 {name=M7 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -570 0 1 {name=l25 lab=Y_B}
C {lab_pin.sym} 320 -600 0 0 {name=l26 lab=X}
C {lab_pin.sym} 360 -630 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 360 -600 0 1 {name=l28 lab=VDDA}
T {small first inverters keep
X and X_B light} 310 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -380 0 0 {name=M8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -410 0 1 {name=l29 lab=Y_B}
C {lab_pin.sym} 320 -380 0 0 {name=l30 lab=X}
C {lab_pin.sym} 360 -350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 360 -380 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -160 0 0 {name=M9 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 320 -160 0 0 {name=l34 lab=X_B}
C {lab_pin.sym} 360 -190 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 360 -160 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 60 0 0 {name=M10 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 320 60 0 0 {name=l38 lab=X_B}
C {lab_pin.sym} 360 90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 360 60 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -600 0 0 {name=M11 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -570 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 740 -600 0 0 {name=l42 lab=Y_B}
C {lab_pin.sym} 780 -630 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 780 -600 0 1 {name=l44 lab=VDDA}
T {output inverters drive 100 fF
of switch gates in about 1 ns} 730 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -380 0 0 {name=M12 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -410 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 740 -380 0 0 {name=l46 lab=Y_B}
C {lab_pin.sym} 780 -350 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 780 -380 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -160 0 0 {name=M13 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -130 0 1 {name=l49 lab=OUT_B}
C {lab_pin.sym} 740 -160 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 780 -190 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 780 -160 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 60 0 0 {name=M14 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 30 0 1 {name=l53 lab=OUT_B}
C {lab_pin.sym} 740 60 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 780 90 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 780 60 0 1 {name=l56 lab=VSS}
T {wire loads
----------------------------------------} 1120 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1180 -600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1180 -630 0 1 {name=l57 lab=X}
C {lab_pin.sym} 1180 -570 0 1 {name=l58 lab=VSS}
T {estimated wire loads} 1150 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 -380 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1180 -410 0 1 {name=l59 lab=X_B}
C {lab_pin.sym} 1180 -350 0 1 {name=l60 lab=VSS}
