v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv_fb: 5 p fins against 4 n fins even out its rise and fall into the detector, which the symmetric pass gate of rep needs} -200 -260 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 -80 0 0 {name=M1 model=pmos_slvt nfin=5 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l4 lab=Y}
C {devices/nmos4.sym} 0 80 0 0 {name=M2 model=nmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 80 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 20 50 0 1 {name=l6 lab=Y}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 lab=VSS}
C {devices/ipin.sym} -400 20 0 0 {name=p1 lab=A}
C {devices/opin.sym} 400 60 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 400 -300 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 400 300 0 0 {name=p4 lab=VSS}
