* copies of both start-up kick devices at their loops' voltages, for a deck that holds the
* whole IP as xdut; their currents are vkl#branch (low-TC loop) and vkh#branch (high-TC loop)
EKLD kld 0 xdut.xltc.pg 0 1
EKLG klg 0 xdut.xltc.st 0 1
EKLS kls 0 xdut.xltc.g 0 1
VKL kld kldi 0
XKL kldi klg kls 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u
EKHD khd 0 xdut.xhtc.pb 0 1
EKHG khg 0 xdut.xhtc.st 0 1
EKHS khs 0 xdut.xhtc.x 0 1
VKH khd khdi 0
XKH khdi khg khs 0 sg13_lv_nmos w=0.15u l=20u ng=1 m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u
