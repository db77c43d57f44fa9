* Hand-made netlist: a kit resistor, which draws mismatch too, in no group
.subckt fcs inp inn outp outn ib cmfb cmref vcm vdd vss
XNDIODE1 ib ib vss vss sg13_hv_nmos w=20u l=2u ng=4
XRBIAS1 ib vss rppd w=1u l=10u
XM1 outn inp ntail vss sg13_hv_nmos w=8u l=0.5u ng=2
.ends fcs
