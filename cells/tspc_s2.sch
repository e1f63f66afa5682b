v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rising-edge TSPC flop with inverted output; 2 fins are ample at 3.2 GHz and keep the divider's load on ck0 small} -200 -260 0 0 0.3 0.3 {}
C {devices/pmos4.sym} -160 -200 0 0 {name=M1 model=pmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} -140 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -140 -200 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -140 -170 0 1 {name=l4 lab=x1}
C {devices/pmos4.sym} -160 -100 0 0 {name=M2 model=pmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l5 lab=CK}
C {devices/lab_pin.sym} -140 -130 0 1 {name=l6 lab=x1}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -140 -70 0 1 {name=l8 lab=s1}
C {devices/nmos4.sym} -160 40 0 0 {name=M3 model=nmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -180 40 0 0 {name=l9 lab=D}
C {devices/lab_pin.sym} -140 10 0 1 {name=l10 lab=s1}
C {devices/lab_pin.sym} -140 40 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -140 70 0 1 {name=l12 lab=VSS}
C {devices/pmos4.sym} 0 -160 0 0 {name=M4 model=pmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l16 lab=s2}
C {devices/nmos4.sym} 0 0 0 0 {name=M5 model=nmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l18 lab=s2}
C {devices/lab_pin.sym} 20 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l20 lab=x2}
C {devices/nmos4.sym} 0 100 0 0 {name=M6 model=nmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 100 0 0 {name=l21 lab=CK}
C {devices/lab_pin.sym} 20 70 0 1 {name=l22 lab=x2}
C {devices/lab_pin.sym} 20 100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l24 lab=VSS}
C {devices/pmos4.sym} 160 -160 0 0 {name=M7 model=pmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l25 lab=s2}
C {devices/lab_pin.sym} 180 -190 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 180 -160 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l28 lab=QB}
C {devices/nmos4.sym} 160 0 0 0 {name=M8 model=nmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 140 0 0 0 {name=l29 lab=CK}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l30 lab=QB}
C {devices/lab_pin.sym} 180 0 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 180 30 0 1 {name=l32 lab=x3}
C {devices/nmos4.sym} 160 100 0 0 {name=M9 model=nmos_slvt nfin=2 format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 140 100 0 0 {name=l33 lab=s2}
C {devices/lab_pin.sym} 180 70 0 1 {name=l34 lab=x3}
C {devices/lab_pin.sym} 180 100 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 180 130 0 1 {name=l36 lab=VSS}
C {devices/ipin.sym} -400 20 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=CK}
C {devices/opin.sym} 400 100 0 0 {name=p3 lab=QB}
C {devices/iopin.sym} 400 -300 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 400 300 0 0 {name=p5 lab=VSS}
