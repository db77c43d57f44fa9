* Hand-made netlist: a device that sets mm_ok already
.subckt fcs inp inn outp outn ib cmfb cmref vcm vdd vss
XNDIODE1 ib ib vss vss sg13_hv_nmos w=20u l=2u ng=4
XM1 outn inp ntail vss sg13_hv_nmos w=8u l=0.5u ng=2 mm_ok=1
.ends fcs
