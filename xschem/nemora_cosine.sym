v {xschem version=3.4.7 file_version=1.2
* written by nemora from designs/cosine.json (sized by `nemora size cosine --s-bump 0.5 --s-bias 0.48 --arrangements 'thin columns;thin columns, three pMOS rows;replica pair turned'`); do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 160 80 160 {}
L 4 -80 -10 -80 160 {}
L 4 80 -10 80 160 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 165 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 6 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 26 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=in_p dir=in}
L 4 -100 50 -80 50 {}
T {in_p} -75 46 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=in_n dir=in}
L 4 -100 70 -80 70 {}
T {in_n} -75 66 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vc dir=in}
L 4 -100 90 -80 90 {}
T {vc} -75 86 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vdc dir=in}
L 4 -100 110 -80 110 {}
T {vdc} -75 106 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=ibias dir=in}
L 4 -100 130 -80 130 {}
T {ibias} -75 126 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=iout dir=out}
L 4 100 10 80 10 {}
T {iout} 75 6 0 1 0.15 0.15 {}
