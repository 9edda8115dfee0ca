* Next-stage loads of htc_source (included by the source decks): each ih into an NMOS diode
* (the clip modules' input). VPRH reads I_HTC at ih1.
VPRH ih1 h1 0
XLH1 h1 h1 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLH2 ih2 ih2 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLH3 ih3 ih3 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLH4 ih4 ih4 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
