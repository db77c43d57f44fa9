* Hand-made netlist: an FCS cell with a bleed device that no group names
.subckt fcs inp inn outp outn ib cmfb cmref vcm vdd vss
XNDIODE1 ib ib vss vss sg13_hv_nmos w=20u l=2u ng=4
XNTAIL1 ntail ib vss vss sg13_hv_nmos w=20u l=2u ng=4
XNBLEED1 ib vcm vss vss sg13_hv_nmos w=2u l=2u ng=1
XM1 outn inp ntail vss sg13_hv_nmos w=8u l=0.5u ng=2
XM2 outp inn ntail vss sg13_hv_nmos w=8u l=0.5u ng=2
.ends fcs
.subckt ddga vdd vss vcm p1 n1 zp zn iba
XA p1 n1 zp zn iba vss vss vcm vdd vss fcs
.ends ddga
