* written by nemora from designs/cosine.json (sized by `nemora size cosine --s-bump 0.5 --s-bias 0.48 --arrangements 'thin columns;thin columns, three pMOS rows;replica pair turned'`); do not edit
* nemora_cosine: 50 devices, 52 instances
.subckt nemora_cosine vdd vss in_p in_n vc vdc ibias iout
* bias
XNBIAS ibias ibias vss vss sg13_hv_nmos w=0.3u l=5.23u ng=1
XNTAILB tail_b ibias vss vss sg13_hv_nmos w=1.8u l=5.23u ng=1
XNTAILR tail_r ibias vss vss sg13_hv_nmos w=1.8u l=5.23u ng=1
XNBS nbump ibias vss vss sg13_hv_nmos w=0.3u l=5.23u ng=1
* dc level
XNDC dc_g ibias vss vss sg13_hv_nmos w=0.3u l=5.23u ng=1
XPDC dc_g dc_g vdd vdd sg13_hv_pmos w=1.2u l=1u ng=4
XPDO iout dc_g vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1
* bump
XNIN1A in1_m in_p tail_b vss sg13_hv_nmos w=0.44u l=3.54u ng=1
XNIN1B bl1 in_p in1_m vss sg13_hv_nmos w=0.44u l=3.54u ng=1
XNIN2A in2_m in_n tail_b vss sg13_hv_nmos w=0.44u l=3.54u ng=1
XNIN2B bl2 in_n in2_m vss sg13_hv_nmos w=0.44u l=3.54u ng=1
XPLB1 bl1 bl1 vdd vdd sg13_hv_pmos w=8.08u l=1u ng=4
XPLB2 bl2 bl2 vdd vdd sg13_hv_pmos w=8.08u l=1u ng=4
XPBMA1 bma bl1 vdd vdd sg13_hv_pmos w=2.02u l=1u ng=1
XPBMA2 nbd bl2 bma vdd sg13_hv_pmos w=2.02u l=1u ng=1
XPBMB1 bmb bl2 vdd vdd sg13_hv_pmos w=2.02u l=1u ng=1
XPBMB2 nbd bl1 bmb vdd sg13_hv_pmos w=2.02u l=1u ng=1
XPBCA1 bca bl1 vdd vdd sg13_hv_pmos w=2.02u l=1u ng=1
XPBCA2 iout bl2 bca vdd sg13_hv_pmos w=2.02u l=1u ng=1
XPBCB1 bcb bl2 vdd vdd sg13_hv_pmos w=2.02u l=1u ng=1
XPBCB2 iout bl1 bcb vdd sg13_hv_pmos w=2.02u l=1u ng=1
XNDB_0 nbd nbump vss vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNDB_1 nbd nbump vss vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNBF vdd nbd nbump vss sg13_hv_nmos w=0.3u l=1u ng=1
* replica
XNRP1 rl1 vc tail_r vss sg13_hv_nmos w=0.3u l=5.97u ng=1
XNRP2 rl2 vc tail_r vss sg13_hv_nmos w=0.3u l=5.97u ng=1
XPLR1 rl1 rl1 vdd vdd sg13_hv_pmos w=8.08u l=1u ng=4
XPLR2 rl2 rl2 vdd vdd sg13_hv_pmos w=8.08u l=1u ng=4
XPRMA1_0 rma_0 rl1 vdd vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRMA1_1 rma_1 rl1 vdd vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRMA2_0 nref rl2 rma_0 vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRMA2_1 nref rl2 rma_1 vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRMB1_0 rmb_0 rl2 vdd vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRMB1_1 rmb_1 rl2 vdd vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRMB2_0 nref rl1 rmb_0 vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRMB2_1 nref rl1 rmb_1 vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRTA1 rta rl1 vdd vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRTA2 trim rl2 rta vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRTB1 rtb rl2 vdd vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPRTB2 trim rl1 rtb vdd sg13_hv_pmos w=1.43u l=2.6u ng=1
XPSTC nref vc trim vdd sg13_hv_pmos w=0.99u l=1u ng=1
XPSTD vss vdc trim vdd sg13_hv_pmos w=0.99u l=1u ng=1
XNDR_0 nref nref vss vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNDR_1 nref nref vss vss sg13_hv_nmos w=1.7u l=3.7u ng=1
* comparator
XNCA1_0 cxa_0 nbump vss vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNCA1_1 cxa_1 nbump vss vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNCA2_0 iout nref cxa_0 vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNCA2_1 iout nref cxa_1 vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNCB1_0 cxb_0 nref vss vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNCB1_1 cxb_1 nref vss vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNCB2_0 iout nbump cxb_0 vss sg13_hv_nmos w=1.7u l=3.7u ng=1
XNCB2_1 iout nbump cxb_1 vss sg13_hv_nmos w=1.7u l=3.7u ng=1
.ends
