v {xschem version=3.4.7 file_version=1.2
* written by nemora from designs/bump.json (sized by `nemora size bump --fwhm 0.25 --ib 100n`); do not edit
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
C {ipin.sym} -360 160 0 0 {name=p4 lab=ibias}
C {opin.sym} -360 200 0 0 {name=p5 lab=iout}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=NBIAS w=0.3u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=NTAIL w=0.3u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l4 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NIN1 w=0.3u l=5.53u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=bl1}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=in_p}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=NIN2 w=0.3u l=5.53u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l12 lab=bl2}
C {lab_pin.sym} 220 200 0 0 {name=l13 lab=in_n}
C {lab_pin.sym} 260 230 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 260 200 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=PL1 w=1.44u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l16 lab=bl1}
C {lab_pin.sym} 460 200 0 0 {name=l17 lab=bl1}
C {lab_pin.sym} 500 170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 500 200 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=PL2 w=1.44u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l20 lab=bl2}
C {lab_pin.sym} 700 200 0 0 {name=l21 lab=bl2}
C {lab_pin.sym} 740 170 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=PCA1 w=0.36u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l24 lab=ca}
C {lab_pin.sym} 940 200 0 0 {name=l25 lab=bl1}
C {lab_pin.sym} 980 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 980 200 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=PCA2 w=0.36u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l28 lab=iout}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=bl2}
C {lab_pin.sym} 1220 170 0 1 {name=l30 lab=ca}
C {lab_pin.sym} 1220 200 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=PCB1 w=0.36u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l32 lab=cb}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=bl2}
C {lab_pin.sym} 20 370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=PCB2 w=0.36u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 1 {name=l36 lab=iout}
C {lab_pin.sym} 220 400 0 0 {name=l37 lab=bl1}
C {lab_pin.sym} 260 370 0 1 {name=l38 lab=cb}
C {lab_pin.sym} 260 400 0 1 {name=l39 lab=vdd}
