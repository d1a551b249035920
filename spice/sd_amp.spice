* sd_amp: folded-cascode first stage, class-AB output and bias
.subckt sd_amp VDD VSS IREF PU PU_B CX CX_B INP INN AO
xbias VDD VSS IREF PU PU_B VBNC VBP VBPC sd_bias
xfc VDD VSS INP INN PG NG IREF VBNC VBP VBPC sd_fc
xab VDD VSS PG NG AO IREF VBP PU PU_B CX CX_B sd_ab
.ends sd_amp
