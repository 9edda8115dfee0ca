* ltc_source loads, the next stages' diodes
VPRL il1 l1 0
XLD1 l1 l1 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VPRL2 il2 l2 0
XLD2 l2 l2 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VPRL3 il3 l3 0
XLD3 l3 l3 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VPRL4 il4 l4 0
XLD4 l4 l4 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VPRT1 it1 t1 0
XLT1 t1 t1 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VPRT2 it2 t2 0
XLT2 t2 t2 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
VPRT3 it3 t3 0
XLT3 t3 t3 0 0 sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u
VPRT4 it4 t4 0
XLT4 t4 t4 0 0 sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XLDM ld ld vsrc vsrc sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
VPRM ld ilm 0
