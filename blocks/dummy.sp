.subckt dummy in VDD VSS

* ENTRY GATES AS A LINE PRESENTS THEM
Xopen_e in VDD VDD open_e VDD VSS nand3_s4 $ the two selected entries, each into its chain gate
Xopen_o in VDD VDD open_o VDD VSS nand3_s4
Xchain_e VDD open_e chain_e VDD VSS nand2_s6
Xchain_o VDD open_o chain_o VDD VSS nand2_s6
Xshut0 in VSS VDD shut0 VDD VSS nand3_s4
Xshut1 in VSS VDD shut1 VDD VSS nand3_s4
Xshut2 in VSS VDD shut2 VDD VSS nand3_s4
Xshut3 in VSS VDD shut3 VDD VSS nand3_s4
Xshut4 in VSS VDD shut4 VDD VSS nand3_s4
Xshut5 in VSS VDD shut5 VDD VSS nand3_s4
Xshut6 in VSS VDD shut6 VDD VSS nand3_s4
Xshut7 in VSS VDD shut7 VDD VSS nand3_s4
Xshut8 in VSS VDD shut8 VDD VSS nand3_s4
Xshut9 in VSS VDD shut9 VDD VSS nand3_s4
Xshut10 in VSS VDD shut10 VDD VSS nand3_s4
Xshut11 in VSS VDD shut11 VDD VSS nand3_s4
Xshut12 in VSS VDD shut12 VDD VSS nand3_s4
Xshut13 in VSS VDD shut13 VDD VSS nand3_s4
Xshut14 in VSS VDD shut14 VDD VSS nand3_s4
Xshut15 in VSS VDD shut15 VDD VSS nand3_s4
Xshut16 in VSS VDD shut16 VDD VSS nand3_s4
Xshut17 in VSS VDD shut17 VDD VSS nand3_s4
Xshut18 in VSS VDD shut18 VDD VSS nand3_s4
Xshut19 in VSS VDD shut19 VDD VSS nand3_s4
Xshut20 in VSS VDD shut20 VDD VSS nand3_s4
Xshut21 in VSS VDD shut21 VDD VSS nand3_s4

* ENABLE CLOCK AS A LINE PRESENTS IT
Xenck in enck VDD VSS inv_s1
Xen1 VSS enck en1b VDD VSS msff_s1 $ clock pins of the two enable flops
Xen2 VSS enck en2 VDD VSS msff_s1

* OUTBUF INPUT
Xout1 in out_mid VDD VSS inv_s4
Xout2 out_mid out_end VDD VSS inv_s16

* WIRE LOAD
Cw_in in VSS {cwire*cscale}
Cw_open_e open_e VSS {cwire*cscale}
Cw_open_o open_o VSS {cwire*cscale}
Cw_chain_e chain_e VSS {cwire*cscale}
Cw_chain_o chain_o VSS {cwire*cscale}
Cw_out_mid out_mid VSS {cwire*cscale}
Cw_out_end out_end VSS {cwire*cscale}
Cw_enck enck VSS {cwire*cscale}
Cw_en1b en1b VSS {cwire*cscale}
Cw_en2 en2 VSS {cwire*cscale}
Cw_shut0 shut0 VSS {cwire*cscale}
Cw_shut1 shut1 VSS {cwire*cscale}
Cw_shut2 shut2 VSS {cwire*cscale}
Cw_shut3 shut3 VSS {cwire*cscale}
Cw_shut4 shut4 VSS {cwire*cscale}
Cw_shut5 shut5 VSS {cwire*cscale}
Cw_shut6 shut6 VSS {cwire*cscale}
Cw_shut7 shut7 VSS {cwire*cscale}
Cw_shut8 shut8 VSS {cwire*cscale}
Cw_shut9 shut9 VSS {cwire*cscale}
Cw_shut10 shut10 VSS {cwire*cscale}
Cw_shut11 shut11 VSS {cwire*cscale}
Cw_shut12 shut12 VSS {cwire*cscale}
Cw_shut13 shut13 VSS {cwire*cscale}
Cw_shut14 shut14 VSS {cwire*cscale}
Cw_shut15 shut15 VSS {cwire*cscale}
Cw_shut16 shut16 VSS {cwire*cscale}
Cw_shut17 shut17 VSS {cwire*cscale}
Cw_shut18 shut18 VSS {cwire*cscale}
Cw_shut19 shut19 VSS {cwire*cscale}
Cw_shut20 shut20 VSS {cwire*cscale}
Cw_shut21 shut21 VSS {cwire*cscale}
.ends dummy
