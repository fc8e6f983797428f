v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sample_hold.sch  input switch and hold capacitor
============================================================} -1000 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -940 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -940 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -940 -620 0 0 {name=p3 lab=VIN}
C {opin.sym} -940 -580 0 0 {name=p4 lab=VHOLD}
C {ipin.sym} -940 -540 0 0 {name=p5 lab=SAMPLE}
C {ipin.sym} -940 -500 0 0 {name=p6 lab=SAMPLE_B}
T {transmission gate
----------------------------------------} -560 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -600 0 0 {name=M1 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -630 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -520 -600 0 0 {name=l2 lab=SAMPLE}
C {lab_pin.sym} -480 -570 0 1 {name=l3 lab=VHOLD}
C {lab_pin.sym} -480 -600 0 1 {name=l4 lab=VSS}
T {NMOS carries the low end. W is small because
dummy M3 couples VDDA into VHOLD in hold} -530 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -380 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -350 0 1 {name=l5 lab=VHOLD}
C {lab_pin.sym} -520 -380 0 0 {name=l6 lab=SAMPLE_B}
C {lab_pin.sym} -480 -410 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} -480 -380 0 1 {name=l8 lab=WELL}
T {Well on WELL, which M5 ties to VIN while
sampling, so no body effect} -530 -338 0 0 0.2 0.2 {}
T {half-size dummies
----------------------------------------} -80 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -600 0 0 {name=M3 l=0.6u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l9 lab=VHOLD}
C {lab_pin.sym} -40 -600 0 0 {name=l10 lab=SAMPLE_B}
C {lab_pin.sym} 0 -570 0 1 {name=l11 lab=VHOLD}
C {lab_pin.sym} 0 -600 0 1 {name=l12 lab=VSS}
T {half of M1, gate on SAMPLE_B,
source and drain on VHOLD} -50 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -380 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -350 0 1 {name=l13 lab=VHOLD}
C {lab_pin.sym} -40 -380 0 0 {name=l14 lab=SAMPLE}
C {lab_pin.sym} 0 -410 0 1 {name=l15 lab=VHOLD}
C {lab_pin.sym} 0 -380 0 1 {name=l16 lab=WELL}
T {half of M2, on the same well} -50 -338 0 0 0.2 0.2 {}
T {hold capacitor
----------------------------------------} 400 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 460 -600 0 0 {name=C1 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -630 0 1 {name=l17 lab=VHOLD}
C {lab_pin.sym} 460 -570 0 1 {name=l18 lab=VSS}
T {4 x 2 pF units, 8 pF in all,
bottom plate on VSS} 430 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -380 0 0 {name=C2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -410 0 1 {name=l19 lab=VHOLD}
C {lab_pin.sym} 460 -350 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 -160 0 0 {name=C3 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -190 0 1 {name=l21 lab=VHOLD}
C {lab_pin.sym} 460 -130 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 60 0 0 {name=C4 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l23 lab=VHOLD}
C {lab_pin.sym} 460 90 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 940 -600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 -630 0 1 {name=l25 lab=VHOLD}
C {lab_pin.sym} 940 -570 0 1 {name=l26 lab=VSS}
T {VHOLD wire to the comparator} 910 -558 0 0 0.2 0.2 {}
T {sampled well
----------------------------------------} -560 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -80 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -110 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} -520 -80 0 0 {name=l28 lab=SAMPLE_B}
C {lab_pin.sym} -480 -50 0 1 {name=l29 lab=WELL}
C {lab_pin.sym} -480 -80 0 1 {name=l30 lab=WELL}
T {Ties the well to VIN while sampling and opens
with M2. Small, as it only recharges C6. Below
about 0.7 V it leaves the well up to 0.1 V above
VIN, where M2 is off anyway} -530 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -20 -80 0 0 {name=C6 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} -20 -110 0 1 {name=l31 lab=WELL}
C {lab_pin.sym} -20 -50 0 1 {name=l32 lab=VSS}
T {Holds the well at the sampled level in hold.
M2's gate then lifts it by 30 to 75 mV, and by
22 to 32 mV per 0.6 V VDDA step. Bottom plate on VSS} -50 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -20 120 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -20 90 0 1 {name=l33 lab=WELL}
C {lab_pin.sym} -20 150 0 1 {name=l34 lab=VSS}
T {n-well to substrate, estimate} -50 162 0 0 0.2 0.2 {}
