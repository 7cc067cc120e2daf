v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier, class AB, PMOS input} 0 -1700 0 0 0.4 0.4 {}
T {first stage} 560 -240 0 0 0.3 0.3 {}
T {supply injection} 1560 -240 0 0 0.3 0.3 {}
T {pull-up mirror} 2560 -240 0 0 0.3 0.3 {}
T {boost down} 3060 -240 0 0 0.3 0.3 {}
T {boost up} 3760 -240 0 0 0.3 0.3 {}
T {output gates} 4560 -240 0 0 0.3 0.3 {}
T {output stage} 5560 -240 0 0 0.3 0.3 {}
T {PG stop} 6700 -240 0 0 0.3 0.3 {}
T {turns the pull-up and the boost up off
about 50 mV above the PG rest level} 6700 -200 0 0 0.2 0.2 {}
T {PG clamp} 8350 -240 0 0 0.3 0.3 {}
T {pulls PG down
above the stop} 8350 -200 0 0 0.2 0.2 {}
T {bleed} 8850 -240 0 0 0.3 0.3 {}
T {raises the pass device's
idle current} 8850 -200 0 0 0.2 0.2 {}
T {blanking hold down} 6760 560 0 0 0.3 0.3 {}
T {no fast-path pull-down for about
0.4 us after VOUT was high} 6760 600 0 0 0.2 0.2 {}
T {blanking hold up} 7760 560 0 0 0.3 0.3 {}
T {no fast-path pull-up for about
0.4 us after VOUT was low} 7760 600 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -1500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 -280 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -1180 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 0 -1120 0 0 {name=p4 lab=FB}
C {devices/opin.sym} 9500 -700 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} 9500 -540 0 0 {name=p6 lab=VOUT}
C {devices/ipin.sym} 0 -1300 0 0 {name=p7 lab=IB}
C {devices/ipin.sym} 0 -1000 0 0 {name=p8 lab=ENA}
C {devices/opin.sym} 9500 160 0 0 {name=p9 lab=VETO_DN}
C {devices/opin.sym} 9500 260 0 0 {name=p10 lab=VETO_UP}
N 0 -1000 100 -1000 {lab=ENA}
C {devices/lab_pin.sym} 100 -1000 0 1 {name=l1 sig_type=std_logic lab=ENA}
N 0 -1500 200 -1500 {lab=VIN}
N 200 -1500 950 -1500 {lab=VIN}
N 950 -1500 1550 -1500 {lab=VIN}
N 1550 -1500 1950 -1500 {lab=VIN}
N 1950 -1500 2350 -1500 {lab=VIN}
N 2350 -1500 2650 -1500 {lab=VIN}
N 2650 -1500 2850 -1500 {lab=VIN}
N 2850 -1500 3050 -1500 {lab=VIN}
N 3050 -1500 3250 -1500 {lab=VIN}
N 3250 -1500 3750 -1500 {lab=VIN}
N 3750 -1500 4250 -1500 {lab=VIN}
N 4250 -1500 5600 -1500 {lab=VIN}
N 5600 -1500 5850 -1500 {lab=VIN}
N 5850 -1500 6050 -1500 {lab=VIN}
N 6050 -1500 6740 -1500 {lab=VIN}
N 6740 -1500 6900 -1500 {lab=VIN}
N 6900 -1500 7050 -1500 {lab=VIN}
N 7050 -1500 7270 -1500 {lab=VIN}
N 7270 -1500 7500 -1500 {lab=VIN}
N 7500 -1500 7750 -1500 {lab=VIN}
N 7750 -1500 8050 -1500 {lab=VIN}
N 8050 -1500 8370 -1500 {lab=VIN}
N 8370 -1500 8870 -1500 {lab=VIN}
N 0 -280 600 -280 {lab=VSS}
N 600 -280 800 -280 {lab=VSS}
N 800 -280 1100 -280 {lab=VSS}
N 1100 -280 1300 -280 {lab=VSS}
N 1300 -280 1550 -280 {lab=VSS}
N 1550 -280 1950 -280 {lab=VSS}
N 1950 -280 2120 -280 {lab=VSS}
N 2120 -280 2350 -280 {lab=VSS}
N 2350 -280 2650 -280 {lab=VSS}
N 2650 -280 2850 -280 {lab=VSS}
N 2850 -280 3050 -280 {lab=VSS}
N 3050 -280 3250 -280 {lab=VSS}
N 3250 -280 3450 -280 {lab=VSS}
N 3450 -280 3750 -280 {lab=VSS}
N 3750 -280 3950 -280 {lab=VSS}
N 3950 -280 4250 -280 {lab=VSS}
N 4250 -280 5600 -280 {lab=VSS}
N 5600 -280 5850 -280 {lab=VSS}
N 5850 -280 6620 -280 {lab=VSS}
N 6620 -280 6740 -280 {lab=VSS}
N 6740 -280 7150 -280 {lab=VSS}
N 7150 -280 7370 -280 {lab=VSS}
N 7370 -280 8370 -280 {lab=VSS}
N 8370 -280 8570 -280 {lab=VSS}
N 8570 -280 8870 -280 {lab=VSS}
N 8870 -280 9070 -280 {lab=VSS}
N 0 -1300 160 -1300 {lab=IB}
N 160 -1300 200 -1300 {lab=IB}
N 200 -1300 910 -1300 {lab=IB}
N 910 -1300 1510 -1300 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -1450 0 0 {name=MBIASTOP w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -1360 0 0 {name=MBIAS w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference diode, two units in series:
at 1.03 uA it sets the gate of a unit
at 2 uA, for half the current} 240 -1430 0 0 0.2 0.2 {}
N 200 -1500 200 -1490 {lab=VIN}
N 200 -1490 200 -1480 {lab=VIN}
N 200 -1450 210 -1450 {lab=VIN}
N 210 -1490 210 -1450 {lab=VIN}
N 200 -1490 210 -1490 {lab=VIN}
N 200 -1420 200 -1390 {lab=BIAS_MID}
C {devices/lab_wire.sym} 200 -1405 0 1 {name=l41 sig_type=std_logic lab=BIAS_MID}
N 200 -1360 220 -1360 {lab=VIN}
N 220 -1490 220 -1360 {lab=VIN}
N 210 -1490 220 -1490 {lab=VIN}
N 160 -1450 160 -1360 {lab=IB}
N 160 -1360 160 -1300 {lab=IB}
N 200 -1330 200 -1300 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 930 -1420 0 0 {name=MTAIL w=40u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA, wide to keep
0.25 V of headroom
at slow_cold} 970 -1380 0 0 0.2 0.2 {}
N 950 -1500 950 -1460 {lab=VIN}
N 950 -1460 950 -1450 {lab=VIN}
N 950 -1420 960 -1420 {lab=VIN}
N 960 -1460 960 -1420 {lab=VIN}
N 950 -1460 960 -1460 {lab=VIN}
N 910 -1420 910 -1300 {lab=IB}
N 950 -1390 950 -1240 {lab=TAIL}
N 600 -1240 950 -1240 {lab=TAIL}
N 950 -1240 1300 -1240 {lab=TAIL}
C {devices/lab_wire.sym} 780 -1240 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -1180 0 0 {name=MINREF w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MINFB} 700 -1180 0 0 0.2 0.2 {}
N 0 -1180 560 -1180 {lab=VREF}
N 600 -1240 600 -1220 {lab=TAIL}
N 600 -1220 600 -1210 {lab=TAIL}
N 600 -1180 610 -1180 {lab=TAIL}
N 610 -1220 610 -1180 {lab=TAIL}
N 600 -1220 610 -1220 {lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -1180 0 0 {name=MINFB w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion,
source-gate under
0.85 V at slow_cold} 1400 -1200 0 0 0.2 0.2 {}
N 0 -1120 1220 -1120 {lab=FB}
N 1220 -1120 1220 -1180 {lab=FB}
N 1220 -1180 1260 -1180 {lab=FB}
N 1300 -1240 1300 -1220 {lab=TAIL}
N 1300 -1220 1300 -1210 {lab=TAIL}
N 1300 -1180 1310 -1180 {lab=TAIL}
N 1310 -1220 1310 -1180 {lab=TAIL}
N 1300 -1220 1310 -1220 {lab=TAIL}
N 600 -1150 600 -760 {lab=DRAIN_REF}
N 600 -760 600 -560 {lab=DRAIN_REF}
N 600 -560 600 -460 {lab=DRAIN_REF}
N 600 -460 600 -430 {lab=DRAIN_REF}
N 1300 -1150 1300 -720 {lab=DRAIN_FB}
N 1300 -720 1300 -520 {lab=DRAIN_FB}
N 1300 -520 1300 -460 {lab=DRAIN_FB}
N 1300 -460 1300 -430 {lab=DRAIN_FB}
N 600 -760 2780 -760 {lab=DRAIN_REF}
N 2780 -760 3140 -760 {lab=DRAIN_REF}
N 3140 -760 4660 -760 {lab=DRAIN_REF}
N 4660 -760 5100 -760 {lab=DRAIN_REF}
C {devices/lab_wire.sym} 1460 -760 0 0 {name=l3 sig_type=std_logic lab=DRAIN_REF}
N 1300 -720 2960 -720 {lab=DRAIN_FB}
N 2960 -720 3650 -720 {lab=DRAIN_FB}
N 3650 -720 4500 -720 {lab=DRAIN_FB}
N 4500 -720 4700 -720 {lab=DRAIN_FB}
N 4700 -720 4900 -720 {lab=DRAIN_FB}
N 4900 -720 5140 -720 {lab=DRAIN_FB}
C {devices/lab_wire.sym} 1460 -720 0 0 {name=l4 sig_type=std_logic lab=DRAIN_FB}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -400 0 0 {name=MDIODEREF w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four units
of 8u/4u} 620 -360 0 0 0.2 0.2 {}
N 560 -400 520 -400 {lab=DRAIN_REF}
N 520 -460 520 -400 {lab=DRAIN_REF}
N 520 -460 600 -460 {lab=DRAIN_REF}
N 600 -460 800 -460 {lab=DRAIN_REF}
N 600 -370 600 -360 {lab=VSS}
N 600 -360 600 -280 {lab=VSS}
N 600 -400 610 -400 {lab=VSS}
N 610 -400 610 -360 {lab=VSS}
N 600 -360 610 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -400 0 1 {name=MCROSSREF w=24u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {three units,
ratio 0.75} 820 -360 0 0 0.2 0.2 {}
N 800 -460 800 -430 {lab=DRAIN_REF}
N 880 -520 880 -400 {lab=DRAIN_FB}
N 840 -400 880 -400 {lab=DRAIN_FB}
N 880 -520 1300 -520 {lab=DRAIN_FB}
N 800 -370 800 -360 {lab=VSS}
N 800 -360 800 -280 {lab=VSS}
N 800 -400 790 -400 {lab=VSS}
N 790 -400 790 -360 {lab=VSS}
N 790 -360 800 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -400 0 0 {name=MCROSSFB w=24u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {three units, ratio
0.75 against the
diode, never 1} 1120 -360 0 0 0.2 0.2 {}
N 1100 -460 1100 -430 {lab=DRAIN_FB}
N 1020 -560 1020 -400 {lab=DRAIN_REF}
N 1020 -400 1060 -400 {lab=DRAIN_REF}
N 600 -560 1020 -560 {lab=DRAIN_REF}
N 1100 -460 1300 -460 {lab=DRAIN_FB}
N 1100 -370 1100 -360 {lab=VSS}
N 1100 -360 1100 -280 {lab=VSS}
N 1100 -400 1110 -400 {lab=VSS}
N 1110 -400 1110 -360 {lab=VSS}
N 1100 -360 1110 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -400 0 1 {name=MDIODEFB w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four units
of 8u/4u} 1320 -360 0 0 0.2 0.2 {}
N 1340 -400 1380 -400 {lab=DRAIN_FB}
N 1380 -460 1380 -400 {lab=DRAIN_FB}
N 1300 -460 1380 -460 {lab=DRAIN_FB}
N 1300 -370 1300 -360 {lab=VSS}
N 1300 -360 1300 -280 {lab=VSS}
N 1300 -400 1290 -400 {lab=VSS}
N 1290 -400 1290 -360 {lab=VSS}
N 1290 -360 1300 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 -1420 0 0 {name=MSINKREFERENCE w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.25 uA} 1570 -1380 0 0 0.2 0.2 {}
N 1550 -1500 1550 -1460 {lab=VIN}
N 1550 -1460 1550 -1450 {lab=VIN}
N 1550 -1420 1560 -1420 {lab=VIN}
N 1560 -1460 1560 -1420 {lab=VIN}
N 1550 -1460 1560 -1460 {lab=VIN}
N 1510 -1420 1510 -1300 {lab=IB}
N 1550 -1390 1550 -460 {lab=SINK_BIAS}
N 1550 -460 1550 -430 {lab=SINK_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 -400 0 1 {name=MSINKDIODE w=4u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {two units} 1480 -360 0 0 0.2 0.2 {}
N 1590 -400 1650 -400 {lab=SINK_BIAS}
N 1650 -400 1910 -400 {lab=SINK_BIAS}
N 1650 -460 1650 -400 {lab=SINK_BIAS}
N 1550 -460 1650 -460 {lab=SINK_BIAS}
C {devices/lab_wire.sym} 1830 -400 0 0 {name=l5 sig_type=std_logic lab=SINK_BIAS}
N 1550 -370 1550 -360 {lab=VSS}
N 1550 -360 1550 -280 {lab=VSS}
N 1550 -400 1540 -400 {lab=VSS}
N 1540 -400 1540 -360 {lab=VSS}
N 1540 -360 1550 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 -1420 0 0 {name=MINJECTDIODE w=4u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two units} 1970 -1380 0 0 0.2 0.2 {}
N 1950 -1500 1950 -1460 {lab=VIN}
N 1950 -1460 1950 -1450 {lab=VIN}
N 1950 -1420 1960 -1420 {lab=VIN}
N 1960 -1460 1960 -1420 {lab=VIN}
N 1950 -1460 1960 -1460 {lab=VIN}
N 1910 -1420 1910 -1300 {lab=INJECT_BIAS}
N 1910 -1300 1950 -1300 {lab=INJECT_BIAS}
N 1950 -1300 2310 -1300 {lab=INJECT_BIAS}
C {devices/lab_wire.sym} 2110 -1300 0 0 {name=l6 sig_type=std_logic lab=INJECT_BIAS}
N 1950 -1390 1950 -1300 {lab=INJECT_BIAS}
N 1950 -1300 1950 -660 {lab=INJECT_BIAS}
N 1950 -660 1950 -430 {lab=INJECT_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1930 -400 0 0 {name=MINJECTSINK w=4u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {two units, 0.25 uA} 1970 -360 0 0 0.2 0.2 {}
N 1950 -370 1950 -360 {lab=VSS}
N 1950 -360 1950 -280 {lab=VSS}
N 1950 -400 1960 -400 {lab=VSS}
N 1960 -400 1960 -360 {lab=VSS}
N 1950 -360 1960 -360 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2120 -600 0 0 {name=CINJECT model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X}
T {2.3 pF, pole of the diode
near 400 kHz at tt; 2.0 and
2.8 pF gave less at 10 kHz} 2135 -560 0 0 0.2 0.2 {}
N 1950 -660 2120 -660 {lab=INJECT_BIAS}
N 2120 -660 2120 -630 {lab=INJECT_BIAS}
N 2120 -570 2120 -280 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2330 -1420 0 0 {name=MINJECT w=32u l=4u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sixteen units, 2 uA} 2370 -1380 0 0 0.2 0.2 {}
N 2350 -1500 2350 -1460 {lab=VIN}
N 2350 -1460 2350 -1450 {lab=VIN}
N 2350 -1420 2360 -1420 {lab=VIN}
N 2360 -1460 2360 -1420 {lab=VIN}
N 2350 -1460 2360 -1460 {lab=VIN}
N 2310 -1420 2310 -1300 {lab=INJECT_BIAS}
N 2350 -1390 2350 -460 {lab=INJECT_COPY}
N 2350 -460 2350 -430 {lab=INJECT_COPY}
C {sg13g2_pr/sg13_hv_nmos.sym} 2370 -400 0 1 {name=MINJECTCOPYDIODE w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2390 -400 2480 -400 {lab=INJECT_COPY}
N 2480 -400 2610 -400 {lab=INJECT_COPY}
N 2480 -460 2480 -400 {lab=INJECT_COPY}
N 2350 -460 2480 -460 {lab=INJECT_COPY}
C {devices/lab_wire.sym} 2600 -400 0 0 {name=l7 sig_type=std_logic lab=INJECT_COPY}
N 2350 -370 2350 -360 {lab=VSS}
N 2350 -360 2350 -280 {lab=VSS}
N 2350 -400 2340 -400 {lab=VSS}
N 2340 -400 2340 -360 {lab=VSS}
N 2340 -360 2350 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2630 -1420 0 0 {name=MINJECTRETURN w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA, returns the
DC of the injection} 2670 -1380 0 0 0.2 0.2 {}
N 2650 -1500 2650 -1460 {lab=VIN}
N 2650 -1460 2650 -1450 {lab=VIN}
N 2650 -1420 2660 -1420 {lab=VIN}
N 2660 -1460 2660 -1420 {lab=VIN}
N 2650 -1460 2660 -1460 {lab=VIN}
N 2610 -1420 2590 -1420 {lab=IB}
C {devices/lab_pin.sym} 2590 -1420 0 0 {name=l8 sig_type=std_logic lab=IB}
N 2650 -1390 2650 -1040 {lab=PULLUP_BIAS}
N 2650 -1040 2650 -430 {lab=PULLUP_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2630 -400 0 0 {name=MINJECTMIRROR w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {passes the injected
current on to MPULLUP} 2670 -360 0 0 0.2 0.2 {}
N 2650 -370 2650 -360 {lab=VSS}
N 2650 -360 2650 -280 {lab=VSS}
N 2650 -400 2660 -400 {lab=VSS}
N 2660 -400 2660 -360 {lab=VSS}
N 2650 -360 2660 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2830 -1420 0 0 {name=MPULLUPDIODE w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same size
as MPULLUP} 2870 -1380 0 0 0.2 0.2 {}
N 2850 -1500 2850 -1460 {lab=VIN}
N 2850 -1460 2850 -1450 {lab=VIN}
N 2850 -1420 2860 -1420 {lab=VIN}
N 2860 -1460 2860 -1420 {lab=VIN}
N 2850 -1460 2860 -1460 {lab=VIN}
N 2810 -1420 2810 -1040 {lab=PULLUP_BIAS}
N 2850 -1390 2850 -1040 {lab=PULLUP_BIAS}
N 2850 -1040 2850 -430 {lab=PULLUP_BIAS}
N 2650 -1040 2810 -1040 {lab=PULLUP_BIAS}
N 2810 -1040 2850 -1040 {lab=PULLUP_BIAS}
N 2850 -1040 3710 -1040 {lab=PULLUP_BIAS}
N 3710 -1040 4500 -1040 {lab=PULLUP_BIAS}
N 4500 -1040 5300 -1040 {lab=PULLUP_BIAS}
C {devices/lab_wire.sym} 3000 -1040 0 0 {name=l9 sig_type=std_logic lab=PULLUP_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2830 -400 0 0 {name=MMIRROR w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit,
0.7 uA at rest} 2870 -360 0 0 0.2 0.2 {}
N 2780 -760 2780 -400 {lab=DRAIN_REF}
N 2780 -400 2810 -400 {lab=DRAIN_REF}
N 2850 -370 2850 -360 {lab=VSS}
N 2850 -360 2850 -280 {lab=VSS}
N 2850 -400 2860 -400 {lab=VSS}
N 2860 -400 2860 -360 {lab=VSS}
N 2850 -360 2860 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3030 -1420 0 0 {name=MCOPYDOWNDIODE w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3050 -1500 3050 -1460 {lab=VIN}
N 3050 -1460 3050 -1450 {lab=VIN}
N 3050 -1420 3060 -1420 {lab=VIN}
N 3060 -1460 3060 -1420 {lab=VIN}
N 3050 -1460 3060 -1460 {lab=VIN}
N 3010 -1420 3010 -1300 {lab=COPY_DOWN}
N 3010 -1300 3050 -1300 {lab=COPY_DOWN}
N 3050 -1300 3210 -1300 {lab=COPY_DOWN}
C {devices/lab_wire.sym} 3180 -1300 0 0 {name=l10 sig_type=std_logic lab=COPY_DOWN}
N 3050 -1390 3050 -1300 {lab=COPY_DOWN}
N 3050 -1300 3050 -430 {lab=COPY_DOWN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3030 -400 0 0 {name=MSENSEDOWN w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit of
the FB diode} 3070 -360 0 0 0.2 0.2 {}
N 2960 -720 2960 -400 {lab=DRAIN_FB}
N 2960 -400 3010 -400 {lab=DRAIN_FB}
N 3050 -370 3050 -360 {lab=VSS}
N 3050 -360 3050 -280 {lab=VSS}
N 3050 -400 3060 -400 {lab=VSS}
N 3060 -400 3060 -360 {lab=VSS}
N 3050 -360 3060 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3230 -1420 0 0 {name=MCOPYDOWN w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3250 -1500 3250 -1460 {lab=VIN}
N 3250 -1460 3250 -1450 {lab=VIN}
N 3250 -1420 3260 -1420 {lab=VIN}
N 3260 -1460 3260 -1420 {lab=VIN}
N 3250 -1460 3260 -1460 {lab=VIN}
N 3210 -1420 3210 -1300 {lab=COPY_DOWN}
N 3250 -1390 3250 -490 {lab=REM_DOWN}
N 3250 -490 3250 -430 {lab=REM_DOWN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3230 -400 0 0 {name=MSUBTRACTDOWN w=16u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {two units of the
REF diode, sets
the dead band} 3270 -360 0 0 0.2 0.2 {}
N 3140 -760 3140 -400 {lab=DRAIN_REF}
N 3140 -400 3210 -400 {lab=DRAIN_REF}
N 3250 -370 3250 -360 {lab=VSS}
N 3250 -360 3250 -280 {lab=VSS}
N 3250 -400 3260 -400 {lab=VSS}
N 3260 -400 3260 -360 {lab=VSS}
N 3250 -360 3260 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3470 -400 0 1 {name=MREMDOWNDIODE w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3450 -430 3450 -490 {lab=REM_DOWN}
N 3490 -400 3580 -400 {lab=REM_DOWN}
N 3580 -490 3580 -400 {lab=REM_DOWN}
N 3250 -490 3450 -490 {lab=REM_DOWN}
N 3450 -490 3580 -490 {lab=REM_DOWN}
N 3580 -490 5760 -490 {lab=REM_DOWN}
C {devices/lab_wire.sym} 3420 -490 0 0 {name=l11 sig_type=std_logic lab=REM_DOWN}
N 3450 -370 3450 -360 {lab=VSS}
N 3450 -360 3450 -280 {lab=VSS}
N 3450 -400 3440 -400 {lab=VSS}
N 3440 -400 3440 -360 {lab=VSS}
N 3440 -360 3450 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3730 -1420 0 0 {name=MCOPYUP w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit of
the REF diode} 3770 -1380 0 0 0.2 0.2 {}
N 3750 -1500 3750 -1460 {lab=VIN}
N 3750 -1460 3750 -1450 {lab=VIN}
N 3750 -1420 3760 -1420 {lab=VIN}
N 3760 -1460 3760 -1420 {lab=VIN}
N 3750 -1460 3760 -1460 {lab=VIN}
N 3710 -1420 3710 -1040 {lab=PULLUP_BIAS}
N 3750 -1390 3750 -460 {lab=REM_UP}
N 3750 -460 3750 -430 {lab=REM_UP}
C {sg13g2_pr/sg13_hv_nmos.sym} 3730 -400 0 0 {name=MSUBTRACTUP w=36u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4.5 units of
the FB diode} 3770 -360 0 0 0.2 0.2 {}
N 3650 -720 3650 -400 {lab=DRAIN_FB}
N 3650 -400 3710 -400 {lab=DRAIN_FB}
N 3750 -370 3750 -360 {lab=VSS}
N 3750 -360 3750 -280 {lab=VSS}
N 3750 -400 3760 -400 {lab=VSS}
N 3760 -400 3760 -360 {lab=VSS}
N 3750 -360 3760 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3970 -400 0 1 {name=MREMUPDIODE w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3950 -430 3950 -460 {lab=REM_UP}
N 3750 -460 3950 -460 {lab=REM_UP}
N 3950 -460 4060 -460 {lab=REM_UP}
N 4060 -460 4060 -400 {lab=REM_UP}
N 3990 -400 4060 -400 {lab=REM_UP}
N 4060 -400 4210 -400 {lab=REM_UP}
C {devices/lab_wire.sym} 3880 -460 0 0 {name=l12 sig_type=std_logic lab=REM_UP}
N 3950 -370 3950 -360 {lab=VSS}
N 3950 -360 3950 -280 {lab=VSS}
N 3950 -400 3940 -400 {lab=VSS}
N 3940 -400 3940 -360 {lab=VSS}
N 3940 -360 3950 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4230 -400 0 0 {name=MBOOSTUPMIRROR w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4250 -370 4250 -360 {lab=VSS}
N 4250 -360 4250 -280 {lab=VSS}
N 4250 -400 4260 -400 {lab=VSS}
N 4260 -400 4260 -360 {lab=VSS}
N 4250 -360 4260 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4230 -1420 0 0 {name=MBOOSTUPDIODE w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4250 -1500 4250 -1460 {lab=VIN}
N 4250 -1460 4250 -1450 {lab=VIN}
N 4250 -1420 4260 -1420 {lab=VIN}
N 4260 -1460 4260 -1420 {lab=VIN}
N 4250 -1460 4260 -1460 {lab=VIN}
N 4210 -1420 4210 -1300 {lab=BOOST_UP_BIAS}
N 4210 -1300 4250 -1300 {lab=BOOST_UP_BIAS}
N 4250 -1300 5810 -1300 {lab=BOOST_UP_BIAS}
N 5810 -1420 5810 -1300 {lab=BOOST_UP_BIAS}
C {devices/lab_wire.sym} 4440 -1300 0 0 {name=l13 sig_type=std_logic lab=BOOST_UP_BIAS}
N 4250 -1390 4250 -1300 {lab=BOOST_UP_BIAS}
N 4250 -1300 4250 -430 {lab=BOOST_UP_BIAS}
C {sg13g2_pr/rhigh.sym} 4500 -980 0 0 {name=RPULLUP w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RPULLUP rhigh
w=0.5e-6 l=100e-6
about 300 kohm, gate
follows its mirror
below 0.5 MHz} 4520 -1010 0 0 0.2 0.2 {}
N 4500 -1040 4500 -1010 {lab=PULLUP_BIAS}
N 4500 -950 4500 -900 {lab=PULLUP_GATE}
N 4500 -900 4700 -900 {lab=PULLUP_GATE}
N 4700 -900 5520 -900 {lab=PULLUP_GATE}
N 5520 -1420 5520 -900 {lab=PULLUP_GATE}
N 5520 -1420 5560 -1420 {lab=PULLUP_GATE}
C {devices/lab_wire.sym} 5460 -900 0 0 {name=l14 sig_type=std_logic lab=PULLUP_GATE}
C {devices/lab_wire.sym} 4440 -1040 0 0 {name=l19 sig_type=std_logic lab=PULLUP_BIAS}
C {devices/lab_wire.sym} 4440 -760 0 0 {name=l20 sig_type=std_logic lab=DRAIN_REF}
C {devices/lab_wire.sym} 4440 -720 0 0 {name=l21 sig_type=std_logic lab=DRAIN_FB}
C {sg13g2_pr/cap_cmim.sym} 4500 -820 2 1 {name=CPULLUP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, large against
the pull-up gate} 4290 -850 0 0 0.2 0.2 {}
N 4500 -900 4500 -850 {lab=PULLUP_GATE}
N 4500 -790 4500 -720 {lab=DRAIN_FB}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 -820 0 0 {name=MJOINLOW1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {adaptive switch: on
once DRAIN_FB falls a
threshold below
DRAIN_REF} 4800 -860 0 0 0.2 0.2 {}
N 4700 -900 4700 -850 {lab=PULLUP_GATE}
N 4700 -790 4700 -720 {lab=DRAIN_FB}
N 4660 -820 4660 -760 {lab=DRAIN_REF}
N 4700 -820 4710 -820 {lab=VSS}
N 4710 -820 4710 -870 {lab=VSS}
C {devices/lab_pin.sym} 4710 -870 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 4900 -640 0 0 {name=RPULLDOWN w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RPULLDOWN rhigh
w=0.5e-6 l=68e-6
about 200 kohm,
releases the gate
within 1 us} 4920 -670 0 0 0.2 0.2 {}
N 4900 -720 4900 -670 {lab=DRAIN_FB}
N 4900 -610 4900 -560 {lab=PULLDOWN_GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 -640 2 1 {name=MJOINLOW2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {joins both output
gates near VSS,
pull-down off} 5160 -540 0 0 0.2 0.2 {}
N 5140 -720 5140 -670 {lab=DRAIN_FB}
N 5140 -610 5140 -560 {lab=PULLDOWN_GATE}
N 5100 -760 5100 -640 {lab=DRAIN_REF}
N 5140 -640 5150 -640 {lab=VSS}
N 5150 -640 5150 -590 {lab=VSS}
C {devices/lab_pin.sym} 5150 -590 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5300 -990 0 0 {name=CPULLDOWN model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
T {2.6 pF against
1.4 pF of gate} 5315 -950 0 0 0.2 0.2 {}
N 5300 -1040 5300 -1020 {lab=PULLUP_BIAS}
N 5300 -960 5300 -560 {lab=PULLDOWN_GATE}
N 4900 -560 5140 -560 {lab=PULLDOWN_GATE}
N 5140 -560 5300 -560 {lab=PULLDOWN_GATE}
N 5300 -560 5520 -560 {lab=PULLDOWN_GATE}
N 5520 -560 5520 -400 {lab=PULLDOWN_GATE}
N 5520 -400 5560 -400 {lab=PULLDOWN_GATE}
C {devices/lab_wire.sym} 5480 -560 0 0 {name=l17 sig_type=std_logic lab=PULLDOWN_GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -1420 0 0 {name=MPULLUP w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {saturated up to
VIN - 0.25 V at 0.7 uA} 5620 -1380 0 0 0.2 0.2 {}
N 5600 -1500 5600 -1460 {lab=VIN}
N 5600 -1460 5600 -1450 {lab=VIN}
N 5600 -1420 5610 -1420 {lab=VIN}
N 5610 -1460 5610 -1420 {lab=VIN}
N 5600 -1460 5610 -1460 {lab=VIN}
N 5600 -1390 5600 -700 {lab=PG}
N 5600 -700 5600 -430 {lab=PG}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 -400 0 0 {name=MPULLDOWN w=32u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long for output resistance
with PG at 0.22 V, slow_hot} 5620 -360 0 0 0.2 0.2 {}
N 5600 -370 5600 -360 {lab=VSS}
N 5600 -360 5600 -280 {lab=VSS}
N 5600 -400 5610 -400 {lab=VSS}
N 5610 -400 5610 -360 {lab=VSS}
N 5600 -360 5610 -360 {lab=VSS}
N 5600 -700 5850 -700 {lab=PG}
N 5850 -700 6050 -700 {lab=PG}
N 6050 -700 6250 -700 {lab=PG}
N 6250 -700 6450 -700 {lab=PG}
N 6450 -700 7340 -700 {lab=PG}
N 7340 -700 8570 -700 {lab=PG}
N 8570 -700 9500 -700 {lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 5830 -1420 0 0 {name=MBOOSTUP w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 times again,
40 in all} 5870 -1380 0 0 0.2 0.2 {}
N 5850 -1500 5850 -1460 {lab=VIN}
N 5850 -1460 5850 -1450 {lab=VIN}
N 5850 -1420 5860 -1420 {lab=VIN}
N 5860 -1460 5860 -1420 {lab=VIN}
N 5850 -1460 5860 -1460 {lab=VIN}
N 5850 -1390 5850 -700 {lab=PG}
C {sg13g2_pr/sg13_hv_nmos.sym} 5830 -400 0 0 {name=MBOOSTDOWN w=8u l=1u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 times the remainder,
about 20 uA at full error} 5870 -360 0 0 0.2 0.2 {}
N 5760 -490 5760 -400 {lab=REM_DOWN}
N 5760 -400 5810 -400 {lab=REM_DOWN}
N 5850 -700 5850 -430 {lab=PG}
N 5850 -370 5850 -360 {lab=VSS}
N 5850 -360 5850 -280 {lab=VSS}
N 5850 -400 5860 -400 {lab=VSS}
N 5860 -400 5860 -360 {lab=VSS}
N 5850 -360 5860 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6030 -1420 0 0 {name=MCLAMP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the pass device
off while ENA is low} 6070 -1380 0 0 0.2 0.2 {}
N 6050 -1500 6050 -1460 {lab=VIN}
N 6050 -1460 6050 -1450 {lab=VIN}
N 6050 -1420 6060 -1420 {lab=VIN}
N 6060 -1460 6060 -1420 {lab=VIN}
N 6050 -1460 6060 -1460 {lab=VIN}
N 6010 -1420 5990 -1420 {lab=ENA}
C {devices/lab_pin.sym} 5990 -1420 0 0 {name=l18 sig_type=std_logic lab=ENA}
N 6050 -1390 6050 -700 {lab=PG}
C {sg13g2_pr/cap_cmim.sym} 6250 -620 0 0 {name=CMILLER1 model=cap_cmim w=66.5e-6 l=70e-6 m=1 spiceprefix=X}
T {two of 7.0 pF, PG dominant;
66.5 um wide: 41 dB PSRR at
10 kHz at slow_hot} 6265 -580 0 0 0.2 0.2 {}
N 6250 -700 6250 -650 {lab=PG}
N 6250 -590 6250 -540 {lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 6450 -620 0 0 {name=CMILLER2 model=cap_cmim w=66.5e-6 l=70e-6 m=1 spiceprefix=X}
N 6450 -700 6450 -650 {lab=PG}
N 6450 -590 6450 -540 {lab=VOUT}
N 6250 -540 6450 -540 {lab=VOUT}
N 6450 -540 9070 -540 {lab=VOUT}
N 9070 -540 9500 -540 {lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 6720 -1420 0 0 {name=MREPLICA w=40u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass-device replica
diode, 40 um at L 0.45} 6760 -1380 0 0 0.2 0.2 {}
N 6740 -1500 6740 -1460 {lab=VIN}
N 6740 -1460 6740 -1450 {lab=VIN}
N 6740 -1420 6750 -1420 {lab=VIN}
N 6750 -1460 6750 -1420 {lab=VIN}
N 6740 -1460 6750 -1460 {lab=VIN}
N 6700 -1420 6700 -1340 {lab=VSTOP}
N 6700 -1340 6740 -1340 {lab=VSTOP}
N 6740 -1390 6740 -1340 {lab=VSTOP}
N 6740 -1340 6740 -1200 {lab=VSTOP}
N 6740 -1200 6740 -900 {lab=VSTOP}
N 6740 -900 6740 -430 {lab=VSTOP}
C {sg13g2_pr/cap_cmim.sym} 6900 -1250 2 1 {name=CSTOP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {holds VSTOP} 6915 -1210 0 0 0.2 0.2 {}
N 6900 -1500 6900 -1280 {lab=VIN}
N 6900 -1220 6900 -1200 {lab=VSTOP}
N 6740 -1200 6900 -1200 {lab=VSTOP}
C {devices/lab_wire.sym} 6880 -1200 0 0 {name=l22 sig_type=std_logic lab=VSTOP}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 -400 0 0 {name=MREPLICASINK w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {60 nA, sets
the stop level} 6760 -360 0 0 0.2 0.2 {}
N 6700 -400 6680 -400 {lab=SINK_BIAS}
C {devices/lab_pin.sym} 6680 -400 0 0 {name=l23 sig_type=std_logic lab=SINK_BIAS}
N 6740 -370 6740 -360 {lab=VSS}
N 6740 -360 6740 -280 {lab=VSS}
N 6740 -400 6750 -400 {lab=VSS}
N 6750 -400 6750 -360 {lab=VSS}
N 6740 -360 6750 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7030 -900 0 0 {name=MSTOPREF w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6740 -900 7010 -900 {lab=VSTOP}
N 7050 -1500 7050 -930 {lab=VIN}
N 7050 -900 7060 -900 {lab=VSS}
N 7060 -900 7060 -950 {lab=VSS}
C {devices/lab_pin.sym} 7060 -950 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7290 -900 0 1 {name=MSTOPPG w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS pair,
PG against VSTOP} 7370 -880 0 0 0.2 0.2 {}
N 7310 -900 7340 -900 {lab=PG}
N 7340 -900 7340 -700 {lab=PG}
N 7270 -900 7260 -900 {lab=VSS}
N 7260 -900 7260 -950 {lab=VSS}
C {devices/lab_pin.sym} 7260 -950 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 7050 -870 7050 -840 {lab=STOP_TAIL}
N 7270 -870 7270 -840 {lab=STOP_TAIL}
N 7050 -840 7150 -840 {lab=STOP_TAIL}
N 7150 -840 7270 -840 {lab=STOP_TAIL}
N 7150 -840 7150 -460 {lab=STOP_TAIL}
N 7150 -460 7150 -430 {lab=STOP_TAIL}
C {devices/lab_wire.sym} 7140 -840 0 0 {name=l26 sig_type=std_logic lab=STOP_TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 7130 -400 0 0 {name=MSTOPTAIL w=16u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {comparator tail,
four sink units (1 uA)} 7170 -360 0 0 0.2 0.2 {}
N 7110 -400 7090 -400 {lab=SINK_BIAS}
C {devices/lab_pin.sym} 7090 -400 0 0 {name=l27 sig_type=std_logic lab=SINK_BIAS}
N 7150 -370 7150 -360 {lab=VSS}
N 7150 -360 7150 -280 {lab=VSS}
N 7150 -400 7160 -400 {lab=VSS}
N 7160 -400 7160 -360 {lab=VSS}
N 7150 -360 7160 -360 {lab=VSS}
N 7150 -460 7370 -460 {lab=STOP_TAIL}
N 7370 -460 7370 -430 {lab=STOP_TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 7390 -400 0 1 {name=MSTOPFAST w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half the REM_UP diode's
current joins the tail while
the boost is on, so the stop
acts in tens of ns; off at rest} 7440 -370 0 0 0.2 0.2 {}
N 7410 -400 7440 -400 {lab=REM_UP}
C {devices/lab_pin.sym} 7440 -400 0 1 {name=l40 sig_type=std_logic lab=REM_UP}
N 7370 -370 7370 -350 {lab=VSS}
N 7370 -350 7370 -280 {lab=VSS}
N 7370 -400 7360 -400 {lab=VSS}
N 7360 -400 7360 -350 {lab=VSS}
N 7360 -350 7370 -350 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7250 -1420 0 0 {name=MSTOPDIODE w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7270 -1500 7270 -1460 {lab=VIN}
N 7270 -1460 7270 -1450 {lab=VIN}
N 7270 -1420 7280 -1420 {lab=VIN}
N 7280 -1460 7280 -1420 {lab=VIN}
N 7270 -1460 7280 -1460 {lab=VIN}
N 7230 -1420 7230 -1200 {lab=STOP_DIODE}
N 7230 -1200 7270 -1200 {lab=STOP_DIODE}
N 7270 -1390 7270 -1200 {lab=STOP_DIODE}
N 7270 -1200 7270 -930 {lab=STOP_DIODE}
C {sg13g2_pr/sg13_hv_pmos.sym} 7480 -1420 0 0 {name=MSTOPOFFSET w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5 uA offset,
nothing passes
at rest} 7520 -1380 0 0 0.2 0.2 {}
N 7500 -1500 7500 -1460 {lab=VIN}
N 7500 -1460 7500 -1450 {lab=VIN}
N 7500 -1420 7510 -1420 {lab=VIN}
N 7510 -1460 7510 -1420 {lab=VIN}
N 7500 -1460 7510 -1460 {lab=VIN}
N 7460 -1420 7440 -1420 {lab=IB}
C {devices/lab_pin.sym} 7440 -1420 0 0 {name=l28 sig_type=std_logic lab=IB}
N 7500 -1390 7500 -1200 {lab=STOP_DIODE}
N 7270 -1200 7500 -1200 {lab=STOP_DIODE}
N 7500 -1200 7710 -1200 {lab=STOP_DIODE}
N 7710 -1200 8010 -1200 {lab=STOP_DIODE}
N 8010 -1200 8330 -1200 {lab=STOP_DIODE}
C {devices/lab_wire.sym} 7680 -1200 0 0 {name=l29 sig_type=std_logic lab=STOP_DIODE}
C {sg13g2_pr/sg13_hv_pmos.sym} 7730 -1420 0 0 {name=MSTOPGATE w=16u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {turns the pull-up
off above the stop} 7770 -1380 0 0 0.2 0.2 {}
N 7750 -1500 7750 -1460 {lab=VIN}
N 7750 -1460 7750 -1450 {lab=VIN}
N 7750 -1420 7760 -1420 {lab=VIN}
N 7760 -1460 7760 -1420 {lab=VIN}
N 7750 -1460 7760 -1460 {lab=VIN}
N 7710 -1420 7710 -1200 {lab=STOP_DIODE}
N 7750 -1390 7750 -1260 {lab=PULLUP_GATE}
N 7750 -1260 7810 -1260 {lab=PULLUP_GATE}
C {devices/lab_pin.sym} 7810 -1260 0 1 {name=l30 sig_type=std_logic lab=PULLUP_GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 8030 -1420 0 0 {name=MSTOPBOOST w=16u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {turns the boost up
off above the stop} 8070 -1380 0 0 0.2 0.2 {}
N 8050 -1500 8050 -1460 {lab=VIN}
N 8050 -1460 8050 -1450 {lab=VIN}
N 8050 -1420 8060 -1420 {lab=VIN}
N 8060 -1460 8060 -1420 {lab=VIN}
N 8050 -1460 8060 -1460 {lab=VIN}
N 8010 -1420 8010 -1200 {lab=STOP_DIODE}
N 8050 -1390 8050 -1260 {lab=BOOST_UP_BIAS}
N 8050 -1260 8110 -1260 {lab=BOOST_UP_BIAS}
C {devices/lab_pin.sym} 8110 -1260 0 1 {name=l31 sig_type=std_logic lab=BOOST_UP_BIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8350 -1420 0 0 {name=MCLAMPMIRROR w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice the
stop diode} 8390 -1380 0 0 0.2 0.2 {}
N 8370 -1500 8370 -1460 {lab=VIN}
N 8370 -1460 8370 -1450 {lab=VIN}
N 8370 -1420 8380 -1420 {lab=VIN}
N 8380 -1460 8380 -1420 {lab=VIN}
N 8370 -1460 8380 -1460 {lab=VIN}
N 8330 -1420 8330 -1200 {lab=STOP_DIODE}
N 8370 -1390 8370 -460 {lab=CLAMP_BIAS}
N 8370 -460 8370 -430 {lab=CLAMP_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8390 -400 0 1 {name=MCLAMPDIODE w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 8410 -400 8470 -400 {lab=CLAMP_BIAS}
N 8470 -400 8530 -400 {lab=CLAMP_BIAS}
N 8470 -460 8470 -400 {lab=CLAMP_BIAS}
N 8370 -460 8470 -460 {lab=CLAMP_BIAS}
C {devices/lab_wire.sym} 8460 -460 0 0 {name=l32 sig_type=std_logic lab=CLAMP_BIAS}
N 8370 -370 8370 -360 {lab=VSS}
N 8370 -360 8370 -280 {lab=VSS}
N 8370 -400 8360 -400 {lab=VSS}
N 8360 -400 8360 -360 {lab=VSS}
N 8360 -360 8370 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8550 -400 0 0 {name=MCLAMPSINK w=60u l=0.5u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {60 times the diode,
sinks PG above
the stop} 8590 -360 0 0 0.2 0.2 {}
N 8570 -700 8570 -430 {lab=PG}
N 8570 -370 8570 -360 {lab=VSS}
N 8570 -360 8570 -280 {lab=VSS}
N 8570 -400 8580 -400 {lab=VSS}
N 8580 -400 8580 -360 {lab=VSS}
N 8570 -360 8580 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8850 -1420 0 0 {name=MBLEEDSOURCE w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA reference} 8890 -1380 0 0 0.2 0.2 {}
N 8870 -1500 8870 -1460 {lab=VIN}
N 8870 -1460 8870 -1450 {lab=VIN}
N 8870 -1420 8880 -1420 {lab=VIN}
N 8880 -1460 8880 -1420 {lab=VIN}
N 8870 -1460 8880 -1460 {lab=VIN}
N 8830 -1420 8810 -1420 {lab=IB}
C {devices/lab_pin.sym} 8810 -1420 0 0 {name=l33 sig_type=std_logic lab=IB}
N 8870 -1390 8870 -460 {lab=BLEED_BIAS}
N 8870 -460 8870 -430 {lab=BLEED_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8890 -400 0 1 {name=MBLEEDDIODE w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 8910 -400 8970 -400 {lab=BLEED_BIAS}
N 8970 -400 9030 -400 {lab=BLEED_BIAS}
N 8970 -460 8970 -400 {lab=BLEED_BIAS}
N 8870 -460 8970 -460 {lab=BLEED_BIAS}
C {devices/lab_wire.sym} 8960 -460 0 0 {name=l34 sig_type=std_logic lab=BLEED_BIAS}
N 8870 -370 8870 -360 {lab=VSS}
N 8870 -360 8870 -280 {lab=VSS}
N 8870 -400 8860 -400 {lab=VSS}
N 8860 -400 8860 -360 {lab=VSS}
N 8860 -360 8870 -360 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9050 -400 0 0 {name=MBLEED w=80u l=2u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {40 uA at VOUT,
twenty diode units} 9090 -360 0 0 0.2 0.2 {}
N 9070 -540 9070 -430 {lab=VOUT}
N 9070 -370 9070 -360 {lab=VSS}
N 9070 -360 9070 -280 {lab=VSS}
N 9070 -400 9080 -400 {lab=VSS}
N 9080 -400 9080 -360 {lab=VSS}
N 9070 -360 9080 -360 {lab=VSS}
C {devices/lab_pin.sym} 6720 -100 0 0 {name=l35 sig_type=std_logic lab=VIN}
N 6720 -100 6820 -100 {lab=VIN}
N 6820 -100 7080 -100 {lab=VIN}
N 7080 -100 7820 -100 {lab=VIN}
N 7820 -100 8080 -100 {lab=VIN}
N 6620 -280 6620 520 {lab=VSS}
N 6620 520 6820 520 {lab=VSS}
N 6820 520 7250 520 {lab=VSS}
N 7250 520 7550 520 {lab=VSS}
N 7550 520 7820 520 {lab=VSS}
N 7820 520 8250 520 {lab=VSS}
N 8250 520 8550 520 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 -20 0 0 {name=MHOLDDOWNDIODE w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6820 -100 6820 -60 {lab=VIN}
N 6820 -60 6820 -50 {lab=VIN}
N 6820 -20 6830 -20 {lab=VIN}
N 6830 -60 6830 -20 {lab=VIN}
N 6820 -60 6830 -60 {lab=VIN}
N 6780 -20 6780 80 {lab=HOLD_DOWN_BIAS}
N 6780 80 6820 80 {lab=HOLD_DOWN_BIAS}
N 6820 80 7040 80 {lab=HOLD_DOWN_BIAS}
N 6820 10 6820 80 {lab=HOLD_DOWN_BIAS}
N 6820 80 6820 370 {lab=HOLD_DOWN_BIAS}
C {devices/lab_wire.sym} 7030 80 0 0 {name=l36 sig_type=std_logic lab=HOLD_DOWN_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 400 0 0 {name=MHOLDDOWNSENSE w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 times the
REM_UP diode} 6840 440 0 0 0.2 0.2 {}
N 6780 400 6760 400 {lab=REM_UP}
C {devices/lab_pin.sym} 6760 400 0 0 {name=l37 sig_type=std_logic lab=REM_UP}
N 6820 430 6820 440 {lab=VSS}
N 6820 440 6820 520 {lab=VSS}
N 6820 400 6830 400 {lab=VSS}
N 6830 400 6830 440 {lab=VSS}
N 6820 440 6830 440 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7060 -20 0 0 {name=MHOLDDOWN w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice the diode,
charges VETO_DN} 7100 20 0 0 0.2 0.2 {}
N 7080 -100 7080 -60 {lab=VIN}
N 7080 -60 7080 -50 {lab=VIN}
N 7080 -20 7090 -20 {lab=VIN}
N 7090 -60 7090 -20 {lab=VIN}
N 7080 -60 7090 -60 {lab=VIN}
N 7040 -20 7040 80 {lab=HOLD_DOWN_BIAS}
N 7080 10 7080 160 {lab=VETO_DN}
N 7080 160 7250 160 {lab=VETO_DN}
N 7250 160 7550 160 {lab=VETO_DN}
N 7550 160 9500 160 {lab=VETO_DN}
C {sg13g2_pr/rhigh.sym} 7250 240 0 0 {name=RHOLDDOWN w=0.5e-6 l=257e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RHOLDDOWN rhigh
w=0.5e-6 l=257e-6
with CHOLDDOWN, lets
VETO_DN fall in
about 0.4 us} 7270 210 0 0 0.2 0.2 {}
N 7250 160 7250 210 {lab=VETO_DN}
N 7250 270 7250 520 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7550 240 0 0 {name=CHOLDDOWN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {holds VETO_DN
after REM_UP ends} 7565 280 0 0 0.2 0.2 {}
N 7550 160 7550 210 {lab=VETO_DN}
N 7550 270 7550 520 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7800 -20 0 0 {name=MHOLDUPDIODE w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7820 -100 7820 -60 {lab=VIN}
N 7820 -60 7820 -50 {lab=VIN}
N 7820 -20 7830 -20 {lab=VIN}
N 7830 -60 7830 -20 {lab=VIN}
N 7820 -60 7830 -60 {lab=VIN}
N 7780 -20 7780 80 {lab=HOLD_UP_BIAS}
N 7780 80 7820 80 {lab=HOLD_UP_BIAS}
N 7820 80 8040 80 {lab=HOLD_UP_BIAS}
N 7820 10 7820 80 {lab=HOLD_UP_BIAS}
N 7820 80 7820 370 {lab=HOLD_UP_BIAS}
C {devices/lab_wire.sym} 8030 80 0 0 {name=l38 sig_type=std_logic lab=HOLD_UP_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 400 0 0 {name=MHOLDUPSENSE w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 times the
REM_DOWN diode} 7840 440 0 0 0.2 0.2 {}
N 7780 400 7760 400 {lab=REM_DOWN}
C {devices/lab_pin.sym} 7760 400 0 0 {name=l39 sig_type=std_logic lab=REM_DOWN}
N 7820 430 7820 440 {lab=VSS}
N 7820 440 7820 520 {lab=VSS}
N 7820 400 7830 400 {lab=VSS}
N 7830 400 7830 440 {lab=VSS}
N 7820 440 7830 440 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8060 -20 0 0 {name=MHOLDUP w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice the diode,
charges VETO_UP} 8100 20 0 0 0.2 0.2 {}
N 8080 -100 8080 -60 {lab=VIN}
N 8080 -60 8080 -50 {lab=VIN}
N 8080 -20 8090 -20 {lab=VIN}
N 8090 -60 8090 -20 {lab=VIN}
N 8080 -60 8090 -60 {lab=VIN}
N 8040 -20 8040 80 {lab=HOLD_UP_BIAS}
N 8080 10 8080 260 {lab=VETO_UP}
N 8080 260 8250 260 {lab=VETO_UP}
N 8250 260 8550 260 {lab=VETO_UP}
N 8550 260 9500 260 {lab=VETO_UP}
C {sg13g2_pr/rhigh.sym} 8250 340 0 0 {name=RHOLDUP w=0.5e-6 l=257e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RHOLDUP rhigh
w=0.5e-6 l=257e-6
with CHOLDUP, lets
VETO_UP fall in
about 0.4 us} 8270 310 0 0 0.2 0.2 {}
N 8250 260 8250 310 {lab=VETO_UP}
N 8250 370 8250 520 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 8550 340 0 0 {name=CHOLDUP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {holds VETO_UP
after REM_DOWN ends} 8565 380 0 0 0.2 0.2 {}
N 8550 260 8550 310 {lab=VETO_UP}
N 8550 370 8550 520 {lab=VSS}
