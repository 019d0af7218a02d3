* Dapwing core: the six leaf cells wired together, coils excluded

* hand estimate of the input-side VSS strap (met5, 2.5 um x 264 um with two short legs)
.param vss_strap=0.35n

.subckt lna_core G1 S1 D1 D2 D3 RFOUT EN HG IREF VDD VSS
xstage1 G1 S1 D1 VB1 VCAS VDD VSS_IN lna_stage1
xstage2 D1 D2 S2 VB2 VDD VSS lna_stage2
xstage3 D2 D3 RFOUT S3 VB3 VDD VSS lna_stage3
xgain D2 HG VDD lna_gain_switch
xbias IREF_I HG VB1M VB2M VB3M VCASM VDD VSS_IN lna_bias
xpdn EN IREF IREF_I VB1M VB2M VB3M VCASM VB1 VB2 VB3 VCAS VCASH S2 S3 VDD VSS lna_pdn

* Stage one and the bias reach the VSS pin at stage three on a strap of their own, so its
* inductance is in their return alone. The C-only extraction cannot show it.
lw_vss_in VSS_IN VSS {vss_strap}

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
