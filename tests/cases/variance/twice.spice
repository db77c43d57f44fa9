* Hand-made netlist: one pair device written twice in the same subcircuit
.subckt fcs inp inn outp outn ib cmfb cmref vcm vdd vss
XNDIODE1 ib ib vss vss sg13_hv_nmos w=20u l=2u ng=4
XM1 outn inp ntail vss sg13_hv_nmos w=8u l=0.5u ng=2
XM1 outp inn ntail vss sg13_hv_nmos w=8u l=0.5u ng=2
.ends fcs
