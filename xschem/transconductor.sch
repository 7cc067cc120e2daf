v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transconductor: coupled PMOS pair with a dead band, adaptive tail, push-pull onto PG} -2900 -1300 0 0 0.5 0.5 {}
T {enable} -2780 -1180 0 0 0.3 0.3 {}
T {bias} -2420 -1180 0 0 0.3 0.3 {}
T {input coupling and gate returns} -1300 -1180 0 0 0.3 0.3 {}
T {tail, pair and dead band} 140 -1180 0 0 0.3 0.3 {}
T {Offset at GP and GN from the kit's matching data (4.5 mV um PMOS, 7 mV um NMOS):
4.4 mV sigma, 13 mV at 3 sigma, above the 6 mV aim. Larger copies and mirrors
reach it but cost recovery at slow_cold (design failures, transconductor offset).} 140 -1120 0 0 0.2 0.2 {}
T {keeper} 1600 -1180 0 0 0.3 0.3 {}
T {tail boost and push-pull outputs} 2250 -1180 0 0 0.3 0.3 {}
C {devices/iopin.sym} -2900 -1100 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -2900 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1300 -780 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1300 -470 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 3600 -400 0 0 {name=p5 lab=PG}
C {devices/ipin.sym} -2530 -940 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -380 -570 0 0 {name=p7 lab=RESTORE}
C {devices/ipin.sym} -2880 -400 0 0 {name=p8 lab=ENA}
C {devices/ipin.sym} -530 200 0 0 {name=p9 lab=VETO_DN}
C {devices/ipin.sym} 1820 200 0 0 {name=p10 lab=VETO_UP}
N -2900 -1100 3420 -1100 {lab=VIN}
N -2900 300 3420 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -2700 -1000 0 0 {name=MENABLEP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {local inverter} -2670 -950 0 0 0.2 0.2 {}
N -2680 -1100 -2680 -1040 {lab=VIN}
N -2680 -1040 -2680 -1030 {lab=VIN}
N -2680 -1000 -2670 -1000 {lab=VIN}
N -2670 -1040 -2670 -1000 {lab=VIN}
N -2680 -1040 -2670 -1040 {lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -2700 200 0 0 {name=MENABLEN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {local inverter} -2660 240 0 0 0.2 0.2 {}
N -2680 230 -2680 240 {lab=VSS}
N -2680 240 -2680 300 {lab=VSS}
N -2680 200 -2670 200 {lab=VSS}
N -2670 200 -2670 240 {lab=VSS}
N -2680 240 -2670 240 {lab=VSS}
N -2880 -400 -2760 -400 {lab=ENA}
N -2760 -1000 -2760 200 {lab=ENA}
N -2760 -1000 -2720 -1000 {lab=ENA}
N -2760 200 -2720 200 {lab=ENA}
N -2680 -970 -2680 170 {lab=ENA_N}
N -2680 -400 -2620 -400 {lab=ENA_N}
C {devices/lab_pin.sym} -2620 -400 0 1 {name=l1 sig_type=std_logic lab=ENA_N}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 -1000 0 0 {name=MBIAS w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.07 uA reference diode,
1:1 with MSINKSOURCE} -2370 -920 0 0 0.2 0.2 {}
N -2380 -1100 -2380 -1040 {lab=VIN}
N -2380 -1040 -2380 -1030 {lab=VIN}
N -2380 -1000 -2370 -1000 {lab=VIN}
N -2370 -1040 -2370 -1000 {lab=VIN}
N -2380 -1040 -2370 -1040 {lab=VIN}
N -2380 -970 -2380 -940 {lab=IB}
N -2420 -1000 -2480 -1000 {lab=IB}
N -2480 -1000 -2480 -940 {lab=IB}
N -2530 -940 -2180 -940 {lab=IB}
N -2180 -940 -2180 -1000 {lab=IB}
N -2180 -1000 -2120 -1000 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -2100 -1000 0 0 {name=MSINKSOURCE w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA into the sink line} -2070 -930 0 0 0.2 0.2 {}
N -2080 -1100 -2080 -1040 {lab=VIN}
N -2080 -1040 -2080 -1030 {lab=VIN}
N -2080 -1000 -2070 -1000 {lab=VIN}
N -2070 -1040 -2070 -1000 {lab=VIN}
N -2080 -1040 -2070 -1040 {lab=VIN}
N -2080 -970 -2080 170 {lab=SINK}
C {sg13g2_pr/sg13_hv_nmos.sym} -2100 200 0 0 {name=MSINKDIODE w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA into the sink line} -2060 240 0 0 0.2 0.2 {}
N -2080 230 -2080 240 {lab=VSS}
N -2080 240 -2080 300 {lab=VSS}
N -2080 200 -2070 200 {lab=VSS}
N -2070 200 -2070 240 {lab=VSS}
N -2080 240 -2070 240 {lab=VSS}
N -2120 200 -2180 200 {lab=SINK}
N -2180 200 -2180 140 {lab=SINK}
N -2180 140 -2080 140 {lab=SINK}
N -2080 140 -1880 140 {lab=SINK}
N -1880 140 -1880 200 {lab=SINK}
N -1880 200 -1820 200 {lab=SINK}
C {devices/lab_wire.sym} -1900 140 0 0 {name=l2 sig_type=std_logic lab=SINK}
C {sg13g2_pr/rhigh.sym} -1860 -1000 0 0 {name=RVCM w=0.5e-6 l=110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RVCM rhigh
w=0.5e-6 l=110e-6
0.15 V of tail headroom} -1845 -1028 0 0 0.2 0.2 {}
N -1860 -1100 -1860 -1030 {lab=VIN}
N -1860 -970 -1860 -920 {lab=CSR}
N -1860 -920 -1780 -920 {lab=CSR}
N -1780 -920 -1780 -880 {lab=CSR}
C {devices/lab_wire.sym} -1790 -920 0 0 {name=l3 sig_type=std_logic lab=CSR}
C {sg13g2_pr/sg13_hv_pmos.sym} -1800 -850 0 0 {name=MVCMREPLICA w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input common mode one
pair Vsg below, tracks
the PMOS threshold} -1770 -770 0 0 0.2 0.2 {}
N -1780 -850 -1770 -850 {lab=VIN}
N -1770 -850 -1770 -890 {lab=VIN}
N -1770 -890 -1740 -890 {lab=VIN}
C {devices/lab_pin.sym} -1740 -890 0 1 {name=l4 sig_type=std_logic lab=VIN}
N -1820 -850 -1880 -850 {lab=VCM}
N -1880 -850 -1880 -790 {lab=VCM}
N -1880 -790 -1780 -790 {lab=VCM}
N -1780 -820 -1780 170 {lab=VCM}
C {devices/lab_wire.sym} -1800 -790 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 200 0 0 {name=MVCMSINK w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA through the
common-mode replica} -1760 240 0 0 0.2 0.2 {}
N -1780 230 -1780 240 {lab=VSS}
N -1780 240 -1780 300 {lab=VSS}
N -1780 200 -1770 200 {lab=VSS}
N -1770 200 -1770 240 {lab=VSS}
N -1780 240 -1770 240 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -1000 0 0 {name=MTAILDIODE w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5 uA tail reference} -1470 -930 0 0 0.2 0.2 {}
N -1480 -1100 -1480 -1040 {lab=VIN}
N -1480 -1040 -1480 -1030 {lab=VIN}
N -1480 -1000 -1470 -1000 {lab=VIN}
N -1470 -1040 -1470 -1000 {lab=VIN}
N -1480 -1040 -1470 -1040 {lab=VIN}
N -1520 -1000 -1580 -1000 {lab=TAIL_BIAS}
N -1580 -1000 -1580 -940 {lab=TAIL_BIAS}
N -1580 -940 -1480 -940 {lab=TAIL_BIAS}
N -1480 -970 -1480 170 {lab=TAIL_BIAS}
N -1480 -900 300 -900 {lab=TAIL_BIAS}
C {devices/lab_wire.sym} 0 -900 0 0 {name=l6 sig_type=std_logic lab=TAIL_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 200 0 0 {name=MTAILSINK w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA tail reference} -1460 240 0 0 0.2 0.2 {}
N -1480 230 -1480 240 {lab=VSS}
N -1480 240 -1480 300 {lab=VSS}
N -1480 200 -1470 200 {lab=VSS}
N -1470 200 -1470 240 {lab=VSS}
N -1480 240 -1470 240 {lab=VSS}
N -1520 200 -1580 200 {lab=SINK}
C {devices/lab_pin.sym} -1580 200 0 0 {name=l7 sig_type=std_logic lab=SINK}
N -1300 -780 -950 -780 {lab=INP}
N -1150 -780 -1150 -750 {lab=INP}
N -950 -780 -950 -750 {lab=INP}
C {sg13g2_pr/cap_cmim.sym} -1150 -720 0 0 {name=CINP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.5 pF coupling} -1270 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -950 -720 0 0 {name=RLEVELP w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RLEVELP rhigh
w=0.5e-6 l=735e-6
2 Mohm, a tenth of the level} -935 -748 0 0 0.2 0.2 {}
N -1150 -690 -1150 -650 {lab=GP}
N -950 -690 -950 -650 {lab=GP}
N -1150 -650 380 -650 {lab=GP}
C {devices/lab_wire.sym} 200 -650 0 0 {name=l8 sig_type=std_logic lab=GP}
C {sg13g2_pr/rhigh.sym} -700 -570 0 0 {name=RGP w=0.5e-6 l=81.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RGP rhigh
w=0.5e-6 l=81.6e-6
222 kohm, 100 ns
with the coupling} -685 -598 0 0 0.2 0.2 {}
N -700 -650 -700 -600 {lab=GP}
N -700 -540 -700 -520 {lab=VCM}
C {devices/lab_pin.sym} -700 -520 0 0 {name=l9 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -570 0 0 {name=MRESTOREP w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds GP at VCM until the
gain stage has settled} -260 -525 0 0 0.2 0.2 {}
N -280 -650 -280 -600 {lab=GP}
N -280 -540 -280 -520 {lab=VCM}
C {devices/lab_pin.sym} -280 -520 0 0 {name=l10 sig_type=std_logic lab=VCM}
N -320 -570 -380 -570 {lab=RESTORE}
N -280 -570 -270 -570 {lab=VSS}
N -270 -570 -270 -610 {lab=VSS}
N -270 -610 -240 -610 {lab=VSS}
C {devices/lab_pin.sym} -240 -610 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -1300 -470 -950 -470 {lab=INN}
N -1150 -470 -1150 -440 {lab=INN}
N -950 -470 -950 -440 {lab=INN}
C {sg13g2_pr/cap_cmim.sym} -1150 -410 0 0 {name=CINN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.5 pF coupling} -1270 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -950 -410 0 0 {name=RLEVELN w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RLEVELN rhigh
w=0.5e-6 l=735e-6
2 Mohm, a tenth of the level} -935 -438 0 0 0.2 0.2 {}
N -1150 -380 -1150 -330 {lab=GN}
N -950 -380 -950 -330 {lab=GN}
N -1150 -330 1240 -330 {lab=GN}
N 940 -330 940 -650 {lab=GN}
N 940 -650 980 -650 {lab=GN}
N 1240 -330 1240 -650 {lab=GN}
N 1240 -650 1280 -650 {lab=GN}
C {devices/lab_wire.sym} 200 -330 0 0 {name=l12 sig_type=std_logic lab=GN}
C {sg13g2_pr/rhigh.sym} -700 -250 0 0 {name=RGN w=0.5e-6 l=81.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RGN rhigh
w=0.5e-6 l=81.6e-6
222 kohm, 100 ns
with the coupling} -685 -278 0 0 0.2 0.2 {}
N -700 -330 -700 -280 {lab=GN}
N -700 -220 -700 -200 {lab=VCM}
C {devices/lab_pin.sym} -700 -200 0 0 {name=l13 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=MRESTOREN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds GN at VCM until the
gain stage has settled} -260 -205 0 0 0.2 0.2 {}
N -280 -330 -280 -280 {lab=GN}
N -280 -220 -280 -200 {lab=VCM}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l14 sig_type=std_logic lab=VCM}
N -320 -250 -380 -250 {lab=RESTORE}
C {devices/lab_pin.sym} -380 -250 0 0 {name=l15 sig_type=std_logic lab=RESTORE}
N -280 -250 -270 -250 {lab=VSS}
N -270 -250 -270 -290 {lab=VSS}
N -270 -290 -240 -290 {lab=VSS}
C {devices/lab_pin.sym} -240 -290 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 -870 0 0 {name=RTAIL w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RTAIL rhigh
w=0.5e-6 l=735e-6
2 Mohm gate return} 315 -898 0 0 0.2 0.2 {}
N 300 -840 300 -810 {lab=TAIL_GATE}
N 300 -820 580 -820 {lab=TAIL_GATE}
C {devices/lab_wire.sym} 480 -820 0 0 {name=l17 sig_type=std_logic lab=TAIL_GATE}
C {sg13g2_pr/cap_cmim.sym} 300 -780 2 1 {name=CTAIL model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {0.4 pF from CS,
the tail grows
as CS falls} 80 -800 0 0 0.2 0.2 {}
N 300 -750 300 -740 {lab=CS}
N 300 -740 1320 -740 {lab=CS}
C {devices/lab_wire.sym} 860 -740 0 0 {name=l18 sig_type=std_logic lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -820 0 0 {name=MTAIL w=16u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA idle tail,
its gate follows CS} 640 -775 0 0 0.2 0.2 {}
N 620 -1100 620 -860 {lab=VIN}
N 620 -860 620 -850 {lab=VIN}
N 620 -820 630 -820 {lab=VIN}
N 630 -860 630 -820 {lab=VIN}
N 620 -860 630 -860 {lab=VIN}
N 620 -790 620 -740 {lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -820 0 1 {name=MBOOST w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail boost from either
remainder, loop gain 2} 940 -800 0 0 0.2 0.2 {}
N 880 -1100 880 -860 {lab=VIN}
N 880 -860 880 -850 {lab=VIN}
N 880 -820 870 -820 {lab=VIN}
N 870 -860 870 -820 {lab=VIN}
N 880 -860 870 -860 {lab=VIN}
N 880 -790 880 -740 {lab=CS}
N 920 -820 2620 -820 {lab=BOOST}
C {devices/lab_wire.sym} 1500 -820 0 0 {name=l19 sig_type=std_logic lab=BOOST}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -650 0 0 {name=MPREM w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units,
remainder half,
1.1 mV sigma Vth} 430 -610 0 0 0.2 0.2 {}
N 420 -740 420 -680 {lab=CS}
N 420 -650 430 -650 {lab=VIN}
N 430 -650 430 -690 {lab=VIN}
N 430 -690 460 -690 {lab=VIN}
C {devices/lab_pin.sym} 460 -690 0 1 {name=l20 sig_type=std_logic lab=VIN}
N 420 -620 420 -150 {lab=PREM}
N 420 -150 420 170 {lab=PREM}
N 340 -650 340 -580 {lab=GP}
N 340 -580 640 -580 {lab=GP}
N 640 -580 640 -650 {lab=GP}
N 640 -650 680 -650 {lab=GP}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -650 0 0 {name=MPCOPY w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit, copy half,
2.3 mV sigma Vth} 730 -610 0 0 0.2 0.2 {}
N 720 -740 720 -680 {lab=CS}
N 720 -650 730 -650 {lab=VIN}
N 730 -650 730 -690 {lab=VIN}
N 730 -690 760 -690 {lab=VIN}
C {devices/lab_pin.sym} 760 -690 0 1 {name=l21 sig_type=std_logic lab=VIN}
N 720 -620 720 170 {lab=PCOPY}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -650 0 0 {name=MNCOPY w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit, copy half,
2.3 mV sigma Vth} 1030 -610 0 0 0.2 0.2 {}
N 1020 -740 1020 -680 {lab=CS}
N 1020 -650 1030 -650 {lab=VIN}
N 1030 -650 1030 -690 {lab=VIN}
N 1030 -690 1060 -690 {lab=VIN}
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l22 sig_type=std_logic lab=VIN}
N 1020 -620 1020 170 {lab=NCOPY}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -650 0 0 {name=MNREM w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units,
remainder half,
1.1 mV sigma Vth} 1330 -610 0 0 0.2 0.2 {}
N 1320 -740 1320 -680 {lab=CS}
N 1320 -650 1330 -650 {lab=VIN}
N 1330 -650 1330 -690 {lab=VIN}
N 1330 -690 1360 -690 {lab=VIN}
C {devices/lab_pin.sym} 1360 -690 0 1 {name=l23 sig_type=std_logic lab=VIN}
N 1320 -620 1320 170 {lab=NREM}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 1 {name=MPSUBTRACT w=24u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {three times the copy
per unit, sets the
dead band,
1.0 mV sigma Vth} 470 240 0 0 0.2 0.2 {}
N 420 230 420 240 {lab=VSS}
N 420 240 420 300 {lab=VSS}
N 420 200 410 200 {lab=VSS}
N 410 200 410 240 {lab=VSS}
N 420 240 410 240 {lab=VSS}
N 1020 80 540 80 {lab=NCOPY}
N 540 80 540 200 {lab=NCOPY}
N 540 200 460 200 {lab=NCOPY}
C {devices/lab_wire.sym} 640 80 0 0 {name=l24 sig_type=std_logic lab=NCOPY}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MPCOPYDIODE w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy diode,
3.5 mV sigma Vth} 740 240 0 0 0.2 0.2 {}
N 720 230 720 240 {lab=VSS}
N 720 240 720 300 {lab=VSS}
N 720 200 730 200 {lab=VSS}
N 730 200 730 240 {lab=VSS}
N 720 240 730 240 {lab=VSS}
N 680 200 620 200 {lab=PCOPY}
N 620 200 620 140 {lab=PCOPY}
N 620 140 720 140 {lab=PCOPY}
N 720 60 1200 60 {lab=PCOPY}
N 1200 60 1200 200 {lab=PCOPY}
N 1200 200 1280 200 {lab=PCOPY}
C {devices/lab_wire.sym} 900 60 0 0 {name=l25 sig_type=std_logic lab=PCOPY}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNCOPYDIODE w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy diode,
3.5 mV sigma Vth} 1040 240 0 0 0.2 0.2 {}
N 1020 230 1020 240 {lab=VSS}
N 1020 240 1020 300 {lab=VSS}
N 1020 200 1030 200 {lab=VSS}
N 1030 200 1030 240 {lab=VSS}
N 1020 240 1030 240 {lab=VSS}
N 980 200 920 200 {lab=NCOPY}
N 920 200 920 140 {lab=NCOPY}
N 920 140 1020 140 {lab=NCOPY}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MNSUBTRACT w=24u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {three times the copy
per unit, sets the
dead band,
1.0 mV sigma Vth} 1340 240 0 0 0.2 0.2 {}
N 1320 230 1320 240 {lab=VSS}
N 1320 240 1320 300 {lab=VSS}
N 1320 200 1330 200 {lab=VSS}
N 1330 200 1330 240 {lab=VSS}
N 1320 240 1330 240 {lab=VSS}
N -780 -150 3300 -150 {lab=PREM}
C {devices/lab_wire.sym} 200 -150 0 0 {name=l26 sig_type=std_logic lab=PREM}
C {devices/lab_wire.sym} 2800 -150 0 0 {name=l43 sig_type=std_logic lab=PREM}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 200 0 0 {name=MOFFDOWN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {outputs off while
ENA is low} -760 240 0 0 0.2 0.2 {}
N -780 230 -780 240 {lab=VSS}
N -780 240 -780 300 {lab=VSS}
N -780 200 -770 200 {lab=VSS}
N -770 200 -770 240 {lab=VSS}
N -780 240 -770 240 {lab=VSS}
N -780 170 -780 -150 {lab=PREM}
N -820 200 -860 200 {lab=ENA_N}
C {devices/lab_pin.sym} -860 200 0 0 {name=l27 sig_type=std_logic lab=ENA_N}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 200 0 0 {name=MVETODOWN w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no firing against the error
while the error amplifier
holds VETO_DN} -410 240 0 0 0.2 0.2 {}
N -430 230 -430 240 {lab=VSS}
N -430 240 -430 300 {lab=VSS}
N -430 200 -420 200 {lab=VSS}
N -420 200 -420 240 {lab=VSS}
N -430 240 -420 240 {lab=VSS}
N -430 170 -430 -150 {lab=PREM}
N -530 200 -470 200 {lab=VETO_DN}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=MPREMDIODE w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small for a fast node} -60 240 0 0 0.2 0.2 {}
N -80 230 -80 240 {lab=VSS}
N -80 240 -80 300 {lab=VSS}
N -80 200 -70 200 {lab=VSS}
N -70 200 -70 240 {lab=VSS}
N -80 240 -70 240 {lab=VSS}
N -120 200 -180 200 {lab=PREM}
N -180 200 -180 140 {lab=PREM}
N -180 140 -80 140 {lab=PREM}
N -80 170 -80 -150 {lab=PREM}
N 1320 -50 3000 -50 {lab=NREM}
C {devices/lab_wire.sym} 1500 -50 0 0 {name=l28 sig_type=std_logic lab=NREM}
C {devices/lab_wire.sym} 2800 -50 0 0 {name=l44 sig_type=std_logic lab=NREM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNREMDIODE w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small for a fast node} 1640 240 0 0 0.2 0.2 {}
N 1620 230 1620 240 {lab=VSS}
N 1620 240 1620 300 {lab=VSS}
N 1620 200 1630 200 {lab=VSS}
N 1630 200 1630 240 {lab=VSS}
N 1620 240 1630 240 {lab=VSS}
N 1580 200 1520 200 {lab=NREM}
N 1520 200 1520 140 {lab=NREM}
N 1520 140 1620 140 {lab=NREM}
N 1620 170 1620 -50 {lab=NREM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MVETOUP w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no firing against the error
while the error amplifier
holds VETO_UP} 1940 240 0 0 0.2 0.2 {}
N 1920 230 1920 240 {lab=VSS}
N 1920 240 1920 300 {lab=VSS}
N 1920 200 1930 200 {lab=VSS}
N 1930 200 1930 240 {lab=VSS}
N 1920 240 1930 240 {lab=VSS}
N 1920 170 1920 -50 {lab=NREM}
N 1820 200 1880 200 {lab=VETO_UP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MOFFUP w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {outputs off while
ENA is low} 2240 240 0 0 0.2 0.2 {}
N 2220 230 2220 240 {lab=VSS}
N 2220 240 2220 300 {lab=VSS}
N 2220 200 2230 200 {lab=VSS}
N 2230 200 2230 240 {lab=VSS}
N 2220 240 2230 240 {lab=VSS}
N 2220 170 2220 -50 {lab=NREM}
N 2180 200 2140 200 {lab=ENA_N}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l29 sig_type=std_logic lab=ENA_N}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=MBOOSTUP w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail boost from either
remainder, loop gain 2} 2540 240 0 0 0.2 0.2 {}
N 2520 230 2520 240 {lab=VSS}
N 2520 240 2520 300 {lab=VSS}
N 2520 200 2530 200 {lab=VSS}
N 2530 200 2530 240 {lab=VSS}
N 2520 240 2530 240 {lab=VSS}
N 2420 -50 2420 200 {lab=NREM}
N 2420 200 2480 200 {lab=NREM}
N 2520 170 2520 100 {lab=BOOST}
N 2520 100 2780 100 {lab=BOOST}
N 2780 100 2780 170 {lab=BOOST}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 1 {name=MBOOSTDOWN w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail boost from either
remainder, loop gain 2} 2800 240 0 0 0.2 0.2 {}
N 2780 230 2780 240 {lab=VSS}
N 2780 240 2780 300 {lab=VSS}
N 2780 200 2770 200 {lab=VSS}
N 2770 200 2770 240 {lab=VSS}
N 2780 240 2770 240 {lab=VSS}
N 2880 -150 2880 200 {lab=PREM}
N 2880 200 2820 200 {lab=PREM}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 200 0 0 {name=MPULLUPMIRROR w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6 times the remainder} 3140 240 0 0 0.2 0.2 {}
N 3120 230 3120 240 {lab=VSS}
N 3120 240 3120 300 {lab=VSS}
N 3120 200 3130 200 {lab=VSS}
N 3130 200 3130 240 {lab=VSS}
N 3120 240 3130 240 {lab=VSS}
N 3000 -50 3000 200 {lab=NREM}
N 3000 200 3080 200 {lab=NREM}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 200 0 0 {name=MPULLDOWN w=30u l=0.5u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
T {30 times the remainder} 3440 240 0 0 0.2 0.2 {}
N 3420 230 3420 240 {lab=VSS}
N 3420 240 3420 300 {lab=VSS}
N 3420 200 3430 200 {lab=VSS}
N 3430 200 3430 240 {lab=VSS}
N 3420 240 3430 240 {lab=VSS}
N 3300 -150 3300 200 {lab=PREM}
N 3300 200 3380 200 {lab=PREM}
N 3420 170 3420 -970 {lab=PG}
N 3420 -400 3600 -400 {lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -1000 0 0 {name=MOFFBOOST w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {outputs off while
ENA is low} 2330 -950 0 0 0.2 0.2 {}
N 2320 -1100 2320 -1040 {lab=VIN}
N 2320 -1040 2320 -1030 {lab=VIN}
N 2320 -1000 2330 -1000 {lab=VIN}
N 2330 -1040 2330 -1000 {lab=VIN}
N 2320 -1040 2330 -1040 {lab=VIN}
N 2280 -1000 2240 -1000 {lab=ENA}
C {devices/lab_pin.sym} 2240 -1000 0 0 {name=l30 sig_type=std_logic lab=ENA}
N 2320 -970 2320 -820 {lab=BOOST}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1000 0 0 {name=MBOOSTDIODE w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail boost from either
remainder, loop gain 2} 2630 -930 0 0 0.2 0.2 {}
N 2620 -1100 2620 -1040 {lab=VIN}
N 2620 -1040 2620 -1030 {lab=VIN}
N 2620 -1000 2630 -1000 {lab=VIN}
N 2630 -1040 2630 -1000 {lab=VIN}
N 2620 -1040 2630 -1040 {lab=VIN}
N 2580 -1000 2520 -1000 {lab=BOOST}
N 2520 -1000 2520 -940 {lab=BOOST}
N 2520 -940 2620 -940 {lab=BOOST}
N 2620 -970 2620 100 {lab=BOOST}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -1000 0 0 {name=MOFFPULLUP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {outputs off while
ENA is low} 2880 -950 0 0 0.2 0.2 {}
N 2870 -1100 2870 -1040 {lab=VIN}
N 2870 -1040 2870 -1030 {lab=VIN}
N 2870 -1000 2880 -1000 {lab=VIN}
N 2880 -1040 2880 -1000 {lab=VIN}
N 2870 -1040 2880 -1040 {lab=VIN}
N 2830 -1000 2790 -1000 {lab=ENA}
C {devices/lab_pin.sym} 2790 -1000 0 0 {name=l31 sig_type=std_logic lab=ENA}
N 2870 -970 2870 -880 {lab=PULLUP_BIAS}
N 2870 -880 3120 -880 {lab=PULLUP_BIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -1000 0 0 {name=MPULLUPDIODE w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 times the remainder} 3130 -860 0 0 0.2 0.2 {}
N 3120 -1100 3120 -1040 {lab=VIN}
N 3120 -1040 3120 -1030 {lab=VIN}
N 3120 -1000 3130 -1000 {lab=VIN}
N 3130 -1040 3130 -1000 {lab=VIN}
N 3120 -1040 3130 -1040 {lab=VIN}
N 3080 -1000 3020 -1000 {lab=PULLUP_BIAS}
N 3020 -1000 3020 -940 {lab=PULLUP_BIAS}
N 3020 -940 3120 -940 {lab=PULLUP_BIAS}
N 3120 -970 3120 170 {lab=PULLUP_BIAS}
N 3120 -920 3320 -920 {lab=PULLUP_BIAS}
N 3320 -920 3320 -1000 {lab=PULLUP_BIAS}
N 3320 -1000 3380 -1000 {lab=PULLUP_BIAS}
C {devices/lab_wire.sym} 3300 -920 0 0 {name=l32 sig_type=std_logic lab=PULLUP_BIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -1000 0 0 {name=MPULLUP w=12u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 times the remainder} 3430 -950 0 0 0.2 0.2 {}
N 3420 -1100 3420 -1040 {lab=VIN}
N 3420 -1040 3420 -1030 {lab=VIN}
N 3420 -1000 3430 -1000 {lab=VIN}
N 3430 -1040 3430 -1000 {lab=VIN}
N 3420 -1040 3430 -1040 {lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -680 0 0 {name=MKEEPBIAS w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper level at 60 nA} 1740 -640 0 0 0.2 0.2 {}
N 1720 -750 1720 -720 {lab=VIN}
N 1720 -720 1720 -710 {lab=VIN}
N 1720 -680 1730 -680 {lab=VIN}
N 1730 -720 1730 -680 {lab=VIN}
N 1720 -720 1730 -720 {lab=VIN}
C {devices/lab_pin.sym} 1720 -750 0 0 {name=l33 sig_type=std_logic lab=VIN}
N 1680 -680 1620 -680 {lab=IB}
C {devices/lab_pin.sym} 1620 -680 0 0 {name=l34 sig_type=std_logic lab=IB}
N 1720 -650 1720 -550 {lab=KEEP_BIAS}
N 1680 -520 1620 -520 {lab=KEEP_BIAS}
N 1620 -520 1620 -580 {lab=KEEP_BIAS}
N 1620 -580 1720 -580 {lab=KEEP_BIAS}
N 1720 -600 2220 -600 {lab=KEEP_BIAS}
N 1920 -600 1920 -320 {lab=KEEP_BIAS}
N 1920 -320 1980 -320 {lab=KEEP_BIAS}
N 2220 -600 2220 -320 {lab=KEEP_BIAS}
N 2220 -320 2280 -320 {lab=KEEP_BIAS}
C {devices/lab_wire.sym} 1900 -600 0 0 {name=l35 sig_type=std_logic lab=KEEP_BIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -520 0 0 {name=MKEEPREPLICA w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper level at 60 nA} 1740 -480 0 0 0.2 0.2 {}
N 1720 -520 1730 -520 {lab=VSS}
N 1730 -520 1730 -560 {lab=VSS}
N 1730 -560 1760 -560 {lab=VSS}
C {devices/lab_pin.sym} 1760 -560 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1720 -490 1720 -410 {lab=KEEP_MID}
N 1680 -380 1620 -380 {lab=KEEP_MID}
N 1620 -380 1620 -440 {lab=KEEP_MID}
N 1620 -440 1720 -440 {lab=KEEP_MID}
C {devices/lab_wire.sym} 1700 -440 0 0 {name=l37 sig_type=std_logic lab=KEEP_MID}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -380 0 0 {name=MKEEPDIODE w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper level at 60 nA} 1740 -330 0 0 0.2 0.2 {}
N 1720 -350 1720 -340 {lab=VSS}
N 1720 -340 1720 -300 {lab=VSS}
N 1720 -380 1730 -380 {lab=VSS}
N 1730 -380 1730 -340 {lab=VSS}
N 1720 -340 1730 -340 {lab=VSS}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -320 0 0 {name=MKEEPDOWN w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds its remainder just
below threshold at rest} 2040 -270 0 0 0.2 0.2 {}
N 2020 -350 2020 -380 {lab=VIN}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l39 sig_type=std_logic lab=VIN}
N 2020 -290 2020 -150 {lab=PREM}
N 2020 -320 2030 -320 {lab=VSS}
N 2030 -320 2030 -360 {lab=VSS}
N 2030 -360 2060 -360 {lab=VSS}
C {devices/lab_pin.sym} 2060 -360 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -320 0 0 {name=MKEEPUP w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds its remainder just
below threshold at rest} 2340 -270 0 0 0.2 0.2 {}
N 2320 -350 2320 -380 {lab=VIN}
C {devices/lab_pin.sym} 2320 -380 0 0 {name=l41 sig_type=std_logic lab=VIN}
N 2320 -290 2320 -50 {lab=NREM}
N 2320 -320 2330 -320 {lab=VSS}
N 2330 -320 2330 -360 {lab=VSS}
N 2330 -360 2360 -360 {lab=VSS}
C {devices/lab_pin.sym} 2360 -360 0 1 {name=l42 sig_type=std_logic lab=VSS}
