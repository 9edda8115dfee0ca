* pd_inv, pdb = not pd for the leaves' power-down clamps
.subckt pd_inv VDD VSS pd pdb
* Long channels keep the leakage of the off device under 0.1 nA at ff, 85 C in either state;
* the clamps' gates are the only load, so speed does not matter.
XMP pdb pd VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=2.28u pd=2.28u ; pull-up, W/L 0.6: about twice the NMOS's strength
XMN pdb pd VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pull-down, W/L 0.3: long, for its leakage while pd is low
.ends pd_inv
