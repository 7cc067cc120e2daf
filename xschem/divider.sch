v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback divider, ratio 3, 30 kohm} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=FB_DIV}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -150 0 0 {name=R1 w=8e-6 l=57.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 lab=MID}
T {10 kohm units, two in the upper leg for a 3:1 ratio; 8 um by 57 um for 0.24% mismatch each (kit: 5% over the square root of the area in um2)} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -50 0 0 {name=R2 w=8e-6 l=57.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l3 lab=MID}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l4 lab=FB_DIV}
C {sg13g2_pr/rhigh.sym} 0 50 0 0 {name=R3 w=8e-6 l=57.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 20 0 0 {name=l5 lab=FB_DIV}
C {devices/lab_pin.sym} 0 80 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l8 lab=FB_DIV}
T {beta near 1 above 1 MHz} 340 -110 0 0 0.2 0.2 {}
