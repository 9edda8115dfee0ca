* Next-stage loads of ltc_source (included by the source decks): il and it into NMOS diodes
* (the clip modules' inputs), ilm from a PMOS diode (the summing mirror's reference input).
* VPRL reads u at il1, VPRM reads ilm. The supply node is vsrc.
VPRL il1 l1 0
XLD1 l1 l1 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XLD2 il2 il2 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XLD3 il3 il3 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XLD4 il4 il4 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XLT1 it1 it1 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XLT2 it2 it2 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLT3 it3 it3 0 0 sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u
XLT4 it4 it4 0 0 sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XLDM ld ld vsrc vsrc sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
VPRM ld ilm 0
