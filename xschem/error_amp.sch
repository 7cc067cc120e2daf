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
T {MJOINLOW1 and MJOINLOW2 are the adaptive switch: on a large overshoot they join both output gates to the collapsed} -400 85 0 0 0.2 0.2 {}
T {DRAIN_FB, near VSS, so the pull-up is fully on and the pull-down off. They stay off at rest at every corner.} -400 110 0 0 0.2 0.2 {}
T {Each boost device mirrors a remainder, one diode current less three times the other, so both stay off within a} -400 135 0 0 0.2 0.2 {}
T {few mV at FB and deliver up to about 20 uA into PG on large errors without touching the loop at rest.} -400 160 0 0 0.2 0.2 {}
T {Stronger boosts took turns after the edges and during start-up: four times this gave 21 us from a VIN ramp at tt,} -400 185 0 0 0.2 0.2 {}
T {and twice this gave 35 us from EN at slow_cold once the gain stage held its offset on pseudo-resistors.} -400 210 0 0 0.2 0.2 {}
T {MINJECT copies the current of a diode held to VSS by CINJECT, 8 * 2.3 pF of capacitance from VIN, and MINJECTMIRROR} -400 235 0 0 0.2 0.2 {}
T {passes it through the pull-up mirror into PG, so PG follows VIN at 10 kHz. MINJECTRETURN removes its DC.} -400 260 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MPULLDOWN w=32u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l41 lab=PG}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l42 lab=PULLDOWN_GATE}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l44 lab=VSS}
T {long for output resistance with PG at 0.22 V, slow_hot} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 100 0 0 {name=MPULLUP w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l45 lab=PG}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l46 lab=PULLUP_GATE}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l47 lab=VIN}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l48 lab=VIN}
T {saturated up to VIN - 0.25 V at 0.7 uA} 2560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RPULLUP w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l49 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 400 330 0 0 {name=l50 lab=PULLUP_GATE}
T {about 300 kohm, gate follows its mirror below 0.5 MHz} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 300 0 0 {name=RPULLDOWN w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l51 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l52 lab=PULLDOWN_GATE}
T {about 200 kohm, releases the gate within 1 us} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=CPULLUP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l53 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l54 lab=PULLUP_GATE}
T {1 pF, large against the pull-up gate} 1860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 300 0 0 {name=CPULLDOWN model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l55 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l56 lab=PULLDOWN_GATE}
T {2.6 pF against 1.4 pF of gate} 2560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MSENSEDOWN w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l57 lab=COPY_DOWN}
C {devices/lab_pin.sym} 380 500 0 0 {name=l58 lab=DRAIN_FB}
C {devices/lab_pin.sym} 420 530 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l60 lab=VSS}
T {one unit of the FB diode} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 500 0 0 {name=MCOPYDOWNDIODE w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l61 lab=COPY_DOWN}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l62 lab=COPY_DOWN}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l63 lab=VIN}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MCOPYDOWN w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l65 lab=REM_DOWN}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l66 lab=COPY_DOWN}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l67 lab=VIN}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=MSUBTRACTDOWN w=24u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l69 lab=REM_DOWN}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l70 lab=DRAIN_REF}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l72 lab=VSS}
T {three units of the REF diode, sets the dead band} 2560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MREMDOWNDIODE w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l73 lab=REM_DOWN}
C {devices/lab_pin.sym} 380 700 0 0 {name=l74 lab=REM_DOWN}
C {devices/lab_pin.sym} 420 730 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 420 700 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=MBOOSTDOWN w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l77 lab=PG}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l78 lab=REM_DOWN}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l80 lab=VSS}
T {8 times the remainder, about 20 uA at full error} 1160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MCOPYUP w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l81 lab=REM_UP}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l82 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l83 lab=VIN}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l84 lab=VIN}
T {one unit of the REF diode} 1860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 700 0 0 {name=MSUBTRACTUP w=24u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l85 lab=REM_UP}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l86 lab=DRAIN_FB}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l88 lab=VSS}
T {three units of the FB diode} 2560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MREMUPDIODE w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l89 lab=REM_UP}
C {devices/lab_pin.sym} 380 900 0 0 {name=l90 lab=REM_UP}
C {devices/lab_pin.sym} 420 930 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 900 0 0 {name=MBOOSTUPMIRROR w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l93 lab=BOOST_UP_BIAS}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l94 lab=REM_UP}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=MBOOSTUPDIODE w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l97 lab=BOOST_UP_BIAS}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l98 lab=BOOST_UP_BIAS}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l99 lab=VIN}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l100 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 900 0 0 {name=MBOOSTUP w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l101 lab=PG}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l102 lab=BOOST_UP_BIAS}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l103 lab=VIN}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l104 lab=VIN}
T {2 times again, 8 in all} 2560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1100 0 0 {name=MSINKREFERENCE w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l105 lab=SINK_BIAS}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l106 lab=IB}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l107 lab=VIN}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l108 lab=VIN}
T {0.25 uA} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1100 0 0 {name=MSINKDIODE w=4u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l109 lab=SINK_BIAS}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l110 lab=SINK_BIAS}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l112 lab=VSS}
T {two units} 1160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=MINJECTSINK w=4u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l113 lab=INJECT_BIAS}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l114 lab=SINK_BIAS}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l116 lab=VSS}
T {two units, 0.25 uA} 1860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1100 0 0 {name=MINJECTDIODE w=4u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l117 lab=INJECT_BIAS}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l118 lab=INJECT_BIAS}
C {devices/lab_pin.sym} 2520 1070 0 1 {name=l119 lab=VIN}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l120 lab=VIN}
T {two units} 2560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=CINJECT model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l121 lab=INJECT_BIAS}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l122 lab=VSS}
T {2.3 pF, pole of the diode near 400 kHz at tt; 2.0 and 2.8 pF gave less at 10 kHz} 460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1300 0 0 {name=MINJECT w=32u l=4u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l123 lab=INJECT_COPY}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l124 lab=INJECT_BIAS}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l125 lab=VIN}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l126 lab=VIN}
T {sixteen units, 2 uA} 1160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=MINJECTCOPYDIODE w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l127 lab=INJECT_COPY}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l128 lab=INJECT_COPY}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1300 0 0 {name=MINJECTMIRROR w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1270 0 1 {name=l131 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 2480 1300 0 0 {name=l132 lab=INJECT_COPY}
C {devices/lab_pin.sym} 2520 1330 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 2520 1300 0 1 {name=l134 lab=VSS}
T {passes the injected current on to MPULLUP} 2560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MINJECTRETURN w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l135 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l136 lab=IB}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l137 lab=VIN}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l138 lab=VIN}
T {2 uA, returns the DC of the injection} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1500 0 0 {name=MJOINLOW1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l139 lab=PULLUP_GATE}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l140 lab=DRAIN_REF}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l141 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l142 lab=VSS}
T {adaptive switch: on once DRAIN_FB falls a threshold below DRAIN_REF} 1160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1500 0 0 {name=MJOINLOW2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l143 lab=PULLDOWN_GATE}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l144 lab=DRAIN_REF}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l145 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l146 lab=VSS}
T {joins both output gates near VSS, pull-down off} 1860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1500 0 0 {name=MCLAMP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1530 0 1 {name=l147 lab=PG}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l148 lab=ENA}
C {devices/lab_pin.sym} 2520 1470 0 1 {name=l149 lab=VIN}
C {devices/lab_pin.sym} 2520 1500 0 1 {name=l150 lab=VIN}
T {holds the pass device off while ENA is low} 2560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1700 0 0 {name=CMILLER1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l151 lab=PG}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l152 lab=VOUT}
T {two of 7.4 pF, PG dominant} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1700 0 0 {name=CMILLER2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1670 0 0 {name=l153 lab=PG}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l154 lab=VOUT}
