v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1
pmos_slvt
nfin=4} 50 -85 0 0 0.2 0.2 {}
T {M2
nmos_slvt
nfin=4} 50 35 0 0 0.2 0.2 {}
T {as wide as M2: slvt p and n
drive about alike} 130 -80 0 0 0.2 0.2 {}
N 20 -140 40 -140 {lab=VDD}
N 40 -140 320 -140 {lab=VDD}
N 20 -140 20 -90 {lab=VDD}
N 40 -140 40 -60 {lab=VDD}
N 20 -60 40 -60 {lab=VDD}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 320 0 {lab=Y}
N 20 140 40 140 {lab=VSS}
N 40 140 320 140 {lab=VSS}
N 20 90 20 140 {lab=VSS}
N 40 60 40 140 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N -120 0 -60 0 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
C {devices/pmos4.sym} 0 -60 0 0 {name=M1 model=pmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 60 0 0 {name=M2 model=nmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 320 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 320 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 320 140 0 0 {name=p4 lab=VSS}
