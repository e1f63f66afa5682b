v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flop, rising edge, inverted output} -200 -320 0 0 0.3 0.3 {}
T {2 fins throughout: ample at 3.2 GHz,
and a light load on the divider's clock} 640 -200 0 0 0.2 0.2 {}
T {M1
pmos_slvt
nfin=2} 50 -185 0 0 0.2 0.2 {}
T {M2
pmos_slvt
nfin=2} 50 -85 0 0 0.2 0.2 {}
T {M3
nmos_slvt
nfin=2} 50 155 0 0 0.2 0.2 {}
T {M4
pmos_slvt
nfin=2} 290 -185 0 0 0.2 0.2 {}
T {M5
nmos_slvt
nfin=2} 290 55 0 0 0.2 0.2 {}
T {M6
nmos_slvt
nfin=2} 290 155 0 0 0.2 0.2 {}
T {M7
pmos_slvt
nfin=2} 570 -185 0 0 0.2 0.2 {}
T {M8
nmos_slvt
nfin=2} 570 55 0 0 0.2 0.2 {}
T {M9
nmos_slvt
nfin=2} 570 155 0 0 0.2 0.2 {}
N 20 -240 40 -240 {lab=VDD}
N 40 -240 260 -240 {lab=VDD}
N 260 -240 280 -240 {lab=VDD}
N 280 -240 540 -240 {lab=VDD}
N 540 -240 560 -240 {lab=VDD}
N 560 -240 920 -240 {lab=VDD}
N 20 260 40 260 {lab=VSS}
N 40 260 260 260 {lab=VSS}
N 260 260 280 260 {lab=VSS}
N 280 260 540 260 {lab=VSS}
N 540 260 560 260 {lab=VSS}
N 560 260 920 260 {lab=VSS}
N 20 -240 20 -190 {lab=VDD}
N 20 -160 40 -160 {lab=VDD}
N 20 -60 40 -60 {lab=VDD}
N 40 -240 40 -160 {lab=VDD}
N 40 -160 40 -60 {lab=VDD}
N 20 -130 20 -110 {lab=x1}
N 20 -110 20 -90 {lab=x1}
N 20 -30 20 80 {lab=s1}
N 20 80 20 150 {lab=s1}
N 20 80 220 80 {lab=s1}
N 20 210 20 260 {lab=VSS}
N 20 180 40 180 {lab=VSS}
N 40 180 40 260 {lab=VSS}
N -200 60 -80 60 {lab=D}
N -80 -160 -80 60 {lab=D}
N -80 60 -80 180 {lab=D}
N -80 -160 -20 -160 {lab=D}
N -80 180 -20 180 {lab=D}
N -200 -60 -20 -60 {lab=CK}
N 260 -240 260 -190 {lab=VDD}
N 260 -160 280 -160 {lab=VDD}
N 280 -240 280 -160 {lab=VDD}
N 260 -130 260 -40 {lab=s2}
N 260 -40 260 50 {lab=s2}
N 260 -40 440 -40 {lab=s2}
N 260 110 260 130 {lab=x2}
N 260 130 260 150 {lab=x2}
N 260 210 260 260 {lab=VSS}
N 260 80 280 80 {lab=VSS}
N 260 180 280 180 {lab=VSS}
N 280 80 280 180 {lab=VSS}
N 280 180 280 260 {lab=VSS}
N 440 -160 440 -40 {lab=s2}
N 440 -40 440 180 {lab=s2}
N 440 -160 500 -160 {lab=s2}
N 440 180 500 180 {lab=s2}
N 540 -240 540 -190 {lab=VDD}
N 540 -160 560 -160 {lab=VDD}
N 560 -240 560 -160 {lab=VDD}
N 540 -130 540 -40 {lab=QB}
N 540 -40 540 50 {lab=QB}
N 540 -40 920 -40 {lab=QB}
N 540 110 540 130 {lab=x3}
N 540 130 540 150 {lab=x3}
N 540 210 540 260 {lab=VSS}
N 540 80 560 80 {lab=VSS}
N 540 180 560 180 {lab=VSS}
N 560 80 560 180 {lab=VSS}
N 560 180 560 260 {lab=VSS}
C {devices/pmos4.sym} 0 -160 0 0 {name=M1 model=pmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 0 -60 0 0 {name=M2 model=pmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 180 0 0 {name=M3 model=nmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 240 -160 0 0 {name=M4 model=pmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 240 80 0 0 {name=M5 model=nmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 240 180 0 0 {name=M6 model=nmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 520 -160 0 0 {name=M7 model=pmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 520 80 0 0 {name=M8 model=nmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 520 180 0 0 {name=M9 model=nmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_wire.sym} 20 -110 0 0 {name=l1 lab=x1}
C {devices/lab_wire.sym} 20 80 0 0 {name=l2 lab=s1}
C {devices/lab_wire.sym} 260 -40 0 0 {name=l3 lab=s2}
C {devices/lab_wire.sym} 260 130 0 0 {name=l4 lab=x2}
C {devices/lab_wire.sym} 540 130 0 0 {name=l5 lab=x3}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 220 180 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 500 80 0 0 {name=l8 lab=CK}
C {devices/ipin.sym} -200 60 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=CK}
C {devices/opin.sym} 920 -40 0 0 {name=p3 lab=QB}
C {devices/iopin.sym} 920 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 920 260 0 0 {name=p5 lab=VSS}
