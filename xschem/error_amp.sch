v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier, class AB, PMOS input} -400 -400 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py from xschem/cells/error_amp.py} -400 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=FB}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VOUT}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=IB}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=ENA}
T {Both output gates float on rhigh and are driven across through cap_cmim.} -400 60 0 0 0.2 0.2 {}
T {MJOINLOW ties both gates to the collapsed first-stage node on large overshoots.} -400 85 0 0 0.2 0.2 {}
T {MJOINHIGH lifts both gates toward VIN on large undershoots, through 1 uA sources so that the} -400 110 0 0 0.2 0.2 {}
T {current fed back into DRAIN_FB stays below the trip point of TRIGGER and cannot hold it.} -400 135 0 0 0.2 0.2 {}
T {on large errors only, so one output device is off.} -400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MBIAS w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l4 lab=VIN}
T {2 uA reference diode} 460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MTAIL w=40u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l8 lab=VIN}
T {10 uA, wide to keep 0.25 V of headroom at slow_cold} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MINFB w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l9 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l12 lab=TAIL}
T {weak inversion, source-gate under 0.85 V at slow_cold} 1860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=MINREF w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l13 lab=DRAIN_REF}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l16 lab=TAIL}
T {matches MINFB} 2560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MDIODEFB w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=DRAIN_FB}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=DRAIN_FB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
T {four units of 8u/4u} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MDIODEREF w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l21 lab=DRAIN_REF}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l22 lab=DRAIN_REF}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l24 lab=VSS}
T {four units of 8u/4u} 1160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=MCROSSFB w=24u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l25 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l26 lab=DRAIN_REF}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l28 lab=VSS}
T {three units, ratio 0.75 against the diode, never 1} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -100 0 0 {name=MCROSSREF w=24u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l29 lab=DRAIN_REF}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l30 lab=DRAIN_FB}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l32 lab=VSS}
T {three units, ratio 0.75} 2560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MMIRROR w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l33 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 380 100 0 0 {name=l34 lab=DRAIN_REF}
C {devices/lab_pin.sym} 420 130 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l36 lab=VSS}
T {one unit, 0.7 uA at rest} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MPULLUPDIODE w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l37 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l38 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l39 lab=VIN}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l40 lab=VIN}
T {same size as MPULLUP} 1160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MTRIGGER w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l41 lab=TRIGGER}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l42 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l44 lab=VSS}
T {one unit of the FB side} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 100 0 0 {name=MTRIGGERLOAD w=6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l45 lab=TRIGGER}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l46 lab=IB}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l47 lab=VIN}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l48 lab=VIN}
T {1.5 uA, trips at about twice the rest current} 2560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MPULLDOWN w=32u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l49 lab=PG}
C {devices/lab_pin.sym} 380 300 0 0 {name=l50 lab=PULLDOWN_GATE}
C {devices/lab_pin.sym} 420 330 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l52 lab=VSS}
T {long for output resistance with PG at 0.22 V, slow_hot} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=MPULLUP w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l53 lab=PG}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l54 lab=PULLUP_GATE}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l55 lab=VIN}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l56 lab=VIN}
T {saturated up to VIN - 0.25 V at 0.7 uA} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 300 0 0 {name=RPULLUP w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l57 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l58 lab=PULLUP_GATE}
T {about 300 kohm, gate follows its mirror below 0.5 MHz} 1860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 300 0 0 {name=RPULLDOWN w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l59 lab=DRAIN_FB}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l60 lab=PULLDOWN_GATE}
T {about 200 kohm, releases the gate within 1 us} 2560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CPULLUP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l61 lab=DRAIN_FB}
C {devices/lab_pin.sym} 400 530 0 0 {name=l62 lab=PULLUP_GATE}
T {1 pF, large against the pull-up gate} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=CPULLDOWN model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l63 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l64 lab=PULLDOWN_GATE}
T {2.6 pF against 1.4 pF of gate} 1160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MJOINLOW1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l65 lab=PULLUP_GATE}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l66 lab=DRAIN_REF}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l67 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l68 lab=VSS}
T {on once DRAIN_FB falls a threshold below DRAIN_REF} 1860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=MJOINLOW2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l69 lab=PULLDOWN_GATE}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l70 lab=DRAIN_REF}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l71 lab=DRAIN_FB}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MJOINHIGH1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 1 {name=l73 lab=PULLDOWN_GATE}
C {devices/lab_pin.sym} 380 700 0 0 {name=l74 lab=TRIGGER}
C {devices/lab_pin.sym} 420 670 0 1 {name=l75 lab=JOIN_DOWN}
C {devices/lab_pin.sym} 420 700 0 1 {name=l76 lab=VIN}
T {on once TRIGGER trips} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 700 0 0 {name=MJOINHIGH2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l77 lab=PULLUP_GATE}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l78 lab=TRIGGER}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l79 lab=JOIN_UP}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MJOINSOURCEDOWN w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l81 lab=JOIN_DOWN}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l82 lab=IB}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l83 lab=VIN}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l84 lab=VIN}
T {1 uA toward VIN, lifts the pull-down gate 0.2 V over RPULLDOWN} 1860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 700 0 0 {name=MJOINSOURCEUP w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l85 lab=JOIN_UP}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l86 lab=IB}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l87 lab=VIN}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l88 lab=VIN}
T {1 uA, turns the pull-up off} 2560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MCLAMP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l89 lab=PG}
C {devices/lab_pin.sym} 380 900 0 0 {name=l90 lab=ENA}
C {devices/lab_pin.sym} 420 870 0 1 {name=l91 lab=VIN}
C {devices/lab_pin.sym} 420 900 0 1 {name=l92 lab=VIN}
T {holds the pass device off while ENA is low} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=CMILLER1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l93 lab=PG}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l94 lab=VOUT}
T {two of 7.4 pF, PG dominant} 1160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CMILLER2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l95 lab=PG}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l96 lab=VOUT}
