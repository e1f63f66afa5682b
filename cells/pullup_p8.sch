v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1
pmos_lvt
nfin=8} 50 -105 0 0 0.2 0.2 {}
T {M2
pmos_lvt
nfin=8} 50 -5 0 0 0.2 0.2 {}
T {lvt, not slvt, and two in series: one of them
is always off while the clock is stopped, and
its leakage must stay far below the leaker's} 150 -110 0 0 0.2 0.2 {}
T {8 fins: ck_alive rises on the third
rising edge at SS, -40 C and 0.665 V} 150 0 0 0 0.2 0.2 {}
N 20 -160 300 -160 {lab=VDD}
N 20 -160 20 -110 {lab=VDD}
N 20 -50 20 -30 {lab=mid}
N 20 30 20 60 {lab=Y}
N 20 60 300 60 {lab=Y}
C {devices/pmos4.sym} 0 -80 0 0 {name=M1 model=pmos_lvt nfin=8 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/pmos4.sym} 0 0 0 0 {name=M2 model=pmos_lvt nfin=8 hide_texts=true format="N@name @pinlist @model l=20n nfin=@nfin"}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
N -140 -80 -20 -80 {lab=A}
N -140 0 -20 0 {lab=B}
C {devices/lab_wire.sym} 20 -40 0 0 {name=l3 lab=mid}
C {devices/ipin.sym} -140 -80 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -140 0 0 0 {name=p2 lab=B}
C {devices/opin.sym} 300 60 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 300 -160 0 0 {name=p4 lab=VDD}
