v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain stage, PMOS pair, cross-coupled loads closed through cap_cmim} -400 -400 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py from xschem/cells/gain_stage.py} -400 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=FB}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=IB}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=RESTORE}
T {Ratio product from the PDK matching data (NMOS delvto 7 mV um, factuo 0.5 % um).} -400 60 0 0 0.2 0.2 {}
T {Each cross-coupled device and its diode share gate and drain voltage at DC, so r = 3/4 by fingers.} -400 85 0 0 0.2 0.2 {}
T {sigma(dVt) = 7 mV * sqrt(1/10 + 1/7.5) = 3.4 mV. With gm/Id 13 (tt) to 15 (cold), sigma(r)/r = 4.4 to 5.1 %.} -400 110 0 0 0.2 0.2 {}
T {Two independent ratios give sigma(r1 r2) = 6.2 to 7.2 %, so 3 sigma gives 0.5625 * 1.22 = 0.68, below 0.72.} -400 135 0 0 0.2 0.2 {}
T {At DC every load is a diode (gain about 1), so offsets move the rest point by about 1 mV per mV only.} -400 160 0 0 0.2 0.2 {}
T {Each gate returns to its own drain through a PMOS and an NMOS pseudo-resistor in series (above 1 Gohm).} -400 185 0 0 0.2 0.2 {}
T {With 1 pF the corner sits near 100 Hz, so a 2 us sweep sees the full positive feedback and leaves no loop.} -400 210 0 0 0.2 0.2 {}
T {Each pseudo-resistor has its gate set by a replica diode at 15 nA whose source is the same drain.} -400 235 0 0 0.2 0.2 {}
T {In series, each half limits the current in the direction where its source is the drain, so a large swing} -400 260 0 0 0.2 0.2 {}
T {moves only a few pA and leaves no residue. In parallel they conducted exponentially and stored the swing.} -400 285 0 0 0.2 0.2 {}
T {The gates then hold their charge for seconds, so RESTORE joins each gate to its drain until 8 us after EN.} -400 310 0 0 0.2 0.2 {}
T {Both switch halves are weak at slow_cold (gate drive 0.7 V at 1.5 V), so they are 10 um wide.} -400 335 0 0 0.2 0.2 {}
T {A PMOS switch with its well on VIN leaked more than the pseudo-resistors pass at fast_hot and} -400 360 0 0 0.2 0.2 {}
T {pulled both gates to 0.98 V, which held both outputs at 0.15 V. Its well now sits on the drain.} -400 385 0 0 0.2 0.2 {}
T {Without the clamp the low side collapsed by 0.4 V on every large error and the fast path cycled} -400 410 0 0 0.2 0.2 {}
T {at 2 MHz around 0 mA. The followers hold each output within about 0.15 V of its rest level.} -400 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l4 lab=VIN}
T {reference diode, 2 uA out of IB} 460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=M2 l=1u w=52u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l5 lab=CS}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l8 lab=VIN}
T {tail 26 uA, wide for 0.25 V at slow_cold} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=M3 l=0.45u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l11 lab=CS}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l12 lab=VIN}
T {input pair, near weak inversion for gm} 1860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=M4 l=0.45u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l15 lab=CS}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M5 l=1u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=OUTP}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
T {diode load, 10 um2 for matching} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M6 l=1u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l22 lab=OUTN}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=M7 l=1u w=7.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l26 lab=XP}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l28 lab=VSS}
T {cross-coupled, 3 of 4 fingers, ratio 0.75} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -100 0 0 {name=M8 l=1u w=7.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l30 lab=XN}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 400 130 0 0 {name=l34 lab=XP}
T {cross coupling, 1 pF against 30 fF of gate} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l36 lab=XN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l38 lab=IB}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l39 lab=VIN}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l40 lab=VIN}
T {swing clamp, 1 uA keeps each side on} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 100 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l42 lab=IB}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l43 lab=VIN}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l44 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MCLAMPSOURCE l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l45 lab=CLAMP_BIAS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l46 lab=IB}
C {devices/lab_pin.sym} 420 270 0 1 {name=l47 lab=VIN}
C {devices/lab_pin.sym} 420 300 0 1 {name=l48 lab=VIN}
T {2 uA into the clamp replica} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MCLAMPSHIFT l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l49 lab=CLAMP_BIAS}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l50 lab=CLAMP_BIAS}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l51 lab=REST}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l52 lab=VSS}
T {gate-source drop of the followers, 4 times their size} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MCLAMPREST l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l53 lab=REST}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l54 lab=REST}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l56 lab=VSS}
T {one load finger at 2 uA, the rest level of the outputs} 1860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=MCLAMPP l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l57 lab=VIN}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l58 lab=CLAMP_BIAS}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l59 lab=OUTP}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l60 lab=VSS}
T {swing clamp follower, 0.5 uA at rest} 2560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MCLAMPN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l61 lab=VIN}
C {devices/lab_pin.sym} 380 500 0 0 {name=l62 lab=CLAMP_BIAS}
C {devices/lab_pin.sym} 420 530 0 1 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 420 500 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 500 0 0 {name=MSINKSOURCE w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l65 lab=SINK}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l66 lab=IB}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l67 lab=VIN}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l68 lab=VIN}
T {about 15 nA} 1160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MSINKREFERENCE w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l69 lab=SINK}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l70 lab=SINK}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l72 lab=VSS}
T {gate line of the PMOS replica sinks} 1860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 500 0 0 {name=MSOURCEP w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l73 lab=GNP}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l74 lab=IB}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l75 lab=VIN}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l76 lab=VIN}
T {15 nA into the NMOS replica} 2560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MREPLICANP w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l77 lab=GNP}
C {devices/lab_pin.sym} 380 700 0 0 {name=l78 lab=GNP}
C {devices/lab_pin.sym} 420 730 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 420 700 0 1 {name=l80 lab=VSS}
T {source on the drain it replicates} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=MSINKP w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l81 lab=GPP}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l82 lab=SINK}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l84 lab=VSS}
T {15 nA out of the PMOS replica} 1160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MREPLICAPP w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l85 lab=GPP}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l86 lab=GPP}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l87 lab=OUTP}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l88 lab=OUTP}
T {well and source on the drain} 1860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 700 0 0 {name=MRPP1 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l89 lab=RPP1}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l90 lab=GPP}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l92 lab=OUTP}
T {PMOS half on the drain side, well on the drain} 2560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MRPP2 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l93 lab=RPP2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l94 lab=GPP}
C {devices/lab_pin.sym} 420 870 0 1 {name=l95 lab=RPP1}
C {devices/lab_pin.sym} 420 900 0 1 {name=l96 lab=OUTP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 900 0 0 {name=MRPP3 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l97 lab=MIDP}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l98 lab=GPP}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l99 lab=RPP2}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l100 lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=MRNP1 w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l101 lab=MIDP}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l102 lab=GNP}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l103 lab=RNP1}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l104 lab=VSS}
T {NMOS half in series, on the gate side} 1860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 900 0 0 {name=MRNP2 w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l105 lab=RNP1}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l106 lab=GNP}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l107 lab=RNP2}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MRNP3 w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l109 lab=RNP2}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l110 lab=GNP}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l111 lab=XP}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1100 0 0 {name=MSOURCEN w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l113 lab=GNN}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l114 lab=IB}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l115 lab=VIN}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l116 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=MREPLICANN w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l117 lab=GNN}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l118 lab=GNN}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l119 lab=OUTN}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1100 0 0 {name=MSINKN w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1070 0 1 {name=l121 lab=GPN}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l122 lab=SINK}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=MREPLICAPN w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l125 lab=GPN}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l126 lab=GPN}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l127 lab=OUTN}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l128 lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1300 0 0 {name=MRPN1 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l129 lab=RPN1}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l130 lab=GPN}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l131 lab=OUTN}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l132 lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1300 0 0 {name=MRPN2 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l133 lab=RPN2}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l134 lab=GPN}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l135 lab=RPN1}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l136 lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1300 0 0 {name=MRPN3 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1330 0 1 {name=l137 lab=MIDN}
C {devices/lab_pin.sym} 2480 1300 0 0 {name=l138 lab=GPN}
C {devices/lab_pin.sym} 2520 1270 0 1 {name=l139 lab=RPN2}
C {devices/lab_pin.sym} 2520 1300 0 1 {name=l140 lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MRNN1 w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l141 lab=MIDN}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l142 lab=GNN}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l143 lab=RNN1}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1500 0 0 {name=MRNN2 w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l145 lab=RNN1}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l146 lab=GNN}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l147 lab=RNN2}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1500 0 0 {name=MRNN3 w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l149 lab=RNN2}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l150 lab=GNN}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l151 lab=XN}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1500 0 0 {name=MRESTOREINVP w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1530 0 1 {name=l153 lab=RESTORE_N}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l154 lab=RESTORE}
C {devices/lab_pin.sym} 2520 1470 0 1 {name=l155 lab=VIN}
C {devices/lab_pin.sym} 2520 1500 0 1 {name=l156 lab=VIN}
T {local inverter, long against crowbar current} 2560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1700 0 0 {name=MRESTOREINVN w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l157 lab=RESTORE_N}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l158 lab=RESTORE}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1700 0 0 {name=MRESTORENP w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=l161 lab=XP}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l162 lab=RESTORE}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l163 lab=OUTP}
C {devices/lab_pin.sym} 1120 1700 0 1 {name=l164 lab=VSS}
T {holds XP at its drain while RESTORE is high} 1160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1700 0 0 {name=MRESTOREPP w=10u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l165 lab=XP}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l166 lab=RESTORE_N}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l167 lab=OUTP}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l168 lab=OUTP}
T {well on the drain: no body effect, no leak from VIN} 1860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1700 0 0 {name=MRESTORENN w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1670 0 1 {name=l169 lab=XN}
C {devices/lab_pin.sym} 2480 1700 0 0 {name=l170 lab=RESTORE}
C {devices/lab_pin.sym} 2520 1730 0 1 {name=l171 lab=OUTN}
C {devices/lab_pin.sym} 2520 1700 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1900 0 0 {name=MRESTOREPN w=10u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 1 {name=l173 lab=XN}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l174 lab=RESTORE_N}
C {devices/lab_pin.sym} 420 1870 0 1 {name=l175 lab=OUTN}
C {devices/lab_pin.sym} 420 1900 0 1 {name=l176 lab=OUTN}
