v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1
pmos_slvt
nfin=6} 50 -105 0 0 0.2 0.2 {}
T {M2
pmos_slvt
nfin=6} 230 -105 0 0 0.2 0.2 {}
T {M3
nmos_slvt
nfin=6} 50 15 0 0 0.2 0.2 {}
T {M4
nmos_slvt
nfin=6} 50 115 0 0 0.2 0.2 {}
T {6 fins against the chain noise
in the lines' signal path} 300 -100 0 0 0.2 0.2 {}
T {stack not upsized,
to keep the input load small} 130 60 0 0 0.2 0.2 {}
N 20 -160 40 -160 {lab=VDD}
N 40 -160 200 -160 {lab=VDD}
N 200 -160 220 -160 {lab=VDD}
N 220 -160 480 -160 {lab=VDD}
N 20 -160 20 -110 {lab=VDD}
N 40 -160 40 -80 {lab=VDD}
N 20 -80 40 -80 {lab=VDD}
N 200 -160 200 -110 {lab=VDD}
N 220 -160 220 -80 {lab=VDD}
N 200 -80 220 -80 {lab=VDD}
N 20 -50 20 -20 {lab=Y}
N 200 -50 200 -20 {lab=Y}
N 20 -20 200 -20 {lab=Y}
N 200 -20 480 -20 {lab=Y}
N 20 -20 20 10 {lab=Y}
N 20 70 20 90 {lab=mid}
N 20 90 20 110 {lab=mid}
N 20 170 20 240 {lab=VSS}
N 20 40 40 40 {lab=VSS}
N 20 140 40 140 {lab=VSS}
N 40 40 40 140 {lab=VSS}
N 40 140 40 240 {lab=VSS}
N 20 240 40 240 {lab=VSS}
N 40 240 480 240 {lab=VSS}
N -140 40 -60 40 {lab=A}
N -60 -80 -60 40 {lab=A}
N -60 -80 -20 -80 {lab=A}
N -60 40 -20 40 {lab=A}
N -140 140 -20 140 {lab=B}
C {devices/pmos4.sym} 0 -80 0 0 {name=M1 model=pmos_slvt nfin=6 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 180 -80 0 0 {name=M2 model=pmos_slvt nfin=6 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 40 0 0 {name=M3 model=nmos_slvt nfin=6 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 140 0 0 {name=M4 model=nmos_slvt nfin=6 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 160 -80 0 0 {name=l1 lab=B}
C {devices/lab_wire.sym} 20 90 0 0 {name=l2 lab=mid}
C {devices/ipin.sym} -140 40 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -140 140 0 0 {name=p2 lab=B}
C {devices/opin.sym} 480 -20 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 480 -160 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 480 240 0 0 {name=p5 lab=VSS}
