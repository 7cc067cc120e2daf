v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baseline amplifier, class A, two stages} -300 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -300 -10 0 0 {name=p4 lab=FB}
C {devices/opin.sym} 1450 -80 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} 1450 40 0 0 {name=p6 lab=VOUT}
C {devices/ipin.sym} -300 -200 0 0 {name=p7 lab=IB}
C {devices/ipin.sym} 1070 -280 0 0 {name=p8 lab=ENA}
N -300 -400 -80 -400 {lab=VIN}
N -80 -400 240 -400 {lab=VIN}
N 240 -400 540 -400 {lab=VIN}
N 540 -400 820 -400 {lab=VIN}
N 820 -400 1170 -400 {lab=VIN}
N -300 240 120 240 {lab=VSS}
N 120 240 380 240 {lab=VSS}
N 380 240 820 240 {lab=VSS}
N -300 -200 -120 -200 {lab=IB}
N -120 -200 -80 -200 {lab=IB}
N -80 -200 200 -200 {lab=IB}
N 200 -200 500 -200 {lab=IB}
N 500 -200 780 -200 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -330 0 0 {name=MBIASTOP w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -250 0 0 {name=MBIAS w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference diode, two units
in series, as in error_amp} -40 -300 0 0 0.2 0.2 {}
N -80 -400 -80 -370 {lab=VIN}
N -80 -370 -80 -360 {lab=VIN}
N -80 -330 -70 -330 {lab=VIN}
N -70 -370 -70 -330 {lab=VIN}
N -80 -370 -70 -370 {lab=VIN}
N -80 -300 -80 -280 {lab=BIAS_MID}
C {devices/lab_wire.sym} -80 -290 0 1 {name=l4 sig_type=std_logic lab=BIAS_MID}
N -80 -250 -60 -250 {lab=VIN}
N -60 -370 -60 -250 {lab=VIN}
N -70 -370 -60 -370 {lab=VIN}
N -120 -330 -120 -250 {lab=IB}
N -120 -250 -120 -200 {lab=IB}
N -80 -220 -80 -200 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -280 0 0 {name=MTAIL w=32u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 units, 8 uA} 260 -240 0 0 0.2 0.2 {}
N 240 -400 240 -320 {lab=VIN}
N 240 -320 240 -310 {lab=VIN}
N 240 -280 250 -280 {lab=VIN}
N 250 -320 250 -280 {lab=VIN}
N 240 -320 250 -320 {lab=VIN}
N 200 -280 200 -200 {lab=IB}
N 240 -250 240 -140 {lab=TAIL}
N 120 -140 240 -140 {lab=TAIL}
N 240 -140 380 -140 {lab=TAIL}
C {devices/lab_wire.sym} 330 -140 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -280 0 0 {name=MSHIFT w=64u l=2u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 units, 16 uA, sets the
second-stage current
with a 1:1 mirror} 560 -245 0 0 0.2 0.2 {}
N 540 -400 540 -320 {lab=VIN}
N 540 -320 540 -310 {lab=VIN}
N 540 -280 550 -280 {lab=VIN}
N 550 -320 550 -280 {lab=VIN}
N 540 -320 550 -320 {lab=VIN}
N 500 -280 500 -200 {lab=IB}
N 540 -250 540 60 {lab=DRAIN_FB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -80 0 0 {name=MINREF w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -300 -80 80 -80 {lab=VREF}
N 120 -140 120 -120 {lab=TAIL}
N 120 -120 120 -110 {lab=TAIL}
N 120 -80 130 -80 {lab=TAIL}
N 130 -120 130 -80 {lab=TAIL}
N 120 -120 130 -120 {lab=TAIL}
N 120 -50 120 20 {lab=DRAIN_REF}
N 120 20 120 40 {lab=DRAIN_REF}
N 120 40 120 90 {lab=DRAIN_REF}
C {devices/lab_wire.sym} 120 20 0 0 {name=l2 sig_type=std_logic lab=DRAIN_REF}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -80 0 0 {name=MINFB w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same pair as the
error amplifier} 400 -40 0 0 0.2 0.2 {}
N -300 -10 300 -10 {lab=FB}
N 300 -80 300 -10 {lab=FB}
N 300 -80 340 -80 {lab=FB}
N 380 -140 380 -120 {lab=TAIL}
N 380 -120 380 -110 {lab=TAIL}
N 380 -80 390 -80 {lab=TAIL}
N 390 -120 390 -80 {lab=TAIL}
N 380 -120 390 -120 {lab=TAIL}
N 380 -50 380 60 {lab=DRAIN_FB}
N 380 60 380 90 {lab=DRAIN_FB}
N 380 60 540 60 {lab=DRAIN_FB}
N 540 60 540 120 {lab=DRAIN_FB}
C {devices/lab_wire.sym} 520 60 0 0 {name=l3 sig_type=std_logic lab=DRAIN_FB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 120 0 0 {name=MDIODEREF w=16u l=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 uA at the same density} 140 170 0 0 0.2 0.2 {}
N 20 120 80 120 {lab=DRAIN_REF}
N 20 40 20 120 {lab=DRAIN_REF}
N 20 40 120 40 {lab=DRAIN_REF}
N 120 150 120 160 {lab=VSS}
N 120 160 120 240 {lab=VSS}
N 120 120 130 120 {lab=VSS}
N 130 120 130 160 {lab=VSS}
N 120 160 130 160 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 1 {name=MDIODEFB w=64u l=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror input, carries
4 uA of signal side
plus 16 uA} 440 140 0 0 0.2 0.2 {}
N 420 120 540 120 {lab=DRAIN_FB}
N 540 120 780 120 {lab=DRAIN_FB}
N 380 150 380 160 {lab=VSS}
N 380 160 380 240 {lab=VSS}
N 370 120 380 120 {lab=VSS}
N 370 120 370 160 {lab=VSS}
N 370 160 380 160 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -280 0 0 {name=MSOURCE w=80u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 units, 20 uA, matches
half the tail plus MSHIFT} 840 -245 0 0 0.2 0.2 {}
N 820 -400 820 -320 {lab=VIN}
N 820 -320 820 -310 {lab=VIN}
N 820 -280 830 -280 {lab=VIN}
N 830 -320 830 -280 {lab=VIN}
N 820 -320 830 -320 {lab=VIN}
N 780 -280 780 -200 {lab=IB}
N 820 -250 820 -80 {lab=PG}
N 820 -80 820 90 {lab=PG}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=MSECOND w=64u l=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {common source, 1:1 with
MDIODEFB, long for gain} 840 160 0 0 0.2 0.2 {}
N 820 150 820 160 {lab=VSS}
N 820 160 820 240 {lab=VSS}
N 820 120 830 120 {lab=VSS}
N 830 120 830 160 {lab=VSS}
N 820 160 830 160 {lab=VSS}
N 820 -80 1170 -80 {lab=PG}
N 1170 -80 1300 -80 {lab=PG}
N 1300 -80 1450 -80 {lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -280 0 0 {name=MCLAMP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the pass device
off while ENA is low} 1190 -245 0 0 0.2 0.2 {}
N 1070 -280 1130 -280 {lab=ENA}
N 1170 -400 1170 -320 {lab=VIN}
N 1170 -320 1170 -310 {lab=VIN}
N 1170 -280 1180 -280 {lab=VIN}
N 1180 -320 1180 -280 {lab=VIN}
N 1170 -320 1180 -320 {lab=VIN}
N 1170 -250 1170 -80 {lab=PG}
C {sg13g2_pr/cap_cmim.sym} 1300 -20 0 0 {name=CMILLER model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
T {7.4 pF, crossover near
200 kHz at 0 mA} 1320 20 0 0 0.2 0.2 {}
N 1300 -80 1300 -50 {lab=PG}
N 1300 10 1300 40 {lab=VOUT}
N 1300 40 1450 40 {lab=VOUT}
