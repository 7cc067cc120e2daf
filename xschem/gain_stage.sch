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
T {Ratio product from the PDK matching data (NMOS delvto 7 mV um, factuo 0.5 % um).} -400 20 0 0 0.2 0.2 {}
T {Each cross-coupled device and its diode share gate and drain voltage at DC, so r = 3/4 by fingers.} -400 45 0 0 0.2 0.2 {}
T {sigma(dVt) = 7 mV * sqrt(1/10 + 1/7.5) = 3.4 mV. With gm/Id 13 (tt) to 15 (cold), sigma(r)/r = 4.4 to 5.1 %.} -400 70 0 0 0.2 0.2 {}
T {Two independent ratios give sigma(r1 r2) = 6.2 to 7.2 %, so 3 sigma gives 0.5625 * 1.22 = 0.68, below 0.72.} -400 95 0 0 0.2 0.2 {}
T {At DC every load is a diode (gain about 1), so offsets move the rest point by about 1 mV per mV only.} -400 120 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 400 130 0 0 {name=l34 lab=XP}
T {cross coupling, 0.5 pF against 20 fF of gate} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l36 lab=XN}
C {sg13g2_pr/rhigh.sym} 1800 100 0 0 {name=R1 w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l37 lab=XP}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l38 lab=OUTP}
T {2 Mohm to own drain, corner 160 kHz} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 100 0 0 {name=R2 w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l39 lab=XN}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l40 lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=IB}
C {devices/lab_pin.sym} 420 270 0 1 {name=l43 lab=VIN}
C {devices/lab_pin.sym} 420 300 0 1 {name=l44 lab=VIN}
T {swing clamp, 1 uA keeps each side on} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l46 lab=IB}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l47 lab=VIN}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l48 lab=VIN}
