v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass device unit, one of 16} -200 -140 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -80 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -40 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=PG}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=VOUT}
T {16 units give 5120 um, 53 mA at slow_hot with 0.25 V across and PG at 0.15 V} 60 -40 0 0 0.2 0.2 {}
T {10 um fingers, L 0.45 um for gate area against drain resistance} 60 -20 0 0 0.2 0.2 {}
