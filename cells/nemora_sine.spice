* written by nemora from designs/sine.json (sized by `nemora size sine --fwhm 0.25 --ib 100n`); do not edit
* nemora_sine: 27 devices, 27 instances
.subckt nemora_sine vdd vss in_p in_n vc ibias iout
* bias
XNBIAS ibias ibias vss vss sg13_hv_nmos w=0.33u l=8.24u ng=1
XNTAIL tail ibias vss vss sg13_hv_nmos w=0.33u l=8.24u ng=1
* dc level
XNDC dc_g ibias vss vss sg13_hv_nmos w=0.33u l=8.24u ng=1
XPDC dc_g dc_g vdd vdd sg13_hv_pmos w=2.84u l=2.42u ng=4
XPDT dcs dc_g vdd vdd sg13_hv_pmos w=0.71u l=2.42u ng=1
XPDA iout vc dcs vdd sg13_hv_pmos w=0.59u l=1.94u ng=1
XPDB vss vc dcs vdd sg13_hv_pmos w=0.59u l=1.94u ng=1
* bump
XNIN1A in1_m in_p tail vss sg13_hv_nmos w=0.3u l=9.58u ng=1
XNIN1B bl1 in_p in1_m vss sg13_hv_nmos w=0.3u l=9.58u ng=1
XNIN2A in2_m in_n tail vss sg13_hv_nmos w=0.3u l=9.58u ng=1
XNIN2B bl2 in_n in2_m vss sg13_hv_nmos w=0.3u l=9.58u ng=1
XPL1 bl1 bl1 vdd vdd sg13_hv_pmos w=11.4u l=2.81u ng=4
XPL2 bl2 bl2 vdd vdd sg13_hv_pmos w=11.4u l=2.81u ng=4
XPCA1 ca bl1 vdd vdd sg13_hv_pmos w=2.85u l=2.81u ng=1
XPCA2 nbump bl2 ca vdd sg13_hv_pmos w=2.85u l=2.81u ng=1
XPCB1 cb bl2 vdd vdd sg13_hv_pmos w=2.85u l=2.81u ng=1
XPCB2 nbump bl1 cb vdd sg13_hv_pmos w=2.85u l=2.81u ng=1
XNDB nbump nbump vss vss sg13_hv_nmos w=1.05u l=6.01u ng=1
* tanh
XNTT ts nbump vss vss sg13_hv_nmos w=1.05u l=6.01u ng=1
XPM1 cp1 bl1 vdd vdd sg13_hv_pmos w=5.7u l=2.81u ng=2
XPM2 cp2 bl2 vdd vdd sg13_hv_pmos w=5.7u l=2.81u ng=2
XNX1 cp1 cp1 vss vss sg13_hv_nmos w=2.12u l=10u ng=1
XNX2 cp2 cp2 vss vss sg13_hv_nmos w=2.12u l=10u ng=1
XNT1 ta cp1 ts vss sg13_hv_nmos w=8.45u l=4.66u ng=1
XNT2 iout cp2 ts vss sg13_hv_nmos w=8.45u l=4.66u ng=1
XPO1 ta ta vdd vdd sg13_hv_pmos w=3.8u l=3.34u ng=1
XPO2 iout ta vdd vdd sg13_hv_pmos w=3.8u l=3.34u ng=1
.ends
