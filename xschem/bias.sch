v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias, enable and restore delay} -400 -400 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py from xschem/cells/bias.py} -400 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=ENA}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=ENA_N}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=RESTORE}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=IB_EA}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=IB_GS}
C {devices/iopin.sym} -400 60 0 0 {name=p10 lab=IB_TC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MREFERENCE w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l4 lab=VSS}
T {2 uA diode} 460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MPOWERDOWN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l6 lab=ENA_N}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l8 lab=VSS}
T {grounds the mirror gate line while EN is low} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=MOUTEA w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l9 lab=IB_EA}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l12 lab=VSS}
T {1:1} 1860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -300 0 0 {name=MOUTGS w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l13 lab=IB_GS}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l16 lab=VSS}
T {1:1} 2560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MOUTTC w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=IB_TC}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
T {1:1} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MENINVN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l21 lab=ENA_N}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MENINVP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l25 lab=ENA_N}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l27 lab=VIN}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -100 0 0 {name=MENBUFN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l29 lab=ENA}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l30 lab=ENA_N}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MENBUFP w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l33 lab=ENA}
C {devices/lab_pin.sym} 380 100 0 0 {name=l34 lab=ENA_N}
C {devices/lab_pin.sym} 420 70 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 420 100 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/rhigh.sym} 1100 100 0 0 {name=RDELAY w=0.5e-6 l=680e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l37 lab=ENA}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l38 lab=DELAY}
T {about 2 Mohm} 1160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=CDELAY model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l39 lab=DELAY}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l40 lab=VSS}
T {5.4 pF, crosses mid-supply about 8 us after EN, once VOUT has settled} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 0 {name=MDELAYRESET w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l41 lab=DELAY}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l42 lab=ENA_N}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l44 lab=VSS}
T {empties CDELAY at once when EN falls} 2560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MRESTOREN w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l45 lab=RESTORE}
C {devices/lab_pin.sym} 380 300 0 0 {name=l46 lab=DELAY}
C {devices/lab_pin.sym} 420 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l48 lab=VSS}
T {long to limit crowbar current on the slow edge} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=MRESTOREP w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l49 lab=RESTORE}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l50 lab=DELAY}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l51 lab=VIN}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l52 lab=VIN}
