* Hand-made netlist: devices written over continuation lines, and a cell called from a subcircuit
.subckt fcs inp inn outp outn ib cmfb cmref vcm vdd vss
XNDIODE1 ib ib vss vss sg13_hv_nmos
+ w=20u l=2u ng=4
XNFLIP1 flip ib vss vss sg13_hv_nmos w=20u
+ l=2u
+ ng=4
XM1 outn inp ntail vss sg13_hv_nmos w=8u l=0.5u ng=2
.ends fcs
.subckt cmfb_amplifier zp zn vcm cmfb cmref ibcm vdd vss
XSENSEZP sum zp tailp vss sg13_hv_nmos w=14u l=1u ng=4
XTAILP1 tailp ibcm vss vss sg13_hv_nmos
+ w=10u l=2u ng=2
.ends cmfb_amplifier
.subckt ddga vdd vss vcm p1 n1 zp zn iba ibcm
XA p1 n1 zp zn iba cmfb cmref vcm vdd vss fcs
XCM zp zn vcm cmfb cmref ibcm vdd vss
+ cmfb_amplifier
.ends ddga
