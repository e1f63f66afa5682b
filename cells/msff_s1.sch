v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static master-slave flop, rising edge, inverted output} -80 -300 0 0 0.3 0.3 {}
T {clocked feedback in both latches, so no node
floats while the clock rests; 1 fin keeps the
clock load small, 2 on the output stage} 1780 -260 0 0 0.2 0.2 {}
T {M1
pmos_slvt
nfin=1} 50 -85 0 0 0.2 0.2 {}
T {M2
nmos_slvt
nfin=1} 50 35 0 0 0.2 0.2 {}
T {M4
pmos_slvt
nfin=1} 230 -135 0 0 0.2 0.2 {}
T {M3
nmos_slvt
nfin=1} 230 105 0 0 0.2 0.2 {}
T {M5
pmos_slvt
nfin=1} 490 -85 0 0 0.2 0.2 {}
T {M6
nmos_slvt
nfin=1} 490 35 0 0 0.2 0.2 {}
T {M7
pmos_slvt
nfin=1} 710 -85 0 0 0.2 0.2 {}
T {M8
nmos_slvt
nfin=1} 710 35 0 0 0.2 0.2 {}
T {M10
pmos_slvt
nfin=1} 890 -135 0 0 0.2 0.2 {}
T {M9
nmos_slvt
nfin=1} 890 105 0 0 0.2 0.2 {}
T {M12
pmos_slvt
nfin=1} 1110 -135 0 0 0.2 0.2 {}
T {M11
nmos_slvt
nfin=1} 1110 105 0 0 0.2 0.2 {}
T {M13
pmos_slvt
nfin=1} 1370 -85 0 0 0.2 0.2 {}
T {M14
nmos_slvt
nfin=1} 1370 35 0 0 0.2 0.2 {}
T {M15
pmos_slvt
nfin=2} 1590 -85 0 0 0.2 0.2 {}
T {M16
nmos_slvt
nfin=2} 1590 35 0 0 0.2 0.2 {}
T {M18
pmos_slvt
nfin=1} 1770 -135 0 0 0.2 0.2 {}
T {M17
nmos_slvt
nfin=1} 1770 105 0 0 0.2 0.2 {}
N 20 -160 20 -90 {lab=VDD}
N 40 -160 40 -60 {lab=VDD}
N 20 -60 40 -60 {lab=VDD}
N 20 90 20 160 {lab=VSS}
N 40 60 40 160 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 20 -30 20 0 {lab=CKN}
N 20 0 20 30 {lab=CKN}
N 20 0 100 0 {lab=CKN}
N -80 0 -60 0 {lab=CK}
N -60 -60 -60 0 {lab=CK}
N -60 0 -60 60 {lab=CK}
N -60 -60 -20 -60 {lab=CK}
N -60 60 -20 60 {lab=CK}
N 140 0 160 0 {lab=D}
N 160 -80 160 0 {lab=D}
N 160 0 160 80 {lab=D}
N 160 -80 190 -80 {lab=D}
N 160 80 190 80 {lab=D}
N 250 -80 280 -80 {lab=m}
N 280 -80 280 0 {lab=m}
N 280 0 280 80 {lab=m}
N 250 80 280 80 {lab=m}
N 280 0 320 0 {lab=m}
N 220 -80 220 -160 {lab=VDD}
N 220 80 220 160 {lab=VSS}
N 220 -40 220 -20 {lab=CK}
N 220 40 220 20 {lab=CKN}
N 460 -160 460 -90 {lab=VDD}
N 480 -160 480 -60 {lab=VDD}
N 460 -60 480 -60 {lab=VDD}
N 460 90 460 160 {lab=VSS}
N 480 60 480 160 {lab=VSS}
N 460 60 480 60 {lab=VSS}
N 460 -30 460 0 {lab=mb}
N 460 0 460 30 {lab=mb}
N 460 0 540 0 {lab=mb}
N 360 0 380 0 {lab=m}
N 380 -60 380 0 {lab=m}
N 380 0 380 60 {lab=m}
N 380 -60 420 -60 {lab=m}
N 380 60 420 60 {lab=m}
N 680 -160 680 -90 {lab=VDD}
N 700 -160 700 -60 {lab=VDD}
N 680 -60 700 -60 {lab=VDD}
N 680 90 680 160 {lab=VSS}
N 700 60 700 160 {lab=VSS}
N 680 60 700 60 {lab=VSS}
N 680 -30 680 0 {lab=mf}
N 680 0 680 30 {lab=mf}
N 680 0 760 0 {lab=mf}
N 580 0 600 0 {lab=mb}
N 600 -60 600 0 {lab=mb}
N 600 0 600 60 {lab=mb}
N 600 -60 640 -60 {lab=mb}
N 600 60 640 60 {lab=mb}
N 800 0 820 0 {lab=mf}
N 820 -80 820 0 {lab=mf}
N 820 0 820 80 {lab=mf}
N 820 -80 850 -80 {lab=mf}
N 820 80 850 80 {lab=mf}
N 910 -80 940 -80 {lab=m}
N 940 -80 940 0 {lab=m}
N 940 0 940 80 {lab=m}
N 910 80 940 80 {lab=m}
N 940 0 980 0 {lab=m}
N 880 -80 880 -160 {lab=VDD}
N 880 80 880 160 {lab=VSS}
N 880 -40 880 -20 {lab=CKN}
N 880 40 880 20 {lab=CK}
N 1020 0 1040 0 {lab=mb}
N 1040 -80 1040 0 {lab=mb}
N 1040 0 1040 80 {lab=mb}
N 1040 -80 1070 -80 {lab=mb}
N 1040 80 1070 80 {lab=mb}
N 1130 -80 1160 -80 {lab=s}
N 1160 -80 1160 0 {lab=s}
N 1160 0 1160 80 {lab=s}
N 1130 80 1160 80 {lab=s}
N 1160 0 1200 0 {lab=s}
N 1100 -80 1100 -160 {lab=VDD}
N 1100 80 1100 160 {lab=VSS}
N 1100 -40 1100 -20 {lab=CKN}
N 1100 40 1100 20 {lab=CK}
N 1340 -160 1340 -90 {lab=VDD}
N 1360 -160 1360 -60 {lab=VDD}
N 1340 -60 1360 -60 {lab=VDD}
N 1340 90 1340 160 {lab=VSS}
N 1360 60 1360 160 {lab=VSS}
N 1340 60 1360 60 {lab=VSS}
N 1340 -30 1340 0 {lab=sb}
N 1340 0 1340 30 {lab=sb}
N 1340 0 1420 0 {lab=sb}
N 1240 0 1260 0 {lab=s}
N 1260 -60 1260 0 {lab=s}
N 1260 0 1260 60 {lab=s}
N 1260 -60 1300 -60 {lab=s}
N 1260 60 1300 60 {lab=s}
N 1560 -160 1560 -90 {lab=VDD}
N 1580 -160 1580 -60 {lab=VDD}
N 1560 -60 1580 -60 {lab=VDD}
N 1560 90 1560 160 {lab=VSS}
N 1580 60 1580 160 {lab=VSS}
N 1560 60 1580 60 {lab=VSS}
N 1560 -30 1560 0 {lab=QB}
N 1560 0 1560 30 {lab=QB}
N 1560 0 1640 0 {lab=QB}
N 1460 0 1480 0 {lab=sb}
N 1480 -60 1480 0 {lab=sb}
N 1480 0 1480 60 {lab=sb}
N 1480 -60 1520 -60 {lab=sb}
N 1480 60 1520 60 {lab=sb}
N 1680 0 1700 0 {lab=QB}
N 1700 -80 1700 0 {lab=QB}
N 1700 0 1700 80 {lab=QB}
N 1700 -80 1730 -80 {lab=QB}
N 1700 80 1730 80 {lab=QB}
N 1790 -80 1820 -80 {lab=s}
N 1820 -80 1820 0 {lab=s}
N 1820 0 1820 80 {lab=s}
N 1790 80 1820 80 {lab=s}
N 1820 0 1860 0 {lab=s}
N 1760 -80 1760 -160 {lab=VDD}
N 1760 80 1760 160 {lab=VSS}
N 1760 -40 1760 -20 {lab=CK}
N 1760 40 1760 20 {lab=CKN}
N 20 -160 40 -160 {lab=VDD}
N 40 -160 220 -160 {lab=VDD}
N 220 -160 460 -160 {lab=VDD}
N 460 -160 480 -160 {lab=VDD}
N 480 -160 680 -160 {lab=VDD}
N 680 -160 700 -160 {lab=VDD}
N 700 -160 880 -160 {lab=VDD}
N 880 -160 1100 -160 {lab=VDD}
N 1100 -160 1340 -160 {lab=VDD}
N 1340 -160 1360 -160 {lab=VDD}
N 1360 -160 1560 -160 {lab=VDD}
N 1560 -160 1580 -160 {lab=VDD}
N 1580 -160 1760 -160 {lab=VDD}
N 1760 -160 1980 -160 {lab=VDD}
N 20 160 40 160 {lab=VSS}
N 40 160 220 160 {lab=VSS}
N 220 160 460 160 {lab=VSS}
N 460 160 480 160 {lab=VSS}
N 480 160 680 160 {lab=VSS}
N 680 160 700 160 {lab=VSS}
N 700 160 880 160 {lab=VSS}
N 880 160 1100 160 {lab=VSS}
N 1100 160 1340 160 {lab=VSS}
N 1340 160 1360 160 {lab=VSS}
N 1360 160 1560 160 {lab=VSS}
N 1560 160 1580 160 {lab=VSS}
N 1580 160 1760 160 {lab=VSS}
N 1760 160 1980 160 {lab=VSS}
C {devices/pmos4.sym} 0 -60 0 0 {name=M1 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 60 0 0 {name=M2 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 lab=CKN}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 lab=CK}
C {devices/pmos4.sym} 220 -60 3 0 {name=M4 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 220 60 1 0 {name=M3 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 lab=D}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=m}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l5 lab=CK}
C {devices/lab_pin.sym} 220 20 0 0 {name=l6 lab=CKN}
C {devices/pmos4.sym} 440 -60 0 0 {name=M5 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 440 60 0 0 {name=M6 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 540 0 0 1 {name=l7 lab=mb}
C {devices/lab_pin.sym} 360 0 0 0 {name=l8 lab=m}
C {devices/pmos4.sym} 660 -60 0 0 {name=M7 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 660 60 0 0 {name=M8 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 760 0 0 1 {name=l9 lab=mf}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=mb}
C {devices/pmos4.sym} 880 -60 3 0 {name=M10 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 880 60 1 0 {name=M9 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 800 0 0 0 {name=l11 lab=mf}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 lab=m}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l13 lab=CKN}
C {devices/lab_pin.sym} 880 20 0 0 {name=l14 lab=CK}
C {devices/pmos4.sym} 1100 -60 3 0 {name=M12 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 1100 60 1 0 {name=M11 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 lab=mb}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l16 lab=s}
C {devices/lab_pin.sym} 1100 -20 0 0 {name=l17 lab=CKN}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l18 lab=CK}
C {devices/pmos4.sym} 1320 -60 0 0 {name=M13 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 1320 60 0 0 {name=M14 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l19 lab=sb}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l20 lab=s}
C {devices/pmos4.sym} 1540 -60 0 0 {name=M15 model=pmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 1540 60 0 0 {name=M16 model=nmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l21 lab=QB}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l22 lab=sb}
C {devices/pmos4.sym} 1760 -60 3 0 {name=M18 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 1760 60 1 0 {name=M17 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l24 lab=s}
C {devices/lab_pin.sym} 1760 -20 0 0 {name=l25 lab=CK}
C {devices/lab_pin.sym} 1760 20 0 0 {name=l26 lab=CKN}
C {devices/ipin.sym} -200 -240 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=CK}
C {devices/opin.sym} 2080 0 0 0 {name=p3 lab=QB}
C {devices/iopin.sym} 1980 -160 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 1980 160 0 0 {name=p5 lab=VSS}
