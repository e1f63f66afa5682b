v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 fins throughout: the lines' signal path needs 4 fins for matching; the stacked n pair is not upsized, which keeps the input load small} -160 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} -80 -60 0 0 {name=M1 model=pmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -60 -90 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -60 -60 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -60 -30 0 1 {name=l4 lab=Y}
C {devices/pmos4.sym} 80 -60 0 0 {name=M2 model=pmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 100 -90 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l8 lab=Y}
C {devices/nmos4.sym} 0 60 0 0 {name=M3 model=nmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=Y}
C {devices/lab_pin.sym} 20 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l12 lab=mid}
C {devices/nmos4.sym} 0 180 0 0 {name=M4 model=nmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 180 0 0 {name=l13 lab=B}
C {devices/lab_pin.sym} 20 150 0 1 {name=l14 lab=mid}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l16 lab=VSS}
C {devices/ipin.sym} -240 -20 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -240 20 0 0 {name=p2 lab=B}
C {devices/opin.sym} 240 -20 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 240 -120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 240 120 0 0 {name=p5 lab=VSS}
