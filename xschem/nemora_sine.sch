v {xschem version=3.4.7 file_version=1.2
* written by nemora from designs/sine.json (sized by `nemora size sine --fwhm 0.25 --ib 100n`); do not edit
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
C {ipin.sym} -360 200 0 0 {name=p5 lab=ibias}
C {opin.sym} -360 240 0 0 {name=p6 lab=iout}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=NBIAS w=0.35u l=7.07u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=NTAIL w=0.35u l=7.07u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l4 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NDC w=0.35u l=7.07u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=dc_g}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PDC w=2.84u l=2.77u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l12 lab=dc_g}
C {lab_pin.sym} 220 200 0 0 {name=l13 lab=dc_g}
C {lab_pin.sym} 260 170 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 260 200 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=PDT w=0.71u l=2.77u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l16 lab=dcs}
C {lab_pin.sym} 460 200 0 0 {name=l17 lab=dc_g}
C {lab_pin.sym} 500 170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 500 200 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=PDA w=0.59u l=2.14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l20 lab=iout}
C {lab_pin.sym} 700 200 0 0 {name=l21 lab=vc}
C {lab_pin.sym} 740 170 0 1 {name=l22 lab=dcs}
C {lab_pin.sym} 740 200 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=PDB w=0.59u l=2.14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l25 lab=vc}
C {lab_pin.sym} 980 170 0 1 {name=l26 lab=dcs}
C {lab_pin.sym} 980 200 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NIN1A w=0.3u l=9.64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l28 lab=in1_m}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=in_p}
C {lab_pin.sym} 20 430 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=NIN1B w=0.3u l=9.64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l32 lab=bl1}
C {lab_pin.sym} 220 400 0 0 {name=l33 lab=in_p}
C {lab_pin.sym} 260 430 0 1 {name=l34 lab=in1_m}
C {lab_pin.sym} 260 400 0 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=NIN2A w=0.3u l=9.64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l36 lab=in2_m}
C {lab_pin.sym} 460 400 0 0 {name=l37 lab=in_n}
C {lab_pin.sym} 500 430 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 500 400 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=NIN2B w=0.3u l=9.64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l40 lab=bl2}
C {lab_pin.sym} 700 400 0 0 {name=l41 lab=in_n}
C {lab_pin.sym} 740 430 0 1 {name=l42 lab=in2_m}
C {lab_pin.sym} 740 400 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=PL1 w=9.72u l=1.96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l44 lab=bl1}
C {lab_pin.sym} 940 400 0 0 {name=l45 lab=bl1}
C {lab_pin.sym} 980 370 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 980 400 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=PL2 w=9.72u l=1.96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l48 lab=bl2}
C {lab_pin.sym} 1180 400 0 0 {name=l49 lab=bl2}
C {lab_pin.sym} 1220 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=PCA1 w=2.43u l=1.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l52 lab=ca}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=bl1}
C {lab_pin.sym} 20 570 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=PCA2 w=2.43u l=1.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 630 0 1 {name=l56 lab=nbump}
C {lab_pin.sym} 220 600 0 0 {name=l57 lab=bl2}
C {lab_pin.sym} 260 570 0 1 {name=l58 lab=ca}
C {lab_pin.sym} 260 600 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=PCB1 w=2.43u l=1.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 630 0 1 {name=l60 lab=cb}
C {lab_pin.sym} 460 600 0 0 {name=l61 lab=bl2}
C {lab_pin.sym} 500 570 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 500 600 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=PCB2 w=2.43u l=1.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l64 lab=nbump}
C {lab_pin.sym} 700 600 0 0 {name=l65 lab=bl1}
C {lab_pin.sym} 740 570 0 1 {name=l66 lab=cb}
C {lab_pin.sym} 740 600 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=NDB w=1.11u l=5.79u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l68 lab=nbump}
C {lab_pin.sym} 940 600 0 0 {name=l69 lab=nbump}
C {lab_pin.sym} 980 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=NTT w=1.11u l=5.79u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l72 lab=ts}
C {lab_pin.sym} -20 800 0 0 {name=l73 lab=nbump}
C {lab_pin.sym} 20 830 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=PM1 w=9.72u l=1.96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 830 0 1 {name=l76 lab=cp1}
C {lab_pin.sym} 220 800 0 0 {name=l77 lab=bl1}
C {lab_pin.sym} 260 770 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 260 800 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 800 0 0 {name=PM2 w=9.72u l=1.96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 830 0 1 {name=l80 lab=cp2}
C {lab_pin.sym} 460 800 0 0 {name=l81 lab=bl2}
C {lab_pin.sym} 500 770 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 500 800 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=NX1 w=3.44u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l84 lab=cp1}
C {lab_pin.sym} 700 800 0 0 {name=l85 lab=cp1}
C {lab_pin.sym} 740 830 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=NX2 w=3.44u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l88 lab=cp2}
C {lab_pin.sym} 940 800 0 0 {name=l89 lab=cp2}
C {lab_pin.sym} 980 830 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=NT1 w=6.51u l=4.74u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l92 lab=ta}
C {lab_pin.sym} 1180 800 0 0 {name=l93 lab=cp1}
C {lab_pin.sym} 1220 830 0 1 {name=l94 lab=ts}
C {lab_pin.sym} 1220 800 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=NT2 w=6.51u l=4.74u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l96 lab=iout}
C {lab_pin.sym} -20 1000 0 0 {name=l97 lab=cp2}
C {lab_pin.sym} 20 1030 0 1 {name=l98 lab=ts}
C {lab_pin.sym} 20 1000 0 1 {name=l99 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=PO1 w=2.53u l=3.83u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1030 0 1 {name=l100 lab=ta}
C {lab_pin.sym} 220 1000 0 0 {name=l101 lab=ta}
C {lab_pin.sym} 260 970 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 260 1000 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1000 0 0 {name=PO2 w=2.53u l=3.83u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1030 0 1 {name=l104 lab=iout}
C {lab_pin.sym} 460 1000 0 0 {name=l105 lab=ta}
C {lab_pin.sym} 500 970 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 500 1000 0 1 {name=l107 lab=vdd}
