v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1
pmos_slvt
nfin=4} 50 -105 0 0 0.2 0.2 {}
T {M2
pmos_slvt
nfin=4} 210 -105 0 0 0.2 0.2 {}
T {M3
pmos_slvt
nfin=4} 370 -105 0 0 0.2 0.2 {}
T {M4
nmos_slvt
nfin=4} 50 15 0 0 0.2 0.2 {}
T {M5
nmos_slvt
nfin=4} 50 115 0 0 0.2 0.2 {}
T {M6
nmos_slvt
nfin=4} 50 215 0 0 0.2 0.2 {}
T {4 fins like nand2_s4, so the
detector's gates switch alike} 450 -100 0 0 0.2 0.2 {}
T {A sits next to Y for the
late clock and data edges} 130 20 0 0 0.2 0.2 {}
T {stack not upsized, to keep
the input load small} 130 170 0 0 0.2 0.2 {}
N 20 -160 40 -160 {lab=VDD}
N 40 -160 180 -160 {lab=VDD}
N 180 -160 200 -160 {lab=VDD}
N 200 -160 340 -160 {lab=VDD}
N 340 -160 360 -160 {lab=VDD}
N 360 -160 640 -160 {lab=VDD}
N 20 -160 20 -110 {lab=VDD}
N 40 -160 40 -80 {lab=VDD}
N 20 -80 40 -80 {lab=VDD}
N 180 -160 180 -110 {lab=VDD}
N 200 -160 200 -80 {lab=VDD}
N 180 -80 200 -80 {lab=VDD}
N 340 -160 340 -110 {lab=VDD}
N 360 -160 360 -80 {lab=VDD}
N 340 -80 360 -80 {lab=VDD}
N 20 -50 20 -20 {lab=Y}
N 180 -50 180 -20 {lab=Y}
N 340 -50 340 -20 {lab=Y}
N 20 -20 180 -20 {lab=Y}
N 180 -20 340 -20 {lab=Y}
N 340 -20 640 -20 {lab=Y}
N 20 -20 20 10 {lab=Y}
N 20 70 20 90 {lab=mid1}
N 20 90 20 110 {lab=mid1}
N 20 170 20 190 {lab=mid2}
N 20 190 20 210 {lab=mid2}
N 20 270 20 340 {lab=VSS}
N 20 40 40 40 {lab=VSS}
N 20 140 40 140 {lab=VSS}
N 20 240 40 240 {lab=VSS}
N 40 40 40 140 {lab=VSS}
N 40 140 40 240 {lab=VSS}
N 40 240 40 340 {lab=VSS}
N 20 340 40 340 {lab=VSS}
N 40 340 640 340 {lab=VSS}
N -140 40 -60 40 {lab=A}
N -60 -80 -60 40 {lab=A}
N -60 -80 -20 -80 {lab=A}
N -60 40 -20 40 {lab=A}
N -140 140 -20 140 {lab=B}
N -140 240 -20 240 {lab=C}
C {devices/pmos4.sym} 0 -80 0 0 {name=M1 model=pmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 160 -80 0 0 {name=M2 model=pmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 320 -80 0 0 {name=M3 model=pmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 40 0 0 {name=M4 model=nmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 140 0 0 {name=M5 model=nmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 240 0 0 {name=M6 model=nmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l1 lab=B}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l2 lab=C}
C {devices/lab_wire.sym} 20 90 0 0 {name=l3 lab=mid1}
C {devices/lab_wire.sym} 20 190 0 0 {name=l4 lab=mid2}
C {devices/ipin.sym} -140 40 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -140 140 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -140 240 0 0 {name=p3 lab=C}
C {devices/opin.sym} 640 -20 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 640 -160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 640 340 0 0 {name=p6 lab=VSS}
