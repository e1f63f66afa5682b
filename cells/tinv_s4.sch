v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 fins in both stacks: one interpolator slice, matched to the lines' 4-fin signal path; the enable pair sits next to Y so a disabled slice keeps its data devices off the shared node} -160 -320 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 -180 0 0 {name=M1 model=pmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=pmid}
C {devices/pmos4.sym} 0 -60 0 0 {name=M2 model=pmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 lab=pmid}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=Y}
C {devices/nmos4.sym} 0 60 0 0 {name=M3 model=nmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=Y}
C {devices/lab_pin.sym} 20 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l12 lab=nmid}
C {devices/nmos4.sym} 0 180 0 0 {name=M4 model=nmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 180 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 20 150 0 1 {name=l14 lab=nmid}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l16 lab=VSS}
C {devices/ipin.sym} -240 -40 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -240 0 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -240 40 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} 240 -20 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 240 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 240 120 0 0 {name=p6 lab=VSS}
