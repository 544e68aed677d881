* written by nemora from designs/bump.json (sized by `nemora size bump --fwhm 0.25 --ib 100n`); do not edit
* nemora_bump: 10 devices, 10 instances
.subckt nemora_bump vdd vss in_p in_n ibias iout
* bias
XNBIAS ibias ibias vss vss sg13_hv_nmos w=0.3u l=8u ng=1
XNTAIL tail ibias vss vss sg13_hv_nmos w=0.3u l=8u ng=1
* bump
XNIN1 bl1 in_p tail vss sg13_hv_nmos w=0.3u l=5.53u ng=1
XNIN2 bl2 in_n tail vss sg13_hv_nmos w=0.3u l=5.53u ng=1
XPL1 bl1 bl1 vdd vdd sg13_hv_pmos w=1.44u l=1u ng=4
XPL2 bl2 bl2 vdd vdd sg13_hv_pmos w=1.44u l=1u ng=4
XPCA1 ca bl1 vdd vdd sg13_hv_pmos w=0.36u l=1u ng=1
XPCA2 iout bl2 ca vdd sg13_hv_pmos w=0.36u l=1u ng=1
XPCB1 cb bl2 vdd vdd sg13_hv_pmos w=0.36u l=1u ng=1
XPCB2 iout bl1 cb vdd sg13_hv_pmos w=0.36u l=1u ng=1
.ends
