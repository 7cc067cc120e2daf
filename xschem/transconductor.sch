v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transconductor, coupled PMOS pair, dead band, adaptive tail, push-pull onto PG} -400 -400 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py from xschem/cells/transconductor.py} -400 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=RESTORE}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=ENA}
T {Each half of the pair feeds its own remainder node, from which 1.3 times the other side is taken away.} -400 60 0 0 0.2 0.2 {}
T {At balance both remainders are negative, so the outputs and the tail boost are off and the Gm at rest is near zero.} -400 85 0 0 0.2 0.2 {}
T {A remainder appears only where one side carries 1.3 times the other, about 9 mV at the input or 1.6 mV at FB.} -400 110 0 0 0.2 0.2 {}
T {With 1.15 the dead band closed at fast_cold, where the remainders idled on and the margin at 0 mA fell to 18 deg.} -400 135 0 0 0.2 0.2 {}
T {Dead band against mismatch, from the PDK matching data (delvto 4.5 mV um PMOS, 7 mV um NMOS, each device).} -400 160 0 0 0.2 0.2 {}
T {A remainder conducts at balance once its own half carries 1.3 times the copy of the other, ln 1.3 = 26 %.} -400 185 0 0 0.2 0.2 {}
T {Four devices set that: the own half, the other half, its copy diode and the subtract device.} -400 210 0 0 0.2 0.2 {}
T {At fast_cold (gm/Id 27 in the halves, 12 in the mirrors): halves 16 um2, 1.1 mV, 3.1 % each,} -400 235 0 0 0.2 0.2 {}
T {copy diode 8 um2, 2.5 mV, 3.0 %, subtract 10.4 um2, 2.2 mV, 2.7 %. Together 5.9 %, so 4 sigma is 24 %.} -400 260 0 0 0.2 0.2 {}
T {At tt the sum is 5.0 %. The first sizes (4 um2 halves, 2 um2 mirrors at gm/Id 19) gave 14 %, 1.8 sigma.} -400 285 0 0 0.2 0.2 {}
T {Longer mirrors (L = 8 um) matched better but slowed the remainders, and the undershoot at tt rose by 55 mV.} -400 310 0 0 0.2 0.2 {}
T {The tail boost has a loop gain of 0.5, which doubles the tail on a large error and cannot hold it once the error is gone.} -400 335 0 0 0.2 0.2 {}
T {Coupling residue budget. A start-up or a long overshoot moves the gain-stage outputs by up to 60 mV for 2 us.} -400 360 0 0 0.2 0.2 {}
T {With 1 us the coupling keeps 60 mV * exp(-2) = 8 mV once they return, inside the 9 mV dead band, and it halves every 0.7 us.} -400 385 0 0 0.2 0.2 {}
T {With 10 us a residue of 25 mV outlived the restore release and drove PG the wrong way for 20 us at fast_hot.} -400 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MBIAS w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l4 lab=VIN}
T {2 uA reference diode} 460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MTAIL w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l5 lab=CS}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l8 lab=VIN}
T {2 uA idle tail} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MVCM w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l9 lab=VCM}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l12 lab=VIN}
T {0.5 uA into RVCM} 1860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 -300 0 0 {name=RVCM w=0.5e-6 l=257e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 -330 0 0 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 2500 -270 0 0 {name=l14 lab=VSS}
T {700 kohm, input bias near 0.35 V} 2560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CINP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l15 lab=INP}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l16 lab=GP}
T {0.5 pF, light on the gain stage} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=CINN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l17 lab=INN}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l18 lab=GN}
C {sg13g2_pr/rhigh.sym} 1800 -100 0 0 {name=RGP w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l19 lab=GP}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l20 lab=VCM}
T {2 Mohm, 1 us with the coupling} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 -100 0 0 {name=RGN w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 -130 0 0 {name=l21 lab=GN}
C {devices/lab_pin.sym} 2500 -70 0 0 {name=l22 lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MRESTOREP w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l23 lab=GP}
C {devices/lab_pin.sym} 380 100 0 0 {name=l24 lab=RESTORE}
C {devices/lab_pin.sym} 420 130 0 1 {name=l25 lab=VCM}
C {devices/lab_pin.sym} 420 100 0 1 {name=l26 lab=VSS}
T {holds GP at VCM while RESTORE is high} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MRESTOREN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l27 lab=GN}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l28 lab=RESTORE}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l29 lab=VCM}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=MPCOPY w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l31 lab=PCOPY}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l32 lab=GP}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l33 lab=CS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l34 lab=VIN}
T {half of the GP side, 16 um2 for the dead band} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 100 0 0 {name=MPREM w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l35 lab=PREM}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l36 lab=GP}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l37 lab=CS}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l38 lab=VIN}
T {other half, into the pull-down remainder} 2560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MNCOPY w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=NCOPY}
C {devices/lab_pin.sym} 380 300 0 0 {name=l40 lab=GN}
C {devices/lab_pin.sym} 420 270 0 1 {name=l41 lab=CS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l42 lab=VIN}
T {half of the GN side} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=MNREM w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l43 lab=NREM}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l44 lab=GN}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l45 lab=CS}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l46 lab=VIN}
T {other half, into the pull-up remainder} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MPCOPYDIODE w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l47 lab=PCOPY}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l48 lab=PCOPY}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l50 lab=VSS}
T {copy of the GP half, long for low gm/Id} 1860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=MNCOPYDIODE w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l51 lab=NCOPY}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l52 lab=NCOPY}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l54 lab=VSS}
T {copy of the GN half} 2560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MPSUBTRACT w=2.6u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l55 lab=PREM}
C {devices/lab_pin.sym} 380 500 0 0 {name=l56 lab=NCOPY}
C {devices/lab_pin.sym} 420 530 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l58 lab=VSS}
T {1.3 of the GN half, sets the dead band} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 500 0 0 {name=MNSUBTRACT w=2.6u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l59 lab=NREM}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l60 lab=PCOPY}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l62 lab=VSS}
T {1.3 of the GP half} 1160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MPREMDIODE w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l63 lab=PREM}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l64 lab=PREM}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l66 lab=VSS}
T {pull-down remainder, small for a fast node} 1860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=MNREMDIODE w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l67 lab=NREM}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l68 lab=NREM}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l70 lab=VSS}
T {pull-up remainder} 2560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MPULLDOWN w=30u l=0.5u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l71 lab=PG}
C {devices/lab_pin.sym} 380 700 0 0 {name=l72 lab=PREM}
C {devices/lab_pin.sym} 420 730 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 420 700 0 1 {name=l74 lab=VSS}
T {30 times the remainder; 60 rang in the loop} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=MPULLUPMIRROR w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l75 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l76 lab=NREM}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l78 lab=VSS}
T {4 times the remainder} 1160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MPULLUPDIODE w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l79 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l80 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l81 lab=VIN}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l82 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 700 0 0 {name=MPULLUP w=30u l=0.5u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l83 lab=PG}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l84 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l85 lab=VIN}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l86 lab=VIN}
T {7.5 times again, 30 in all} 2560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MBOOSTDOWN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l87 lab=BOOST}
C {devices/lab_pin.sym} 380 900 0 0 {name=l88 lab=PREM}
C {devices/lab_pin.sym} 420 930 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=l90 lab=VSS}
T {tail boost from either remainder} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 900 0 0 {name=MBOOSTUP w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l91 lab=BOOST}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l92 lab=NREM}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=MBOOSTDIODE w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l95 lab=BOOST}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l96 lab=BOOST}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l97 lab=VIN}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l98 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 900 0 0 {name=MBOOST w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l99 lab=CS}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l100 lab=BOOST}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l101 lab=VIN}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l102 lab=VIN}
T {loop gain 0.5, twice the tail at full error} 2560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1100 0 0 {name=MENABLEP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l103 lab=ENA_N}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l104 lab=ENA}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l105 lab=VIN}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l106 lab=VIN}
T {local inverter for the off switches} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1100 0 0 {name=MENABLEN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l107 lab=ENA_N}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l108 lab=ENA}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=MOFFDOWN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l111 lab=PREM}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l112 lab=ENA_N}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l114 lab=VSS}
T {outputs off while ENA is low} 1860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1100 0 0 {name=MOFFUP w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1070 0 1 {name=l115 lab=NREM}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l116 lab=ENA_N}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=MOFFPULLUP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l119 lab=PULLUP_BIAS}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l120 lab=ENA}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l121 lab=VIN}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l122 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1300 0 0 {name=MOFFBOOST w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l123 lab=BOOST}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l124 lab=ENA}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l125 lab=VIN}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l126 lab=VIN}
