v {xschem version=3.4.7 file_version=1.2
* written by nemora from designs/cosine.json (sized by `nemora size cosine --s-bump 0.5 --s-bias 0.48 --arrangements 'thin columns;thin columns, three pMOS rows;replica pair turned'`); do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -360 80 0 0 {name=p2 lab=in_p}
C {ipin.sym} -360 120 0 0 {name=p3 lab=in_n}
C {ipin.sym} -360 160 0 0 {name=p4 lab=vc}
C {ipin.sym} -360 200 0 0 {name=p5 lab=vdc}
C {ipin.sym} -360 240 0 0 {name=p6 lab=ibias}
C {opin.sym} -360 280 0 0 {name=p7 lab=iout}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=NBIAS w=0.3u l=5.23u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=NTAILB w=1.8u l=5.23u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l4 lab=tail_b}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=NTAILR w=1.8u l=5.23u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l8 lab=tail_r}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=NBS w=0.3u l=5.23u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l12 lab=nbump}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NDC w=0.3u l=5.23u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l16 lab=dc_g}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PDC w=1.2u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l20 lab=dc_g}
C {lab_pin.sym} 220 200 0 0 {name=l21 lab=dc_g}
C {lab_pin.sym} 260 170 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 260 200 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=PDO w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l24 lab=iout}
C {lab_pin.sym} 460 200 0 0 {name=l25 lab=dc_g}
C {lab_pin.sym} 500 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 500 200 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NIN1A w=0.44u l=3.54u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l28 lab=in1_m}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=in_p}
C {lab_pin.sym} 20 430 0 1 {name=l30 lab=tail_b}
C {lab_pin.sym} 20 400 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=NIN1B w=0.44u l=3.54u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l32 lab=bl1}
C {lab_pin.sym} 220 400 0 0 {name=l33 lab=in_p}
C {lab_pin.sym} 260 430 0 1 {name=l34 lab=in1_m}
C {lab_pin.sym} 260 400 0 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=NIN2A w=0.44u l=3.54u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l36 lab=in2_m}
C {lab_pin.sym} 460 400 0 0 {name=l37 lab=in_n}
C {lab_pin.sym} 500 430 0 1 {name=l38 lab=tail_b}
C {lab_pin.sym} 500 400 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=NIN2B w=0.44u l=3.54u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l40 lab=bl2}
C {lab_pin.sym} 700 400 0 0 {name=l41 lab=in_n}
C {lab_pin.sym} 740 430 0 1 {name=l42 lab=in2_m}
C {lab_pin.sym} 740 400 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=PLB1 w=8.08u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l44 lab=bl1}
C {lab_pin.sym} 940 400 0 0 {name=l45 lab=bl1}
C {lab_pin.sym} 980 370 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 980 400 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=PLB2 w=8.08u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l48 lab=bl2}
C {lab_pin.sym} 1180 400 0 0 {name=l49 lab=bl2}
C {lab_pin.sym} 1220 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=PBMA1 w=2.02u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l52 lab=bma}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=bl1}
C {lab_pin.sym} 20 570 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=PBMA2 w=2.02u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 630 0 1 {name=l56 lab=nbd}
C {lab_pin.sym} 220 600 0 0 {name=l57 lab=bl2}
C {lab_pin.sym} 260 570 0 1 {name=l58 lab=bma}
C {lab_pin.sym} 260 600 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=PBMB1 w=2.02u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 630 0 1 {name=l60 lab=bmb}
C {lab_pin.sym} 460 600 0 0 {name=l61 lab=bl2}
C {lab_pin.sym} 500 570 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 500 600 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=PBMB2 w=2.02u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l64 lab=nbd}
C {lab_pin.sym} 700 600 0 0 {name=l65 lab=bl1}
C {lab_pin.sym} 740 570 0 1 {name=l66 lab=bmb}
C {lab_pin.sym} 740 600 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=PBCA1 w=2.02u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l68 lab=bca}
C {lab_pin.sym} 940 600 0 0 {name=l69 lab=bl1}
C {lab_pin.sym} 980 570 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 980 600 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=PBCA2 w=2.02u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l72 lab=iout}
C {lab_pin.sym} 1180 600 0 0 {name=l73 lab=bl2}
C {lab_pin.sym} 1220 570 0 1 {name=l74 lab=bca}
C {lab_pin.sym} 1220 600 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=PBCB1 w=2.02u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l76 lab=bcb}
C {lab_pin.sym} -20 800 0 0 {name=l77 lab=bl2}
C {lab_pin.sym} 20 770 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=PBCB2 w=2.02u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 830 0 1 {name=l80 lab=iout}
C {lab_pin.sym} 220 800 0 0 {name=l81 lab=bl1}
C {lab_pin.sym} 260 770 0 1 {name=l82 lab=bcb}
C {lab_pin.sym} 260 800 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=NDB_0 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l84 lab=nbd}
C {lab_pin.sym} 460 800 0 0 {name=l85 lab=nbump}
C {lab_pin.sym} 500 830 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 500 800 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=NDB_1 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l88 lab=nbd}
C {lab_pin.sym} 700 800 0 0 {name=l89 lab=nbump}
C {lab_pin.sym} 740 830 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=NBF w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l93 lab=nbd}
C {lab_pin.sym} 980 830 0 1 {name=l94 lab=nbump}
C {lab_pin.sym} 980 800 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=NRP1 w=0.3u l=5.97u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l96 lab=rl1}
C {lab_pin.sym} -20 1000 0 0 {name=l97 lab=vc}
C {lab_pin.sym} 20 1030 0 1 {name=l98 lab=tail_r}
C {lab_pin.sym} 20 1000 0 1 {name=l99 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1000 0 0 {name=NRP2 w=0.3u l=5.97u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l100 lab=rl2}
C {lab_pin.sym} 220 1000 0 0 {name=l101 lab=vc}
C {lab_pin.sym} 260 1030 0 1 {name=l102 lab=tail_r}
C {lab_pin.sym} 260 1000 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1000 0 0 {name=PLR1 w=8.08u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1030 0 1 {name=l104 lab=rl1}
C {lab_pin.sym} 460 1000 0 0 {name=l105 lab=rl1}
C {lab_pin.sym} 500 970 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 500 1000 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1000 0 0 {name=PLR2 w=8.08u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l108 lab=rl2}
C {lab_pin.sym} 700 1000 0 0 {name=l109 lab=rl2}
C {lab_pin.sym} 740 970 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 740 1000 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=PRMA1_0 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1030 0 1 {name=l112 lab=rma_0}
C {lab_pin.sym} 940 1000 0 0 {name=l113 lab=rl1}
C {lab_pin.sym} 980 970 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 980 1000 0 1 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=PRMA1_1 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l116 lab=rma_1}
C {lab_pin.sym} 1180 1000 0 0 {name=l117 lab=rl1}
C {lab_pin.sym} 1220 970 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=PRMA2_0 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l120 lab=nref}
C {lab_pin.sym} -20 1200 0 0 {name=l121 lab=rl2}
C {lab_pin.sym} 20 1170 0 1 {name=l122 lab=rma_0}
C {lab_pin.sym} 20 1200 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1200 0 0 {name=PRMA2_1 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1230 0 1 {name=l124 lab=nref}
C {lab_pin.sym} 220 1200 0 0 {name=l125 lab=rl2}
C {lab_pin.sym} 260 1170 0 1 {name=l126 lab=rma_1}
C {lab_pin.sym} 260 1200 0 1 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1200 0 0 {name=PRMB1_0 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1230 0 1 {name=l128 lab=rmb_0}
C {lab_pin.sym} 460 1200 0 0 {name=l129 lab=rl2}
C {lab_pin.sym} 500 1170 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 500 1200 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1200 0 0 {name=PRMB1_1 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l132 lab=rmb_1}
C {lab_pin.sym} 700 1200 0 0 {name=l133 lab=rl2}
C {lab_pin.sym} 740 1170 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 740 1200 0 1 {name=l135 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=PRMB2_0 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 1 {name=l136 lab=nref}
C {lab_pin.sym} 940 1200 0 0 {name=l137 lab=rl1}
C {lab_pin.sym} 980 1170 0 1 {name=l138 lab=rmb_0}
C {lab_pin.sym} 980 1200 0 1 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=PRMB2_1 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l140 lab=nref}
C {lab_pin.sym} 1180 1200 0 0 {name=l141 lab=rl1}
C {lab_pin.sym} 1220 1170 0 1 {name=l142 lab=rmb_1}
C {lab_pin.sym} 1220 1200 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=PRTA1 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l144 lab=rta}
C {lab_pin.sym} -20 1400 0 0 {name=l145 lab=rl1}
C {lab_pin.sym} 20 1370 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l147 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1400 0 0 {name=PRTA2 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1430 0 1 {name=l148 lab=trim}
C {lab_pin.sym} 220 1400 0 0 {name=l149 lab=rl2}
C {lab_pin.sym} 260 1370 0 1 {name=l150 lab=rta}
C {lab_pin.sym} 260 1400 0 1 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1400 0 0 {name=PRTB1 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1430 0 1 {name=l152 lab=rtb}
C {lab_pin.sym} 460 1400 0 0 {name=l153 lab=rl2}
C {lab_pin.sym} 500 1370 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 500 1400 0 1 {name=l155 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1400 0 0 {name=PRTB2 w=1.43u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 1 {name=l156 lab=trim}
C {lab_pin.sym} 700 1400 0 0 {name=l157 lab=rl1}
C {lab_pin.sym} 740 1370 0 1 {name=l158 lab=rtb}
C {lab_pin.sym} 740 1400 0 1 {name=l159 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1400 0 0 {name=PSTC w=0.99u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1430 0 1 {name=l160 lab=nref}
C {lab_pin.sym} 940 1400 0 0 {name=l161 lab=vc}
C {lab_pin.sym} 980 1370 0 1 {name=l162 lab=trim}
C {lab_pin.sym} 980 1400 0 1 {name=l163 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=PSTD w=0.99u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l165 lab=vdc}
C {lab_pin.sym} 1220 1370 0 1 {name=l166 lab=trim}
C {lab_pin.sym} 1220 1400 0 1 {name=l167 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=NDR_0 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l168 lab=nref}
C {lab_pin.sym} -20 1600 0 0 {name=l169 lab=nref}
C {lab_pin.sym} 20 1630 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1600 0 0 {name=NDR_1 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1570 0 1 {name=l172 lab=nref}
C {lab_pin.sym} 220 1600 0 0 {name=l173 lab=nref}
C {lab_pin.sym} 260 1630 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 260 1600 0 1 {name=l175 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=NCA1_0 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l176 lab=cxa_0}
C {lab_pin.sym} -20 1800 0 0 {name=l177 lab=nbump}
C {lab_pin.sym} 20 1830 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1800 0 0 {name=NCA1_1 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1770 0 1 {name=l180 lab=cxa_1}
C {lab_pin.sym} 220 1800 0 0 {name=l181 lab=nbump}
C {lab_pin.sym} 260 1830 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 260 1800 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1800 0 0 {name=NCA2_0 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l184 lab=iout}
C {lab_pin.sym} 460 1800 0 0 {name=l185 lab=nref}
C {lab_pin.sym} 500 1830 0 1 {name=l186 lab=cxa_0}
C {lab_pin.sym} 500 1800 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1800 0 0 {name=NCA2_1 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l188 lab=iout}
C {lab_pin.sym} 700 1800 0 0 {name=l189 lab=nref}
C {lab_pin.sym} 740 1830 0 1 {name=l190 lab=cxa_1}
C {lab_pin.sym} 740 1800 0 1 {name=l191 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1800 0 0 {name=NCB1_0 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l192 lab=cxb_0}
C {lab_pin.sym} 940 1800 0 0 {name=l193 lab=nref}
C {lab_pin.sym} 980 1830 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 980 1800 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=NCB1_1 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l196 lab=cxb_1}
C {lab_pin.sym} 1180 1800 0 0 {name=l197 lab=nref}
C {lab_pin.sym} 1220 1830 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l199 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=NCB2_0 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l200 lab=iout}
C {lab_pin.sym} -20 2000 0 0 {name=l201 lab=nbump}
C {lab_pin.sym} 20 2030 0 1 {name=l202 lab=cxb_0}
C {lab_pin.sym} 20 2000 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2000 0 0 {name=NCB2_1 w=1.7u l=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1970 0 1 {name=l204 lab=iout}
C {lab_pin.sym} 220 2000 0 0 {name=l205 lab=nbump}
C {lab_pin.sym} 260 2030 0 1 {name=l206 lab=cxb_1}
C {lab_pin.sym} 260 2000 0 1 {name=l207 lab=vss}
