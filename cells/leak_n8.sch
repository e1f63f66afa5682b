v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 to M8
nmos_sram
nfin=1 each} 60 -40 0 0 0.2 0.2 {}
T {eight in series, gates at VDD:
the on current moves about 2.6 times
over the corners, an off current
would move by decades} 160 120 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 0 0 0 {name=M1 model=nmos_sram nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
N 20 30 20 70 {lab=s1}
C {devices/nmos4.sym} 0 100 0 0 {name=M2 model=nmos_sram nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
N 20 130 20 170 {lab=s2}
C {devices/nmos4.sym} 0 200 0 0 {name=M3 model=nmos_sram nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l6 lab=VSS}
N 20 230 20 270 {lab=s3}
C {devices/nmos4.sym} 0 300 0 0 {name=M4 model=nmos_sram nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
N 20 330 20 370 {lab=s4}
C {devices/nmos4.sym} 0 400 0 0 {name=M5 model=nmos_sram nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l10 lab=VSS}
N 20 430 20 470 {lab=s5}
C {devices/nmos4.sym} 0 500 0 0 {name=M6 model=nmos_sram nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 500 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 1 {name=l12 lab=VSS}
N 20 530 20 570 {lab=s6}
C {devices/nmos4.sym} 0 600 0 0 {name=M7 model=nmos_sram nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l14 lab=VSS}
N 20 630 20 670 {lab=s7}
C {devices/nmos4.sym} 0 700 0 0 {name=M8 model=nmos_sram nfin=1 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} -20 700 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l16 lab=VSS}
N -140 -60 20 -60 {lab=D}
N 20 -60 20 -30 {lab=D}
N 20 730 20 780 {lab=S}
N -140 780 20 780 {lab=S}
C {devices/iopin.sym} -140 -60 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -140 780 0 0 {name=p2 lab=S}
C {devices/iopin.sym} 300 -60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 300 780 0 0 {name=p4 lab=VSS}
