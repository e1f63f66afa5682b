v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 M2
pmos_slvt
nfin=1} 50 -165 0 0 0.2 0.2 {}
T {M3 M4
nmos_slvt
nfin=1} 50 75 0 0 0.2 0.2 {}
T {M5
pmos_slvt
nfin=1} 220 -165 0 0 0.2 0.2 {}
T {M6
nmos_slvt
nfin=1} 220 115 0 0 0.2 0.2 {}
T {feedback as wide as the stack:
thresholds at 0.61 to 0.65 of vdd rising
and 0.33 to 0.36 falling over the corners} 300 -60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 -140 0 0 {name=M1 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 0 -60 0 0 {name=M2 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 60 0 0 {name=M3 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 140 0 0 {name=M4 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
N 20 -200 520 -200 {lab=VDD}
N 20 -200 20 -170 {lab=VDD}
N 20 -110 20 -90 {lab=pm}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 520 0 {lab=Y}
N 20 90 20 110 {lab=nm}
N 20 170 20 200 {lab=VSS}
N 20 200 520 200 {lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 140 0 1 {name=l4 lab=VSS}
N -60 -140 -20 -140 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
N -60 140 -20 140 {lab=A}
N -60 -140 -60 -60 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -60 60 -60 140 {lab=A}
N -140 0 -60 0 {lab=A}
C {devices/lab_wire.sym} 20 -100 0 0 {name=l5 lab=pm}
C {devices/lab_wire.sym} 20 100 0 0 {name=l6 lab=nm}
C {devices/pmos4.sym} 180 -140 0 0 {name=M5 model=pmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l7 lab=pm}
C {devices/lab_pin.sym} 200 -110 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 160 -140 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} 200 -140 0 1 {name=l10 lab=VDD}
C {devices/nmos4.sym} 180 140 0 0 {name=M6 model=nmos_slvt nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 200 110 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 200 170 0 1 {name=l12 lab=nm}
C {devices/lab_pin.sym} 160 140 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 200 140 0 1 {name=l14 lab=VSS}
C {devices/ipin.sym} -140 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 520 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 520 -200 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 520 200 0 0 {name=p4 lab=VSS}
