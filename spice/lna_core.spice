* Dapwing core: the six leaf cells wired together, coils excluded
.subckt lna_core G1 S1 D1 D2 D3 RFOUT EN HG IREF VDD VSS
xstage1 G1 S1 D1 VB1 VCAS VDD VSS lna_stage1
xstage2 D1 D2 S2 VB2 VDD VSS lna_stage2
xstage3 D2 D3 RFOUT S3 VB3 VDD VSS lna_stage3
xgain D2 HG VDD lna_gain_switch
xbias IREF_I HG VB1M VB2M VB3M VCASM VDD VSS lna_bias
xpdn EN IREF IREF_I VB1M VB2M VB3M VCASM VB1 VB2 VB3 VCAS S2 S3 VDD VSS lna_pdn
.ends lna_core
