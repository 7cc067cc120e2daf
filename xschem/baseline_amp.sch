v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baseline amplifier, class A, two stages} -400 -400 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py from xschem/cells/baseline_amp.py} -400 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=FB}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VOUT}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=IB}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=ENA}
T {The first stage has diode loads so that PG is the only slow node.} -400 60 0 0 0.2 0.2 {}
T {A high-impedance first stage would add a second integrator inside the PG to VOUT Miller loop.} -400 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MBIAS w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l4 lab=VIN}
T {2 uA reference diode, one unit} 460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MTAIL w=32u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l8 lab=VIN}
T {4 units, 8 uA} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MINFB w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l9 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l12 lab=TAIL}
T {same pair as the error amplifier} 1860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=MINREF w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l13 lab=DRAIN_REF}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l16 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MDIODEFB w=64u l=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=DRAIN_FB}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=DRAIN_FB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
T {mirror input, carries 4 uA of signal side plus 16 uA} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MDIODEREF w=16u l=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l21 lab=DRAIN_REF}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l22 lab=DRAIN_REF}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l24 lab=VSS}
T {4 uA at the same density} 1160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MSHIFT w=64u l=2u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l25 lab=DRAIN_FB}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l27 lab=VIN}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l28 lab=VIN}
T {8 units, 16 uA, sets the second-stage current with a 1:1 mirror} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -100 0 0 {name=MSECOND w=64u l=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l29 lab=PG}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l30 lab=DRAIN_FB}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l32 lab=VSS}
T {common source, 1:1 with MDIODEFB, long for gain} 2560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MSOURCE w=80u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l33 lab=PG}
C {devices/lab_pin.sym} 380 100 0 0 {name=l34 lab=IB}
C {devices/lab_pin.sym} 420 70 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 420 100 0 1 {name=l36 lab=VIN}
T {10 units, 20 uA, matches half the tail plus MSHIFT} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MCLAMP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l37 lab=PG}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l38 lab=ENA}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l39 lab=VIN}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l40 lab=VIN}
T {holds the pass device off while ENA is low} 1160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=CMILLER model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l41 lab=PG}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l42 lab=VOUT}
T {7.4 pF, crossover near 200 kHz at 0 mA} 1860 140 0 0 0.2 0.2 {}
