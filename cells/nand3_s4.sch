v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 fins like nand2_s4, so the detector's gates switch alike; A sits next to the output for the late clock and data edges} -200 -260 0 0 0.3 0.3 {}
C {devices/pmos4.sym} -160 -80 0 0 {name=M1 model=pmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -140 -110 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -140 -80 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -140 -50 0 1 {name=l4 lab=Y}
C {devices/pmos4.sym} 0 -80 0 0 {name=M2 model=pmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 lab=Y}
C {devices/pmos4.sym} 160 -80 0 0 {name=M3 model=pmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l9 lab=C}
C {devices/lab_pin.sym} 180 -110 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l12 lab=Y}
C {devices/nmos4.sym} 0 60 0 0 {name=M4 model=nmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 60 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 lab=Y}
C {devices/lab_pin.sym} 20 60 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l16 lab=mid1}
C {devices/nmos4.sym} 0 160 0 0 {name=M5 model=nmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 160 0 0 {name=l17 lab=B}
C {devices/lab_pin.sym} 20 130 0 1 {name=l18 lab=mid1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l20 lab=mid2}
C {devices/nmos4.sym} 0 260 0 0 {name=M6 model=nmos_slvt nfin=4 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 260 0 0 {name=l21 lab=C}
C {devices/lab_pin.sym} 20 230 0 1 {name=l22 lab=mid2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l24 lab=VSS}
C {devices/ipin.sym} -400 20 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=C}
C {devices/opin.sym} 400 140 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 400 -300 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 400 300 0 0 {name=p6 lab=VSS}
