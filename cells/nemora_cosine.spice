* written by `nemora netlist cosine` from designs/cosine.json; do not edit
* nemora_cosine: 40 devices, 40 instances
.subckt nemora_cosine vdd vss in_p in_n vc vdc ibias iout
* bias
XNBIAS ibias ibias vss vss sg13_hv_nmos w=0.31u l=9.27u ng=1
XNTAILB tail_b ibias vss vss sg13_hv_nmos w=0.31u l=9.27u ng=1
XNTAILR tail_r ibias vss vss sg13_hv_nmos w=0.31u l=9.27u ng=1
* dc level
XNDC dc_g ibias vss vss sg13_hv_nmos w=0.31u l=9.27u ng=1
XPDC dc_g dc_g vdd vdd sg13_hv_pmos w=1.2u l=1u ng=4
XPDO iout dc_g vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1
* bump
XNIN1A in1_m in_p tail_b vss sg13_hv_nmos w=0.3u l=8.03u ng=1
XNIN1B bl1 in_p in1_m vss sg13_hv_nmos w=0.3u l=8.03u ng=1
XNIN2A in2_m in_n tail_b vss sg13_hv_nmos w=0.3u l=8.03u ng=1
XNIN2B bl2 in_n in2_m vss sg13_hv_nmos w=0.3u l=8.03u ng=1
XPLB1 bl1 bl1 vdd vdd sg13_hv_pmos w=13.28u l=1u ng=4
XPLB2 bl2 bl2 vdd vdd sg13_hv_pmos w=13.28u l=1u ng=4
XPBMA1 bma bl1 vdd vdd sg13_hv_pmos w=3.32u l=1u ng=1
XPBMA2 nbump bl2 bma vdd sg13_hv_pmos w=3.32u l=1u ng=1
XPBMB1 bmb bl2 vdd vdd sg13_hv_pmos w=3.32u l=1u ng=1
XPBMB2 nbump bl1 bmb vdd sg13_hv_pmos w=3.32u l=1u ng=1
XPBCA1 bca bl1 vdd vdd sg13_hv_pmos w=3.32u l=1u ng=1
XPBCA2 iout bl2 bca vdd sg13_hv_pmos w=3.32u l=1u ng=1
XPBCB1 bcb bl2 vdd vdd sg13_hv_pmos w=3.32u l=1u ng=1
XPBCB2 iout bl1 bcb vdd sg13_hv_pmos w=3.32u l=1u ng=1
XNDB nbump nbump vss vss sg13_hv_nmos w=6.82u l=4.07u ng=1
* replica
XNRP1 rl1 vc tail_r vss sg13_hv_nmos w=0.3u l=5.44u ng=1
XNRP2 rl2 vc tail_r vss sg13_hv_nmos w=0.3u l=5.44u ng=1
XPLR1 rl1 rl1 vdd vdd sg13_hv_pmos w=13.28u l=1u ng=4
XPLR2 rl2 rl2 vdd vdd sg13_hv_pmos w=13.28u l=1u ng=4
XPRMA1 rma rl1 vdd vdd sg13_hv_pmos w=1.48u l=1.28u ng=2
XPRMA2 nref rl2 rma vdd sg13_hv_pmos w=1.48u l=1.28u ng=2
XPRMB1 rmb rl2 vdd vdd sg13_hv_pmos w=1.48u l=1.28u ng=2
XPRMB2 nref rl1 rmb vdd sg13_hv_pmos w=1.48u l=1.28u ng=2
XPRTA1 rta rl1 vdd vdd sg13_hv_pmos w=0.74u l=1.28u ng=1
XPRTA2 trim rl2 rta vdd sg13_hv_pmos w=0.74u l=1.28u ng=1
XPRTB1 rtb rl2 vdd vdd sg13_hv_pmos w=0.74u l=1.28u ng=1
XPRTB2 trim rl1 rtb vdd sg13_hv_pmos w=0.74u l=1.28u ng=1
XPSTC nref vc trim vdd sg13_hv_pmos w=0.82u l=1.25u ng=1
XPSTD vss vdc trim vdd sg13_hv_pmos w=0.82u l=1.25u ng=1
XNDR nref nref vss vss sg13_hv_nmos w=6.82u l=4.07u ng=1
* comparator
XNCA1 cxa nbump vss vss sg13_hv_nmos w=6.82u l=4.07u ng=1
XNCA2 iout nref cxa vss sg13_hv_nmos w=6.82u l=4.07u ng=1
XNCB1 cxb nref vss vss sg13_hv_nmos w=6.82u l=4.07u ng=1
XNCB2 iout nbump cxb vss sg13_hv_nmos w=6.82u l=4.07u ng=1
.ends
