* two leaf cells as signoff hands them to a bench, with one device split over two lines and given one fin
.subckt inv_s4 A Y VDD VSS
NM1 Y A VDD VDD pmos_slvt l=20n nfin=4
NM2 Y A VSS VSS nmos_slvt l=20n nfin=4
.ends inv_s4

.subckt nand2_s4 A B Y VDD VSS
NM1 Y A VDD VDD pmos_slvt l=20n nfin=4
NM2 Y B VDD VDD pmos_slvt l=20n nfin=4
NM3 Y A mid VSS nmos_slvt l=20n nfin=4
NM4 mid B VSS VSS nmos_slvt l=20n
+ nfin=1
.ends nand2_s4
