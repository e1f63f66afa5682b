v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1
pmos_slvt
nfin=4} 50 -225 0 0 0.2 0.2 {}
T {M2
pmos_slvt
nfin=4} 50 -125 0 0 0.2 0.2 {}
T {M3
nmos_slvt
nfin=4} 50 35 0 0 0.2 0.2 {}
T {M4
nmos_slvt
nfin=4} 50 135 0 0 0.2 0.2 {}
T {4 fins: one interpolator slice,
matched to the lines' signal path} 130 -220 0 0 0.2 0.2 {}
T {enable pair next to Y, so a disabled
slice keeps its data devices off the
shared output} 130 -120 0 0 0.2 0.2 {}
N 20 -280 40 -280 {lab=VDD}
N 40 -280 360 -280 {lab=VDD}
N 20 -280 20 -230 {lab=VDD}
N 20 -200 40 -200 {lab=VDD}
N 20 -100 40 -100 {lab=VDD}
N 40 -280 40 -200 {lab=VDD}
N 40 -200 40 -100 {lab=VDD}
N 20 -170 20 -150 {lab=pmid}
N 20 -150 20 -130 {lab=pmid}
N 20 -70 20 -20 {lab=Y}
N 20 -20 20 30 {lab=Y}
N 20 -20 360 -20 {lab=Y}
N 20 90 20 110 {lab=nmid}
N 20 110 20 130 {lab=nmid}
N 20 190 20 260 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 20 160 40 160 {lab=VSS}
N 40 60 40 160 {lab=VSS}
N 40 160 40 260 {lab=VSS}
N 20 260 40 260 {lab=VSS}
N 40 260 360 260 {lab=VSS}
N -200 -20 -80 -20 {lab=A}
N -80 -200 -80 -20 {lab=A}
N -80 -20 -80 160 {lab=A}
N -80 -200 -20 -200 {lab=A}
N -80 160 -20 160 {lab=A}
N -200 -100 -20 -100 {lab=ENB}
N -200 60 -20 60 {lab=EN}
C {devices/pmos4.sym} 0 -200 0 0 {name=M1 model=pmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 0 -100 0 0 {name=M2 model=pmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 60 0 0 {name=M3 model=nmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 160 0 0 {name=M4 model=nmos_slvt nfin=4 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_wire.sym} 20 -150 0 0 {name=l1 lab=pmid}
C {devices/lab_wire.sym} 20 110 0 0 {name=l2 lab=nmid}
C {devices/ipin.sym} -200 -20 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} 360 -20 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 360 -280 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 360 260 0 0 {name=p6 lab=VSS}
