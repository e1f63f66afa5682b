* the leaf cells of the line, copied from the cell netlist that signoff writes from cells/*.sch for a bench

.subckt inv_s4 A Y VDD VSS
NM1 Y A VDD VDD pmos_slvt l=20n nfin=4
NM2 Y A VSS VSS nmos_slvt l=20n nfin=4
.ends inv_s4

.subckt inv_s16 A Y VDD VSS
NM1 Y A VDD VDD pmos_slvt l=20n nfin=16
NM2 Y A VSS VSS nmos_slvt l=20n nfin=16
.ends inv_s16

.subckt nand2_s4 A B Y VDD VSS
NM1 Y A VDD VDD pmos_slvt l=20n nfin=4
NM2 Y B VDD VDD pmos_slvt l=20n nfin=4
NM3 Y A mid VSS nmos_slvt l=20n nfin=4
NM4 mid B VSS VSS nmos_slvt l=20n nfin=4
.ends nand2_s4

.subckt nand2_s6 A B Y VDD VSS
NM1 Y A VDD VDD pmos_slvt l=20n nfin=6
NM2 Y B VDD VDD pmos_slvt l=20n nfin=6
NM3 Y A mid VSS nmos_slvt l=20n nfin=6
NM4 mid B VSS VSS nmos_slvt l=20n nfin=6
.ends nand2_s6

.subckt nand3_s4 A B C Y VDD VSS
NM1 Y A VDD VDD pmos_slvt l=20n nfin=4
NM2 Y B VDD VDD pmos_slvt l=20n nfin=4
NM3 Y C VDD VDD pmos_slvt l=20n nfin=4
NM4 Y A mid1 VSS nmos_slvt l=20n nfin=4
NM5 mid1 B mid2 VSS nmos_slvt l=20n nfin=4
NM6 mid2 C VSS VSS nmos_slvt l=20n nfin=4
.ends nand3_s4

.subckt tinv_s4 A EN ENB Y VDD VSS
NM1 pmid A VDD VDD pmos_slvt l=20n nfin=4
NM2 Y ENB pmid VDD pmos_slvt l=20n nfin=4
NM3 Y EN nmid VSS nmos_slvt l=20n nfin=4
NM4 nmid A VSS VSS nmos_slvt l=20n nfin=4
.ends tinv_s4

.subckt inv_s1 A Y VDD VSS
NM1 Y A VDD VDD pmos_slvt l=20n nfin=1
NM2 Y A VSS VSS nmos_slvt l=20n nfin=1
.ends

.subckt msff_s1 D CK QB VDD VSS
NM1 CKN CK VDD VDD pmos_slvt l=20n nfin=1
NM2 CKN CK VSS VSS nmos_slvt l=20n nfin=1
NM4 m CK D VDD pmos_slvt l=20n nfin=1
NM3 m CKN D VSS nmos_slvt l=20n nfin=1
NM5 mb m VDD VDD pmos_slvt l=20n nfin=1
NM6 mb m VSS VSS nmos_slvt l=20n nfin=1
NM7 mf mb VDD VDD pmos_slvt l=20n nfin=1
NM8 mf mb VSS VSS nmos_slvt l=20n nfin=1
NM10 m CKN mf VDD pmos_slvt l=20n nfin=1
NM9 m CK mf VSS nmos_slvt l=20n nfin=1
NM12 s CKN mb VDD pmos_slvt l=20n nfin=1
NM11 s CK mb VSS nmos_slvt l=20n nfin=1
NM13 sb s VDD VDD pmos_slvt l=20n nfin=1
NM14 sb s VSS VSS nmos_slvt l=20n nfin=1
NM15 QB sb VDD VDD pmos_slvt l=20n nfin=2
NM16 QB sb VSS VSS nmos_slvt l=20n nfin=2
NM18 s CK QB VDD pmos_slvt l=20n nfin=1
NM17 s CKN QB VSS nmos_slvt l=20n nfin=1
.ends
