v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator.sch  continuous-time ramp comparator
============================================================} -1000 -1200 0 0 0.4 0.4 {}
C {iopin.sym} -940 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -940 -860 0 0 {name=p2 lab=VDD}
C {iopin.sym} -940 -820 0 0 {name=p3 lab=VSS}
C {ipin.sym} -940 -780 0 0 {name=p4 lab=INP}
C {ipin.sym} -940 -740 0 0 {name=p5 lab=INN}
C {ipin.sym} -940 -700 0 0 {name=p6 lab=RESET}
C {ipin.sym} -940 -660 0 0 {name=p7 lab=RESET_B}
C {opin.sym} -940 -620 0 0 {name=p8 lab=COMP}
C {ipin.sym} -940 -580 0 0 {name=p9 lab=NB}
C {ipin.sym} -940 -540 0 0 {name=p10 lab=NC}
C {ipin.sym} -940 -500 0 0 {name=p11 lab=PB}
C {ipin.sym} -940 -460 0 0 {name=p12 lab=PC}
T {NB, NC and PC are not used here.} -1010 -140 0 0 0.2 0.2 {}
T {preamp
----------------------------------------} -560 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -800 0 0 {name=M1 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -770 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -520 -800 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -480 -830 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -480 -800 0 1 {name=l4 lab=VDDA}
T {one long tail, 3 bias units (30 uA), no cascode
so INN can reach 1.6 V at 3.0 V} -530 -758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -580 0 0 {name=M2 l=0.6u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -550 0 1 {name=l5 lab=Q1}
C {lab_pin.sym} -520 -580 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -480 -610 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -480 -580 0 1 {name=l8 lab=TAIL}
T {input pair with wells on TAIL,
18 um2 each for offset, L 0.6 um for gm} -530 -538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -360 0 0 {name=M3 l=0.6u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l9 lab=Q2}
C {lab_pin.sym} -520 -360 0 0 {name=l10 lab=INN}
C {lab_pin.sym} -480 -390 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} -480 -360 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -140 0 0 {name=M23 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -110 0 1 {name=l13 lab=P1}
C {lab_pin.sym} -520 -140 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -480 -170 0 1 {name=l15 lab=Q1}
C {lab_pin.sym} -480 -140 0 1 {name=l16 lab=Q1}
T {cascodes with gate on VSS and own wells hold
the pair drains still, which cuts kickback into INN} -530 -98 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 80 0 0 {name=M24 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 110 0 1 {name=l17 lab=P2}
C {lab_pin.sym} -520 80 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -480 50 0 1 {name=l19 lab=Q2}
C {lab_pin.sym} -480 80 0 1 {name=l20 lab=Q2}
C {sg13g2_pr/rppd.sym} -500 300 0 0 {name=R1 w=0.5u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 270 0 1 {name=l21 lab=P1}
C {lab_pin.sym} -500 330 0 1 {name=l22 lab=VSS}
T {rppd loads of about 40 kOhm give
a gain near 7 and a pole near 1.5 ns} -530 342 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 520 0 0 {name=R2 w=0.5u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 490 0 1 {name=l23 lab=P2}
C {lab_pin.sym} -500 550 0 1 {name=l24 lab=VSS}
T {decision stage
----------------------------------------} -80 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -800 0 0 {name=M4 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -770 0 1 {name=l25 lab=TAIL2}
C {lab_pin.sym} -40 -800 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 0 -830 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 0 -800 0 1 {name=l28 lab=VDDA}
T {decision tail, 3 bias units} -50 -758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -580 0 0 {name=M5 l=0.5u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -550 0 1 {name=l29 lab=D5}
C {lab_pin.sym} -40 -580 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 0 -610 0 1 {name=l31 lab=TAIL2}
C {lab_pin.sym} 0 -580 0 1 {name=l32 lab=TAIL2}
T {5.6/5 ratio matches the latch ratio,
so the rising trip sits near zero} -50 -538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -360 0 0 {name=M6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l33 lab=D6}
C {lab_pin.sym} -40 -360 0 0 {name=l34 lab=P2}
C {lab_pin.sym} 0 -390 0 1 {name=l35 lab=TAIL2}
C {lab_pin.sym} 0 -360 0 1 {name=l36 lab=TAIL2}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -140 0 0 {name=M7 l=0.7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -170 0 1 {name=l37 lab=D5}
C {lab_pin.sym} -40 -140 0 0 {name=l38 lab=D5}
C {lab_pin.sym} 0 -110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 0 -140 0 1 {name=l40 lab=VSS}
T {diode loads, L 0.7 um lowers gm/Id
so Vt mismatch moves the trip less} -50 -98 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 80 0 0 {name=M8 l=0.7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 50 0 1 {name=l41 lab=D6}
C {lab_pin.sym} -40 80 0 0 {name=l42 lab=D6}
C {lab_pin.sym} 0 110 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 0 80 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 300 0 0 {name=M9 l=0.7u w=1.12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l45 lab=D5}
C {lab_pin.sym} -40 300 0 0 {name=l46 lab=D6}
C {lab_pin.sym} 0 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 0 300 0 1 {name=l48 lab=VSS}
T {cross-coupled at 1.12 x the diodes
for about 3 mV of input hysteresis} -50 342 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 520 0 0 {name=M10 l=0.7u w=1.12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l49 lab=D6}
C {lab_pin.sym} -40 520 0 0 {name=l50 lab=D5}
C {lab_pin.sym} 0 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 0 520 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 740 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 710 0 1 {name=l53 lab=D5}
C {lab_pin.sym} -40 740 0 0 {name=l54 lab=RESET}
C {lab_pin.sym} 0 770 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 0 740 0 1 {name=l56 lab=VSS}
T {RESET pulls D5 low,
so COMP stays low in reset} -50 782 0 0 0.2 0.2 {}
T {output stage
----------------------------------------} 400 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -800 0 0 {name=M12 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -830 0 1 {name=l57 lab=Y1}
C {lab_pin.sym} 440 -800 0 0 {name=l58 lab=D6}
C {lab_pin.sym} 480 -770 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 480 -800 0 1 {name=l60 lab=VSS}
T {mirror to one side at 0.9 x the latch current,
L 0.6 um because Y2 swings to VDDA} 430 -758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -580 0 0 {name=M13 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -610 0 1 {name=l61 lab=Y2}
C {lab_pin.sym} 440 -580 0 0 {name=l62 lab=D5}
C {lab_pin.sym} 480 -550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 480 -580 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -360 0 0 {name=M14 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -330 0 1 {name=l65 lab=Y1}
C {lab_pin.sym} 440 -360 0 0 {name=l66 lab=Y1}
C {lab_pin.sym} 480 -390 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 480 -360 0 1 {name=l68 lab=VDDA}
T {PMOS mirror, small to keep Y2 fast} 430 -318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -140 0 0 {name=M15 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -110 0 1 {name=l69 lab=Y2}
C {lab_pin.sym} 440 -140 0 0 {name=l70 lab=Y1}
C {lab_pin.sym} 480 -170 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 480 -140 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 80 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 110 0 1 {name=l73 lab=Y2}
C {lab_pin.sym} 440 80 0 0 {name=l74 lab=RESET_B}
C {lab_pin.sym} 480 50 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 480 80 0 1 {name=l76 lab=VDDA}
T {RESET_B holds Y2 at VDDA in reset} 430 122 0 0 0.2 0.2 {}
T {inverters
----------------------------------------} 880 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -800 0 0 {name=M17 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -770 0 1 {name=l77 lab=Z1}
C {lab_pin.sym} 920 -800 0 0 {name=l78 lab=Y2}
C {lab_pin.sym} 960 -830 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 960 -800 0 1 {name=l80 lab=VDDA}
T {weak NMOS puts the first threshold high,
so Y2 need not fall far} 910 -758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -580 0 0 {name=M18 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -610 0 1 {name=l81 lab=Z1}
C {lab_pin.sym} 920 -580 0 0 {name=l82 lab=Y2}
C {lab_pin.sym} 960 -550 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 960 -580 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -360 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l85 lab=Z2}
C {lab_pin.sym} 920 -360 0 0 {name=l86 lab=Z1}
C {lab_pin.sym} 960 -390 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 960 -360 0 1 {name=l88 lab=VDDA}
T {second inverter on VDDA} 910 -318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -140 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -170 0 1 {name=l89 lab=Z2}
C {lab_pin.sym} 920 -140 0 0 {name=l90 lab=Z1}
C {lab_pin.sym} 960 -110 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 960 -140 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 80 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 110 0 1 {name=l93 lab=COMP}
C {lab_pin.sym} 920 80 0 0 {name=l94 lab=Z2}
C {lab_pin.sym} 960 50 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 960 80 0 1 {name=l96 lab=VDD}
T {last inverter on VDD drives COMP
at the 1.2 V logic level} 910 122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 300 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l97 lab=COMP}
C {lab_pin.sym} 920 300 0 0 {name=l98 lab=Z2}
C {lab_pin.sym} 960 330 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 960 300 0 1 {name=l100 lab=VSS}
T {wire loads
----------------------------------------} 1360 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1420 -800 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 1 {name=l101 lab=P1}
C {lab_pin.sym} 1420 -770 0 1 {name=l102 lab=VSS}
T {estimated wire loads} 1390 -758 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1420 -580 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1420 -610 0 1 {name=l103 lab=P2}
C {lab_pin.sym} 1420 -550 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 -360 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l105 lab=D5}
C {lab_pin.sym} 1420 -330 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 -140 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l107 lab=D6}
C {lab_pin.sym} 1420 -110 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 80 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l109 lab=Y2}
C {lab_pin.sym} 1420 110 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l111 lab=COMP}
C {lab_pin.sym} 1420 330 0 1 {name=l112 lab=VSS}
