v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
integrator.sch  Miller integrator passives and switches
====================================================} -620 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VREF}
C {opin.sym} -600 -290 0 0 {name=p4 lab=VSTART}
C {iopin.sym} -600 -260 0 0 {name=p5 lab=N}
C {iopin.sym} -600 -230 0 0 {name=p6 lab=OUT}
C {ipin.sym} -600 -200 0 0 {name=p7 lab=RESET}
C {ipin.sym} -600 -170 0 0 {name=p8 lab=RESET_B}
C {ipin.sym} -600 -140 0 0 {name=p9 lab=COARSE}
C {ipin.sym} -600 -110 0 0 {name=p10 lab=COARSE_B}
C {iopin.sym} -600 -80 0 0 {name=p11 lab=VDD}
C {ipin.sym} -600 -50 0 0 {name=p12 lab=TRIM3}
C {ipin.sym} -600 -20 0 0 {name=p13 lab=TRIM2}
C {ipin.sym} -600 10 0 0 {name=p14 lab=TRIM1}
C {ipin.sym} -600 40 0 0 {name=p15 lab=TRIM0}

T {VSTART divider} -380 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -360 -340 0 0 {name=RTOP1 w=1e-6 l=72.60e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} -360 -370 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} -360 -310 0 0 {name=l2 lab=DIV_TOP}
C {sg13g2_pr/rppd.sym} -360 -240 0 0 {name=RTOP2 w=1e-6 l=72.60e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} -360 -270 0 0 {name=l3 lab=DIV_TOP}
C {lab_pin.sym} -360 -210 0 0 {name=l4 lab=VSTART}
C {sg13g2_pr/rppd.sym} -360 -140 0 0 {name=RBOT1 w=1e-6 l=70.90e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} -360 -170 0 0 {name=l5 lab=VSTART}
C {lab_pin.sym} -360 -110 0 0 {name=l6 lab=DIV_BOT}
C {sg13g2_pr/rppd.sym} -360 -40 0 0 {name=RBOT2 w=1e-6 l=70.90e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} -360 -70 0 0 {name=l7 lab=DIV_BOT}
C {lab_pin.sym} -360 -10 0 0 {name=l8 lab=VSS}
T {300 kOhm in all, 4 uA from VREF} -330 -330 0 0 0.2 0.2 {}
T {same unit shape above and below, VSTART 0.593 V} -330 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 -40 0 0 {name=CSTART model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -240 -70 0 0 {name=l9 lab=VSTART}
C {lab_pin.sym} -240 -10 0 0 {name=l10 lab=VSS}
T {2 pF, 150 ns with the divider, filters VREF noise} -220 -30 0 0 0.2 0.2 {}

T {Ramp resistor} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -340 0 0 {name=RINT1 w=1e-6 l=42.449e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 20 -370 0 0 {name=l11 lab=N}
C {lab_pin.sym} 20 -310 0 0 {name=l12 lab=R1}
C {sg13g2_pr/rppd.sym} 20 -240 0 0 {name=RINT2 w=1e-6 l=42.449e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 20 -270 0 0 {name=l13 lab=R1}
C {lab_pin.sym} 20 -210 0 0 {name=l14 lab=R2}
C {sg13g2_pr/rppd.sym} 20 -140 0 0 {name=RINT3 w=1e-6 l=42.449e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=R2}
C {lab_pin.sym} 20 -110 0 0 {name=l16 lab=R3}
C {sg13g2_pr/rppd.sym} 20 -40 0 0 {name=RINT4 w=1e-6 l=42.449e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 20 -70 0 0 {name=l17 lab=R3}
C {lab_pin.sym} 20 -10 0 0 {name=l18 lab=R4}
T {4 x 44.6 kOhm rppd and 15.1 kOhm rhigh,
0.79 of R_int at trim code 0} 50 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 160 -340 0 0 {name=RINTH w=1e-6 l=10.117e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -370 0 0 {name=l500 lab=R4}
C {lab_pin.sym} 160 -310 0 0 {name=l501 lab=T8}
T {Every segment of R_int is 92.2% rppd (+170 ppm/K) and
7.8% rhigh (-2300 ppm/K) at 27 C, so the first-order
temperature term cancels at every trim code} 190 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MRET l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l19 lab=RRET}
C {lab_pin.sym} -20 80 0 0 {name=l20 lab=RESET_B}
C {lab_pin.sym} 20 110 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l22 lab=VSS}
T {opens R_int in reset, 0.3 kOhm is 0.1% of R_int} 50 90 0 0 0.2 0.2 {}

T {Integration capacitors} 300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 320 -340 0 0 {name=C1A model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l23 lab=N}
C {lab_pin.sym} 320 -310 0 0 {name=l24 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 -340 0 0 {name=C1B model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l25 lab=N}
C {lab_pin.sym} 420 -310 0 0 {name=l26 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 520 -340 0 0 {name=C1C model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l27 lab=N}
C {lab_pin.sym} 520 -310 0 0 {name=l28 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 620 -340 0 0 {name=C1D model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l29 lab=N}
C {lab_pin.sym} 620 -310 0 0 {name=l30 lab=OUT}
T {C1, 4 x 1.25 pF, top plates on N} 340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=C2A model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l31 lab=N}
C {lab_pin.sym} 320 -170 0 0 {name=l32 lab=X}
C {sg13g2_pr/cap_cmim.sym} 420 -200 0 0 {name=C2B model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l33 lab=N}
C {lab_pin.sym} 420 -170 0 0 {name=l34 lab=X}
C {sg13g2_pr/cap_cmim.sym} 520 -200 0 0 {name=C2C model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l35 lab=N}
C {lab_pin.sym} 520 -170 0 0 {name=l36 lab=X}
C {sg13g2_pr/cap_cmim.sym} 620 -200 0 0 {name=C2D model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l37 lab=N}
C {lab_pin.sym} 620 -170 0 0 {name=l38 lab=X}
T {C2, same units as C1 for a ratio of 2} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -200 0 0 {name=C2E model=cap_cmim w=9.6e-6 l=9.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l65 lab=N}
C {lab_pin.sym} 720 -170 0 0 {name=l66 lab=X}
T {140 fF, 2.8% of C1. N sags by slope/(2 pi GBW), which
takes more current from the faster coarse ramp, and this
extra share of C2 restores the ratio of 2.} 740 -200 0 0 0.2 0.2 {}

T {Reset switch and half-size dummy} 300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MRST l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=l40 lab=RESET}
C {lab_pin.sym} 340 30 0 0 {name=l41 lab=N}
C {lab_pin.sym} 340 0 0 0 {name=l42 lab=VSS}
T {carries no DC current, small for low charge} 360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 120 0 0 {name=MRSTD l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 90 0 0 {name=l43 lab=N}
C {lab_pin.sym} 300 120 0 0 {name=l44 lab=RESET_B}
C {lab_pin.sym} 340 150 0 0 {name=l45 lab=N}
C {lab_pin.sym} 340 120 0 0 {name=l46 lab=VSS}
T {half width, takes back the charge left on N} 360 130 0 0 0.2 0.2 {}

T {Range switches} 700 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MFINEN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 700 0 0 0 {name=l48 lab=FINE_GATE}
C {lab_pin.sym} 740 30 0 0 {name=l49 lab=X}
C {lab_pin.sym} 740 0 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MFINEP l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l51 lab=X}
C {lab_pin.sym} 860 0 0 0 {name=l52 lab=COARSE_GATE}
C {lab_pin.sym} 900 30 0 0 {name=l53 lab=OUT}
C {lab_pin.sym} 900 0 0 0 {name=l54 lab=VDDA}
T {gate pair X to OUT in fine, flat Ron up to 1.4 V} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 140 0 0 {name=MTIE l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 110 0 0 {name=l55 lab=X}
C {lab_pin.sym} 700 140 0 0 {name=l56 lab=COARSE_GATE}
C {lab_pin.sym} 740 170 0 0 {name=l57 lab=N}
C {lab_pin.sym} 740 140 0 0 {name=l58 lab=VSS}
T {shorts C2 in coarse, both ends at VSTART} 760 150 0 0 0.2 0.2 {}

T {Range switch gate filters} 1000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1020 0 0 0 {name=RGFINE w=1e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l510 lab=COARSE_B}
C {lab_pin.sym} 1020 30 0 0 {name=l511 lab=FINE_GATE}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CGFINE model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l512 lab=FINE_GATE}
C {lab_pin.sym} 1120 30 0 0 {name=l513 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1020 140 0 0 {name=RGCOARSE w=1e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1020 110 0 0 {name=l514 lab=COARSE}
C {lab_pin.sym} 1020 170 0 0 {name=l515 lab=COARSE_GATE}
C {sg13g2_pr/cap_cmim.sym} 1120 140 0 0 {name=CGCOARSE model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 110 0 0 {name=l516 lab=COARSE_GATE}
C {lab_pin.sym} 1120 170 0 0 {name=l517 lab=VSS}
T {100 kOhm and 0.5 pF, 50 ns. The range gates sit at VDDA or VSS through a
conversion, and a VDDA edge passed straight on kicked OUT by 3.6 fC
through the channel of MFINEN. The gates settle within the 340 ns
between a range change and the ramp start.} 1160 -20 0 0 0.2 0.2 {}

T {Output load} 1000 -420 0 0 0.3 0.3 {}
T {Metal5 bottom plates of C1 on OUT and of C2 on X} 1040 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -170 0 0 {name=COUT model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 0 {name=l518 lab=OUT}
C {lab_pin.sym} 1020 -140 0 0 {name=l519 lab=VSS}
T {8 pF, bottom plate on VSS. The integration capacitors float
with N, so a VDDA edge's charge lands on OUT and N together,
and this capacitor sets how far the ramp is kicked} 1060 -180 0 0 0.2 0.2 {}

T {Reset pre-bias} 1380 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -340 0 0 {name=RPRE1 w=1e-6 l=41.471e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 -370 0 0 {name=l300 lab=OUT}
C {lab_pin.sym} 1400 -310 0 0 {name=l301 lab=P1}
C {sg13g2_pr/rppd.sym} 1400 -240 0 0 {name=RPRE2 w=1e-6 l=41.471e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 -270 0 0 {name=l302 lab=P1}
C {lab_pin.sym} 1400 -210 0 0 {name=l303 lab=P2}
C {sg13g2_pr/rppd.sym} 1400 -140 0 0 {name=RPRE3 w=1e-6 l=41.471e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 -170 0 0 {name=l304 lab=P2}
C {lab_pin.sym} 1400 -110 0 0 {name=l305 lab=P3}
C {sg13g2_pr/rppd.sym} 1400 -40 0 0 {name=RPRE4 w=1e-6 l=41.471e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 -70 0 0 {name=l306 lab=P3}
C {lab_pin.sym} 1400 -10 0 0 {name=l307 lab=P4}
C {sg13g2_pr/rppd.sym} 1600 -340 0 0 {name=RPRE5 w=1e-6 l=41.471e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1600 -370 0 0 {name=l308 lab=P4}
C {lab_pin.sym} 1600 -310 0 0 {name=l309 lab=P5}
C {sg13g2_pr/rhigh.sym} 1600 -40 0 0 {name=RPREH w=1e-6 l=16.102e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -70 0 0 {name=l314 lab=P5}
C {lab_pin.sym} 1600 -10 0 0 {name=l315 lab=PX}
T {5/4 of R_int: 5 units of 43.6 kOhm rppd and 23.9 kOhm rhigh
make 0.79 x 5/4, and the string below adds 5/4 of each trim
segment, so the pre-bias draws 4/5 of the ramp current from
OUT in reset at every trim code. The rhigh share of R_int at
code 7 sits whole in RPREH, which keeps the 4/5 over
temperature and corners at every code. The output stage also
charges COUT as the ramp starts, and 4/5 sets the fine and
coarse ramps about equally far from their lines at 0.6 V} 1630 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -340 0 0 {name=RPTRIM8 w=1e-6 l=70.890e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1900 -370 0 0 {name=l316 lab=PT8}
C {lab_pin.sym} 1900 -310 0 0 {name=l317 lab=PT4}
C {sg13g2_pr/rppd.sym} 1900 -240 0 0 {name=RPTRIM4 w=1e-6 l=35.083e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1900 -270 0 0 {name=l318 lab=PT4}
C {lab_pin.sym} 1900 -210 0 0 {name=l319 lab=PT2}
C {sg13g2_pr/rppd.sym} 1900 -140 0 0 {name=RPTRIM2 w=1e-6 l=35.260e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1900 -170 0 0 {name=l320 lab=PT2}
C {lab_pin.sym} 1900 -110 0 0 {name=l321 lab=PT1}
C {sg13g2_pr/rppd.sym} 1900 -40 0 0 {name=RPTRIM1 w=1e-6 l=35.614e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -70 0 0 {name=l322 lab=PT1}
C {lab_pin.sym} 1900 -10 0 0 {name=l323 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -340 0 0 {name=MPTRIM3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -370 0 0 {name=l324 lab=PT8}
C {lab_pin.sym} 2060 -340 0 0 {name=l325 lab=G3}
C {lab_pin.sym} 2100 -310 0 0 {name=l326 lab=PT4}
C {lab_pin.sym} 2100 -340 0 0 {name=l327 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -240 0 0 {name=MPTRIM2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -270 0 0 {name=l328 lab=PT4}
C {lab_pin.sym} 2060 -240 0 0 {name=l329 lab=G2}
C {lab_pin.sym} 2100 -210 0 0 {name=l330 lab=PT2}
C {lab_pin.sym} 2100 -240 0 0 {name=l331 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -140 0 0 {name=MPTRIM1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -170 0 0 {name=l332 lab=PT2}
C {lab_pin.sym} 2060 -140 0 0 {name=l333 lab=G1}
C {lab_pin.sym} 2100 -110 0 0 {name=l334 lab=PT1}
C {lab_pin.sym} 2100 -140 0 0 {name=l335 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -40 0 0 {name=MPTRIM0 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -70 0 0 {name=l336 lab=PT1}
C {lab_pin.sym} 2060 -40 0 0 {name=l337 lab=G0}
C {lab_pin.sym} 2100 -10 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 2100 -40 0 0 {name=l339 lab=VSS}
T {gates of the slope trim, 10 um switches, under 1% of this string} 2130 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 80 0 0 {name=MPRE l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 50 0 1 {name=l390 lab=PX}
C {lab_pin.sym} 1560 80 0 0 {name=l391 lab=RESET}
C {lab_pin.sym} 1600 110 0 1 {name=l392 lab=PT8}
C {lab_pin.sym} 1600 80 0 1 {name=l393 lab=VSS}
T {closed in reset, copy of MRET, above the trim string of the
pre-bias, so that only the upper part charges from OUT when
RESET falls and the switches' junctions stay at VSS} 1630 90 0 0 0.2 0.2 {}

T {Slope trim} -560 220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -540 300 0 0 {name=RTRIM8 w=1e-6 l=51.809e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} -540 270 0 0 {name=l400 lab=T8}
C {lab_pin.sym} -540 330 0 0 {name=l401 lab=T8H}
C {sg13g2_pr/rhigh.sym} -420 300 0 0 {name=RTRIMH8 w=1e-6 l=2.999e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 270 0 0 {name=l502 lab=T8H}
C {lab_pin.sym} -420 330 0 0 {name=l503 lab=T4}
T {8 x 7.36 kOhm, largest next to R_int} -510 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 420 0 0 {name=MTRIM3 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 390 0 0 {name=l402 lab=T8}
C {lab_pin.sym} -580 420 0 0 {name=l403 lab=G3}
C {lab_pin.sym} -540 450 0 0 {name=l404 lab=T4}
C {lab_pin.sym} -540 420 0 0 {name=l405 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 540 0 0 {name=MTRIMP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -540 510 0 0 {name=l406 lab=VDD}
C {lab_pin.sym} -580 540 0 0 {name=l407 lab=TRIM3}
C {lab_pin.sym} -540 570 0 0 {name=l408 lab=G3}
C {lab_pin.sym} -540 540 0 0 {name=l409 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 640 0 0 {name=MTRIMN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 610 0 0 {name=l410 lab=G3}
C {lab_pin.sym} -580 640 0 0 {name=l411 lab=TRIM3}
C {lab_pin.sym} -540 670 0 0 {name=l412 lab=VSS}
C {lab_pin.sym} -540 640 0 0 {name=l413 lab=VSS}
C {sg13g2_pr/rppd.sym} -280 300 0 0 {name=RTRIM4 w=1e-6 l=52.058e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} -280 270 0 0 {name=l414 lab=T4}
C {lab_pin.sym} -280 330 0 0 {name=l415 lab=T4H}
C {sg13g2_pr/rhigh.sym} -160 300 0 0 {name=RTRIMH4 w=1e-6 l=1.446e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 270 0 0 {name=l504 lab=T4H}
C {lab_pin.sym} -160 330 0 0 {name=l505 lab=T2}
T {4 x 7.36 kOhm} -250 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 420 0 0 {name=MTRIM2 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 390 0 0 {name=l416 lab=T4}
C {lab_pin.sym} -320 420 0 0 {name=l417 lab=G2}
C {lab_pin.sym} -280 450 0 0 {name=l418 lab=T2}
C {lab_pin.sym} -280 420 0 0 {name=l419 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 540 0 0 {name=MTRIMP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 510 0 0 {name=l420 lab=VDD}
C {lab_pin.sym} -320 540 0 0 {name=l421 lab=TRIM2}
C {lab_pin.sym} -280 570 0 0 {name=l422 lab=G2}
C {lab_pin.sym} -280 540 0 0 {name=l423 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 640 0 0 {name=MTRIMN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 610 0 0 {name=l424 lab=G2}
C {lab_pin.sym} -320 640 0 0 {name=l425 lab=TRIM2}
C {lab_pin.sym} -280 670 0 0 {name=l426 lab=VSS}
C {lab_pin.sym} -280 640 0 0 {name=l427 lab=VSS}
C {sg13g2_pr/rppd.sym} -20 300 0 0 {name=RTRIM2 w=1e-6 l=52.555e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 270 0 0 {name=l428 lab=T2}
C {lab_pin.sym} -20 330 0 0 {name=l429 lab=T2H}
C {sg13g2_pr/rhigh.sym} 100 300 0 0 {name=RTRIMH2A w=1e-6 l=1.445e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l506 lab=T2H}
C {lab_pin.sym} 100 330 0 0 {name=l507 lab=T1}
C {sg13g2_pr/rhigh.sym} 170 300 0 0 {name=RTRIMH2B w=1e-6 l=1.445e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 270 0 0 {name=l520 lab=T2H}
C {lab_pin.sym} 170 330 0 0 {name=l521 lab=T1}
T {two 1 um units in parallel, the
string's one width, 1148 Ohm
as the 2 um strip they replace} 60 380 0 0 0.2 0.2 {}
T {2 x 7.36 kOhm} 10 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 420 0 0 {name=MTRIM1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 390 0 0 {name=l430 lab=T2}
C {lab_pin.sym} -60 420 0 0 {name=l431 lab=G1}
C {lab_pin.sym} -20 450 0 0 {name=l432 lab=T1}
C {lab_pin.sym} -20 420 0 0 {name=l433 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 540 0 0 {name=MTRIMP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 510 0 0 {name=l434 lab=VDD}
C {lab_pin.sym} -60 540 0 0 {name=l435 lab=TRIM1}
C {lab_pin.sym} -20 570 0 0 {name=l436 lab=G1}
C {lab_pin.sym} -20 540 0 0 {name=l437 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 640 0 0 {name=MTRIMN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 610 0 0 {name=l438 lab=G1}
C {lab_pin.sym} -60 640 0 0 {name=l439 lab=TRIM1}
C {lab_pin.sym} -20 670 0 0 {name=l440 lab=VSS}
C {lab_pin.sym} -20 640 0 0 {name=l441 lab=VSS}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=RTRIM1 w=1e-6 l=26.143e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l442 lab=T1}
C {lab_pin.sym} 240 330 0 0 {name=l443 lab=T1H}
C {sg13g2_pr/rhigh.sym} 360 300 0 0 {name=RTRIMH1A w=1e-6 l=1.445e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 270 0 0 {name=l508 lab=T1H}
C {lab_pin.sym} 360 330 0 0 {name=l509 lab=RRET}
C {sg13g2_pr/rhigh.sym} 430 300 0 0 {name=RTRIMH1B w=1e-6 l=1.445e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 430 270 0 0 {name=l522 lab=T1H}
C {lab_pin.sym} 430 330 0 0 {name=l523 lab=RRET}
C {sg13g2_pr/rhigh.sym} 500 300 0 0 {name=RTRIMH1C w=1e-6 l=1.445e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l524 lab=T1H}
C {lab_pin.sym} 500 330 0 0 {name=l525 lab=RRET}
C {sg13g2_pr/rhigh.sym} 570 300 0 0 {name=RTRIMH1D w=1e-6 l=1.445e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 270 0 0 {name=l526 lab=T1H}
C {lab_pin.sym} 570 330 0 0 {name=l527 lab=RRET}
T {four 1 um units in parallel, the
string's one width, 574 Ohm
as the 4 um strip they replace} 400 380 0 0 0.2 0.2 {}
T {7.36 kOhm, 3% of R_int} 270 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 420 0 0 {name=MTRIM0 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 390 0 0 {name=l444 lab=T1}
C {lab_pin.sym} 200 420 0 0 {name=l445 lab=G0}
C {lab_pin.sym} 240 450 0 0 {name=l446 lab=RRET}
C {lab_pin.sym} 240 420 0 0 {name=l447 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 540 0 0 {name=MTRIMP0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 510 0 0 {name=l448 lab=VDD}
C {lab_pin.sym} 200 540 0 0 {name=l449 lab=TRIM0}
C {lab_pin.sym} 240 570 0 0 {name=l450 lab=G0}
C {lab_pin.sym} 240 540 0 0 {name=l451 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 640 0 0 {name=MTRIMN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 610 0 0 {name=l452 lab=G0}
C {lab_pin.sym} 200 640 0 0 {name=l453 lab=TRIM0}
C {lab_pin.sym} 240 670 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 240 640 0 0 {name=l455 lab=VSS}
T {60 um switches stay under 0.2% of R_int at ss, gate 1.08 V, source 0.12 V} -540 470 0 0 0.2 0.2 {}
T {A high TRIM bit opens its switch and adds its segment, so R_int is 0.79 + 0.03 x code.
Each segment is rppd with a 7.8% rhigh share, like the main resistor.} -540 690 0 0 0.2 0.2 {}
