v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias, enable and restore delay} -320 -660 0 0 0.4 0.4 {}
T {enable and restore delay} -200 -600 0 0 0.3 0.3 {}
T {bias mirror} -200 -10 0 0 0.3 0.3 {}
C {devices/iopin.sym} -320 -500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -320 260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -200 -250 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 1560 -410 0 0 {name=p5 lab=ENA}
C {devices/opin.sym} 1560 -450 0 0 {name=p6 lab=ENA_N}
C {devices/opin.sym} 1560 -250 0 0 {name=p7 lab=RESTORE}
C {devices/opin.sym} 1560 0 0 0 {name=p8 lab=IB_EA}
C {devices/opin.sym} 1560 40 0 0 {name=p9 lab=IB_GS}
C {devices/opin.sym} 1560 80 0 0 {name=p10 lab=IB_TC}
N -320 -500 20 -500 {lab=VIN}
N 20 -500 320 -500 {lab=VIN}
N 320 -500 1120 -500 {lab=VIN}
N -320 -60 20 -60 {lab=VSS}
N 20 -60 320 -60 {lab=VSS}
N 320 -60 580 -60 {lab=VSS}
N 580 -60 760 -60 {lab=VSS}
N 760 -60 1120 -60 {lab=VSS}
N -320 -60 -320 260 {lab=VSS}
N -320 260 20 260 {lab=VSS}
N 20 260 280 260 {lab=VSS}
N 280 260 620 260 {lab=VSS}
N 620 260 920 260 {lab=VSS}
N 920 260 1220 260 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MENINVP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MENINVN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 -250 -80 -250 {lab=EN}
N -80 -340 -80 -250 {lab=EN}
N -80 -250 -80 -160 {lab=EN}
N -80 -340 -20 -340 {lab=EN}
N -80 -160 -20 -160 {lab=EN}
N 20 -500 20 -380 {lab=VIN}
N 20 -380 20 -370 {lab=VIN}
N 20 -340 30 -340 {lab=VIN}
N 30 -380 30 -340 {lab=VIN}
N 20 -380 30 -380 {lab=VIN}
N 20 -310 20 -250 {lab=ENA_N}
N 20 -250 20 -190 {lab=ENA_N}
N 20 -130 20 -120 {lab=VSS}
N 20 -120 20 -60 {lab=VSS}
N 20 -160 30 -160 {lab=VSS}
N 30 -160 30 -120 {lab=VSS}
N 20 -120 30 -120 {lab=VSS}
N 20 -250 220 -250 {lab=ENA_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -340 0 0 {name=MENBUFP w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 0 {name=MENBUFN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -450 220 -340 {lab=ENA_N}
N 220 -340 220 -250 {lab=ENA_N}
N 220 -250 220 -160 {lab=ENA_N}
N 220 -160 220 -100 {lab=ENA_N}
N 220 -340 280 -340 {lab=ENA_N}
N 220 -160 280 -160 {lab=ENA_N}
N 320 -500 320 -380 {lab=VIN}
N 320 -380 320 -370 {lab=VIN}
N 320 -340 330 -340 {lab=VIN}
N 330 -380 330 -340 {lab=VIN}
N 320 -380 330 -380 {lab=VIN}
N 320 -310 320 -250 {lab=ENA}
N 320 -250 320 -190 {lab=ENA}
N 320 -130 320 -120 {lab=VSS}
N 320 -120 320 -60 {lab=VSS}
N 320 -160 330 -160 {lab=VSS}
N 330 -160 330 -120 {lab=VSS}
N 320 -120 330 -120 {lab=VSS}
N 220 -450 1560 -450 {lab=ENA_N}
N 220 -100 380 -100 {lab=ENA_N}
N 380 -100 480 -100 {lab=ENA_N}
N 320 -250 440 -250 {lab=ENA}
N 440 -410 440 -250 {lab=ENA}
N 440 -410 760 -410 {lab=ENA}
N 760 -410 1560 -410 {lab=ENA}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -160 0 0 {name=MDELAYRESET w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {empties CDELAY at once
when EN falls} 600 -115 0 0 0.2 0.2 {}
N 480 -160 480 -100 {lab=ENA_N}
N 480 -160 540 -160 {lab=ENA_N}
N 580 -190 580 -220 {lab=DELAY}
N 580 -130 580 -120 {lab=VSS}
N 580 -120 580 -60 {lab=VSS}
N 580 -160 590 -160 {lab=VSS}
N 590 -160 590 -120 {lab=VSS}
N 580 -120 590 -120 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 760 -300 0 0 {name=RDELAY w=0.5e-6 l=680e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {RDELAY rhigh
w=0.5e-6 l=680e-6
about 2 Mohm} 780 -340 0 0 0.2 0.2 {}
N 760 -410 760 -330 {lab=ENA}
N 760 -270 760 -220 {lab=DELAY}
N 580 -220 760 -220 {lab=DELAY}
N 760 -220 1020 -220 {lab=DELAY}
C {devices/lab_wire.sym} 960 -220 0 0 {name=l1 sig_type=std_logic lab=DELAY}
C {sg13g2_pr/cap_cmim.sym} 760 -160 0 0 {name=CDELAY model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
T {5.4 pF, crosses mid-supply
about 8 us after EN,
once VOUT has settled} 780 -120 0 0 0.2 0.2 {}
N 760 -220 760 -190 {lab=DELAY}
N 760 -130 760 -60 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -340 0 0 {name=MRESTOREP w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -160 0 0 {name=MRESTOREN w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long to limit crowbar current
on the slow edge} 1140 -115 0 0 0.2 0.2 {}
N 1020 -340 1020 -220 {lab=DELAY}
N 1020 -220 1020 -160 {lab=DELAY}
N 1020 -340 1080 -340 {lab=DELAY}
N 1020 -160 1080 -160 {lab=DELAY}
N 1120 -500 1120 -380 {lab=VIN}
N 1120 -380 1120 -370 {lab=VIN}
N 1120 -340 1130 -340 {lab=VIN}
N 1130 -380 1130 -340 {lab=VIN}
N 1120 -380 1130 -380 {lab=VIN}
N 1120 -310 1120 -250 {lab=RESTORE}
N 1120 -250 1120 -190 {lab=RESTORE}
N 1120 -250 1560 -250 {lab=RESTORE}
N 1120 -130 1120 -120 {lab=VSS}
N 1120 -120 1120 -60 {lab=VSS}
N 1120 -160 1130 -160 {lab=VSS}
N 1130 -160 1130 -120 {lab=VSS}
N 1120 -120 1130 -120 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MREFERENCE w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 uA diode} 40 180 0 0 0.2 0.2 {}
N -200 60 -100 60 {lab=IBIAS}
N -100 60 20 60 {lab=IBIAS}
N 20 60 280 60 {lab=IBIAS}
N 20 60 20 110 {lab=IBIAS}
N -100 60 -100 210 {lab=IBIAS}
N -100 210 -20 210 {lab=IBIAS}
N -20 140 -20 210 {lab=IBIAS}
N 20 170 20 180 {lab=VSS}
N 20 180 20 260 {lab=VSS}
N 20 140 30 140 {lab=VSS}
N 30 140 30 180 {lab=VSS}
N 20 180 30 180 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 1 {name=MPOWERDOWN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {grounds the mirror gate line
while EN is low} 330 160 0 0 0.2 0.2 {}
N 280 60 280 110 {lab=IBIAS}
N 380 -100 380 140 {lab=ENA_N}
N 320 140 380 140 {lab=ENA_N}
N 280 170 280 180 {lab=VSS}
N 280 180 280 260 {lab=VSS}
N 270 140 280 140 {lab=VSS}
N 270 140 270 180 {lab=VSS}
N 270 180 280 180 {lab=VSS}
N -20 210 580 210 {lab=IBIAS}
N 580 210 880 210 {lab=IBIAS}
N 880 210 1180 210 {lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 140 0 0 {name=MOUTEA w=2.06u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.03 uA, the stacked
diode of error_amp} 640 180 0 0 0.2 0.2 {}
N 580 140 580 210 {lab=IBIAS}
N 620 110 620 0 {lab=IB_EA}
N 620 0 1560 0 {lab=IB_EA}
N 620 170 620 180 {lab=VSS}
N 620 180 620 260 {lab=VSS}
N 620 140 630 140 {lab=VSS}
N 630 140 630 180 {lab=VSS}
N 620 180 630 180 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 140 0 0 {name=MOUTGS w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1} 940 180 0 0 0.2 0.2 {}
N 880 140 880 210 {lab=IBIAS}
N 920 110 920 40 {lab=IB_GS}
N 920 40 1560 40 {lab=IB_GS}
N 920 170 920 180 {lab=VSS}
N 920 180 920 260 {lab=VSS}
N 920 140 930 140 {lab=VSS}
N 930 140 930 180 {lab=VSS}
N 920 180 930 180 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=MOUTTC w=2.14u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.07 uA, the 2 um
diode of transconductor} 1240 180 0 0 0.2 0.2 {}
N 1180 140 1180 210 {lab=IBIAS}
N 1220 110 1220 80 {lab=IB_TC}
N 1220 80 1560 80 {lab=IB_TC}
N 1220 170 1220 180 {lab=VSS}
N 1220 180 1220 260 {lab=VSS}
N 1220 140 1230 140 {lab=VSS}
N 1230 140 1230 180 {lab=VSS}
N 1220 180 1230 180 {lab=VSS}
