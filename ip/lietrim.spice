* lietrim top level, instances only
.subckt lietrim VDD VSS OUT main0 main1 main2 main3 main4 main5
+ w1_0 w1_1 w1_2 w1_3 w1_4 w2_0 w2_1 w2_2 w2_3 w2_4
+ w3_0 w3_1 w3_2 w3_3 w3_4 w4_0 w4_1 w4_2 w4_3 w4_4 pd
* power-down complement
XPD VDD VSS pd pdb pd_inv
* sources
XLTC VDD VSS ilm il1 il2 il3 il4 it1 it2 it3 it4 pd pdb ltc_source
XHTC VDD VSS ih1 ih2 ih3 ih4 pd pdb htc_source
* clipping modules
XCM1 VDD VSS ih1 it1 il1 f1 pd pdb clip_module
XCM2 VDD VSS ih2 it2 il2 f2 pd pdb clip_module
XCM3 VDD VSS ih3 it3 il3 f3 pd pdb clip_module
XCM4 VDD VSS ih4 it4 il4 f4 pd pdb clip_module
* weight DACs
XWD1 VDD VSS f1 w1_0 w1_1 w1_2 w1_3 w1_4 iw1 pd pdb weight_dac
XWD2 VDD VSS f2 w2_0 w2_1 w2_2 w2_3 w2_4 iw2 pd pdb weight_dac
XWD3 VDD VSS f3 w3_0 w3_1 w3_2 w3_3 w3_4 iw3 pd pdb weight_dac
XWD4 VDD VSS f4 w4_0 w4_1 w4_2 w4_3 w4_4 iw4 pd pdb weight_dac
* main trim and output mirror
XSUM VDD VSS ilm iw1 iw2 iw3 iw4 main0 main1 main2 main3 main4 main5 OUT pd pdb sum_mirror
.ends lietrim
