* Dapwing core: the seven leaf cells wired together, coils excluded

* On-die ground straps, which the C-only extraction cannot show: VSSI pad to the junction of stage
* one's and the bias's ground (met5, 140 um x 6 um), and that junction to the VSS pad at stage
* three (met5, 380 um x 2.5 um). Each is Grover's flat bar of the whole drawn length,
* L = 0.2 l (ln(2 l / (w + t)) + 0.5) nH with l in mm and t = 1.26 um.
.param vssi_strap=0.12n vss_strap=0.44n

.subckt lna_core G1 S1 D1 VDD1 D2 VDD2 D3 VDD3 RFOUT EN HG IREF VDD VSS VSSI LIN
xstage1 G1 S1 D1 VB1 VCAS VDD1 VSS_IN lna_stage1
xstage2 D1 D2 S2 VB2 VDD2_TANK VSS lna_stage2
xstage3 D2 D3 RFOUT S3 VB3 VDD3_TANK VSS lna_stage3
xgain D2 HG VDD_BUS_G lna_gain_switch
xlin D1 LIN VDD1 VDD_BUS_A VSS_IN lna_lin_switch
xbias IREF_I HG VB1M VB2M VB3M VCASM VDD_BUS_A VSS_IN lna_bias
xpdn EN IREF IREF_I VB1M VB2M VB3M VCASM VB1 VB2 VB3 VCAS VCASH S2 S3 VDD_BUS_P VSS lna_pdn

* The two ground pads are one net in the extraction. The substrate path between them is left out,
* because it is resistive and in parallel with the straps.
lw_vssi VSSI VSS_IN {vssi_strap}
lw_vss_in VSS_IN VSS {vss_strap}

* The tank VDD pads join the met4 VDD bus (3 um wide, along y = 47 to 50 um), which runs to the
* VDD pad at the right edge past each cell's VDD riser. Each segment is Grover's flat bar of its
* own drawn length and width, mutual inductance left out, and risers under 30 um are left out.
* VDD1's pad sits past the linear-range switch, so its strap adds 46 um of 3 um met3 along the
* bottom edge (0.033 nH) to the 106 um up stage one (0.096 nH).
lw_vdd1 VDD1 VDD_BUS_A 0.129n
lw_vdd2 VDD2 VDD2_TANK 0.033n
lw_vdd3 VDD3 VDD3_TANK 0.026n
lw_bus_ab VDD_BUS_A VDD2_TANK 0.081n
lw_bus_bg VDD2_TANK VDD_BUS_G 0.073n
lw_bus_gp VDD_BUS_G VDD_BUS_P 0.018n
lw_bus_pc VDD_BUS_P VDD3_TANK 0.062n
lw_bus_cv VDD3_TANK VDD 0.014n

* estimated wire loads of the inter-cell wires as drawn: the flat extraction of lna_core less
* its leaves' own extractions, rounded
cw_d1 D1 VSS 5f
cw_d2 D2 VSS 18f
cw_d3 D3 VSS 3f
cw_vb1 VB1 VSS 32f
cw_vb2 VB2 VSS 6f
cw_vb3 VB3 VSS 8f
cw_vcas VCAS VSS 23f
cw_hg HG VSS 46f
cw_iref_i IREF_I VSS 6f
cw_vb1m VB1M VSS 4f
cw_vb2m VB2M VSS 4f
cw_vb3m VB3M VSS 4f
cw_vcasm VCASM VSS 4f
cw_s2 S2 VSS 5f
cw_s3 S3 VSS 5f
.ends lna_core
