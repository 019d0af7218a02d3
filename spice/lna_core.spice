* Dapwing core: the six leaf cells wired together, coils excluded

* input-side ground strap, VSSI pad to VSS pad: met5, 2.5 um x 264 um with two short legs
* (about 330 um in all), 0.35 nH by Grover's flat-bar formula
* L = 0.2 l (ln(2 l / (w + t)) + 0.5) nH, l in mm, with t = 1.26 um
.param vss_strap=0.35n

* Each tank (tuning MIM, de-Q resistor, the gain switch for stage two) returns to its own VDD pad
* beside its drain pad, where its coil also lands. Stage one and the bias return to the VSSI pad.
.subckt lna_core G1 S1 D1 VDD1 D2 VDD2 D3 VDD3 RFOUT EN HG IREF VDD VSS VSSI
xstage1 G1 S1 D1 VB1 VCAS VDD1 VSSI lna_stage1
xstage2 D1 D2 S2 VB2 VDD2 VSS lna_stage2
xstage3 D2 D3 RFOUT S3 VB3 VDD3 VSS lna_stage3
xgain D2 HG VDD2 lna_gain_switch
xbias IREF_I HG VB1M VB2M VB3M VCASM VDD VSSI lna_bias
xpdn EN IREF IREF_I VB1M VB2M VB3M VCASM VB1 VB2 VB3 VCAS VCASH S2 S3 VDD VSS lna_pdn

* The two ground pads are one net in the C-only extraction, which cannot show the strap's
* inductance. The substrate path between them is left out: it is resistive and in parallel.
lw_vss_in VSSI VSS {vss_strap}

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
