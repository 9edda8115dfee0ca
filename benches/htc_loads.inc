* htc_source loads, NMOS diodes as at a clip module
VPRH ih1 h1 0
XLH1 h1 h1 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
VPRH2 ih2 h2 0
XLH2 h2 h2 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
VPRH3 ih3 h3 0
XLH3 h3 h3 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
VPRH4 ih4 h4 0
XLH4 h4 h4 0 0 sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
