v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1
pmos_slvt
nfin=2} 80 -135 0 0 0.2 0.2 {}
T {M2
nmos_slvt
nfin=2} 80 105 0 0 0.2 0.2 {}
T {always-on pass gate of rep
2 fins: it passes a slower edge than
inv_fb, so it is sized to arrive
about 1 ps early} 200 -110 0 0 0.2 0.2 {}
N 0 -160 440 -160 {lab=VDD}
N 0 -160 0 -100 {lab=VDD}
N 0 -60 0 -40 {lab=VSS}
N 0 60 0 40 {lab=VDD}
N 0 100 0 160 {lab=VSS}
N 0 160 440 160 {lab=VSS}
N -180 0 -60 0 {lab=A}
N -60 -100 -30 -100 {lab=A}
N -60 -100 -60 0 {lab=A}
N -60 0 -60 100 {lab=A}
N -60 100 -30 100 {lab=A}
N 30 -100 60 -100 {lab=Y}
N 60 -100 60 0 {lab=Y}
N 60 0 60 100 {lab=Y}
N 30 100 60 100 {lab=Y}
N 60 0 440 0 {lab=Y}
C {devices/pmos4.sym} 0 -80 3 0 {name=M1 model=pmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/nmos4.sym} 0 80 1 0 {name=M2 model=nmos_slvt nfin=2 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 0 40 0 0 {name=l2 lab=VDD}
C {devices/ipin.sym} -180 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 440 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 440 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 440 160 0 0 {name=p4 lab=VSS}
