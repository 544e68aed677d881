* written by nemora from designs/sine.json (sized by `nemora size sine --fwhm 0.25 --ib 100n`); do not edit
* nemora_sine: 27 devices, 27 instances
.subckt nemora_sine vdd vss in_p in_n vc ibias iout
* bias
XNBIAS ibias ibias vss vss sg13_hv_nmos w=0.35u l=7.07u ng=1
XNTAIL tail ibias vss vss sg13_hv_nmos w=0.35u l=7.07u ng=1
* dc level
XNDC dc_g ibias vss vss sg13_hv_nmos w=0.35u l=7.07u ng=1
XPDC dc_g dc_g vdd vdd sg13_hv_pmos w=2.84u l=2.77u ng=4
XPDT dcs dc_g vdd vdd sg13_hv_pmos w=0.71u l=2.77u ng=1
XPDA iout vc dcs vdd sg13_hv_pmos w=0.59u l=2.14u ng=1
XPDB vss vc dcs vdd sg13_hv_pmos w=0.59u l=2.14u ng=1
* bump
XNIN1A in1_m in_p tail vss sg13_hv_nmos w=0.3u l=9.64u ng=1
XNIN1B bl1 in_p in1_m vss sg13_hv_nmos w=0.3u l=9.64u ng=1
XNIN2A in2_m in_n tail vss sg13_hv_nmos w=0.3u l=9.64u ng=1
XNIN2B bl2 in_n in2_m vss sg13_hv_nmos w=0.3u l=9.64u ng=1
XPL1 bl1 bl1 vdd vdd sg13_hv_pmos w=9.72u l=1.96u ng=4
XPL2 bl2 bl2 vdd vdd sg13_hv_pmos w=9.72u l=1.96u ng=4
XPCA1 ca bl1 vdd vdd sg13_hv_pmos w=2.43u l=1.96u ng=1
XPCA2 nbump bl2 ca vdd sg13_hv_pmos w=2.43u l=1.96u ng=1
XPCB1 cb bl2 vdd vdd sg13_hv_pmos w=2.43u l=1.96u ng=1
XPCB2 nbump bl1 cb vdd sg13_hv_pmos w=2.43u l=1.96u ng=1
XNDB nbump nbump vss vss sg13_hv_nmos w=1.11u l=5.79u ng=1
* tanh
XNTT ts nbump vss vss sg13_hv_nmos w=1.11u l=5.79u ng=1
XPM1 cp1 bl1 vdd vdd sg13_hv_pmos w=9.72u l=1.96u ng=4
XPM2 cp2 bl2 vdd vdd sg13_hv_pmos w=9.72u l=1.96u ng=4
XNX1 cp1 cp1 vss vss sg13_hv_nmos w=3.44u l=10u ng=1
XNX2 cp2 cp2 vss vss sg13_hv_nmos w=3.44u l=10u ng=1
XNT1 ta cp1 ts vss sg13_hv_nmos w=6.51u l=4.74u ng=1
XNT2 iout cp2 ts vss sg13_hv_nmos w=6.51u l=4.74u ng=1
XPO1 ta ta vdd vdd sg13_hv_pmos w=2.53u l=3.83u ng=1
XPO2 iout ta vdd vdd sg13_hv_pmos w=2.53u l=3.83u ng=1
.ends
