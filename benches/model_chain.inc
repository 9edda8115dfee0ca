* model bench chain, four modules into one summing mirror
* ih_n - it_n in uA
VX cx 0 0

* ---- module inputs, it from PMOS legs
BIH1 vsrc ih1c I = 1e-6 + v(cx)*1e-6
BIH2 vsrc ih2c I = 2e-6 + v(cx)*1e-6
BIH3 vsrc ih3c I = 3e-6 + v(cx)*1e-6
BIH4 vsrc ih4c I = 4e-6 + v(cx)*1e-6
IIL1 vsrc il1c 1u
IIL2 vsrc il2c 1u
IIL3 vsrc il3c 1u
IIL4 vsrc il4c 1u
ITD1 td1 0 1u
ITD2 td2 0 2u
ITD3 td3 0 3u
ITD4 td4 0 4u
XPTD1 td1 td1 vsrc vsrc sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPTD2 td2 td2 vsrc vsrc sg13_lv_pmos w=4u l=8u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPTD3 td3 td3 vsrc vsrc sg13_lv_pmos w=4u l=8u m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPTD4 td4 td4 vsrc vsrc sg13_lv_pmos w=4u l=8u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPT1 itl1 td1 vsrc vsrc sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPT2 itl2 td2 vsrc vsrc sg13_lv_pmos w=4u l=8u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPT3 itl3 td3 vsrc vsrc sg13_lv_pmos w=4u l=8u m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPT4 itl4 td4 vsrc vsrc sg13_lv_pmos w=4u l=8u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
VIT1 itl1 it1c 0
VIT2 itl2 it2c 0
VIT3 itl3 it3c 0
VIT4 itl4 it4c 0

* ---- clip modules into their DACs
XCM1 vsrc 0 ih1c it1c il1c f1c 0 vsrc clip_module
XCM2 vsrc 0 ih2c it2c il2c f2c 0 vsrc clip_module
XCM3 vsrc 0 ih3c it3c il3c f3c 0 vsrc clip_module
XCM4 vsrc 0 ih4c it4c il4c f4c 0 vsrc clip_module
VF1 fd1 f1c 0
VF2 fd2 f2c 0
VF3 fd3 f3c 0
VF4 fd4 f4c 0
XWD1 vsrc 0 fd1 b1_0 b1_1 b1_2 b1_3 b1_4 iw1c 0 vsrc weight_dac
XWD2 vsrc 0 fd2 b2_0 b2_1 b2_2 b2_3 b2_4 iw2c 0 vsrc weight_dac
XWD3 vsrc 0 fd3 b3_0 b3_1 b3_2 b3_3 b3_4 iw3c 0 vsrc weight_dac
XWD4 vsrc 0 fd4 b4_0 b4_1 b4_2 b4_3 b4_4 iw4c 0 vsrc weight_dac
VIW1 iw1c iws1 0
VIW2 iw2c iws2 0
VIW3 iw3c iws3 0
VIW4 iw4c iws4 0

* ---- summing mirror, ideal 1 uA for u
IREFC irefc 0 1u
XSM vsrc 0 irefc iws1 iws2 iws3 iws4 bm0 bm1 bm2 bm3 bm4 bm5 outc 0 vsrc sum_mirror
VOUTC outc 0 0.6

* ---- bit drivers, as in the fixture
* DAC bit j of every module
VCB0 cb0 0 0
VCB1 cb1 0 0
VCB2 cb2 0 0
VCB3 cb3 0 0
VCB4 cb4 0 0
BB0 db0 0 V = v(cb0)*v(vsrc)
BB1 db1 0 V = v(cb1)*v(vsrc)
BB2 db2 0 V = v(cb2)*v(vsrc)
BB3 db3 0 V = v(cb3)*v(vsrc)
BB4 db4 0 V = v(cb4)*v(vsrc)
RB10 db0 b1_0 1k
RB11 db1 b1_1 1k
RB12 db2 b1_2 1k
RB13 db3 b1_3 1k
RB14 db4 b1_4 1k
RB20 db0 b2_0 1k
RB21 db1 b2_1 1k
RB22 db2 b2_2 1k
RB23 db3 b2_3 1k
RB24 db4 b2_4 1k
RB30 db0 b3_0 1k
RB31 db1 b3_1 1k
RB32 db2 b3_2 1k
RB33 db3 b3_3 1k
RB34 db4 b3_4 1k
RB40 db0 b4_0 1k
RB41 db1 b4_1 1k
RB42 db2 b4_2 1k
RB43 db3 b4_3 1k
RB44 db4 b4_4 1k
* main bits
VCBM0 cm0 0 0
VCBM1 cm1 0 0
VCBM2 cm2 0 0
VCBM3 cm3 0 0
VCBM4 cm4 0 0
VCBM5 cm5 0 0
BBM0 dm0 0 V = v(cm0)*v(vsrc)
BBM1 dm1 0 V = v(cm1)*v(vsrc)
BBM2 dm2 0 V = v(cm2)*v(vsrc)
BBM3 dm3 0 V = v(cm3)*v(vsrc)
BBM4 dm4 0 V = v(cm4)*v(vsrc)
BBM5 dm5 0 V = v(cm5)*v(vsrc)
RBM0 dm0 bm0 1k
RBM1 dm1 bm1 1k
RBM2 dm2 bm2 1k
RBM3 dm3 bm3 1k
RBM4 dm4 bm4 1k
RBM5 dm5 bm5 1k
