v {xschem version=3.4.7 file_version=1.2
* written by nemora from designs/cosine.json (sized by `nemora size cosine --s-bump 0.5 --s-bias 0.48 --arrangements 'thin columns;thin columns, three pMOS rows;replica pair turned'`); do not edit
}
G {}
K {}
V {}
S {}
E {}
C {nemora_cosine.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l0 lab=vdd}
C {lab_pin.sym} -100 30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 50 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} -100 70 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} -100 90 0 0 {name=l4 lab=vc}
C {lab_pin.sym} -100 110 0 0 {name=l5 lab=vdc}
C {lab_pin.sym} -100 130 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 100 10 0 1 {name=l7 lab=iout}
C {vsource.sym} -360 300 0 0 {name=Vsup value=\{vdd\}}
C {lab_pin.sym} -360 270 0 0 {name=l8 lab=supply}
C {lab_pin.sym} -360 330 0 0 {name=l9 lab=0}
C {ammeter.sym} -240 300 0 0 {name=Vidd savecurrent=false}
C {lab_pin.sym} -240 270 0 0 {name=l10 lab=supply}
C {lab_pin.sym} -240 330 0 0 {name=l11 lab=vdd}
C {vsource.sym} -120 300 0 0 {name=Vss value=0}
C {lab_pin.sym} -120 270 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -120 330 0 0 {name=l13 lab=0}
C {isource.sym} 0 300 0 0 {name=Ibias value=\{iref\}}
C {lab_pin.sym} 0 270 0 0 {name=l14 lab=0}
C {lab_pin.sym} 0 330 0 0 {name=l15 lab=ibias}
C {vsource.sym} 120 300 0 0 {name=Vc value=\{vcm\}}
C {lab_pin.sym} 120 270 0 0 {name=l16 lab=vc}
C {lab_pin.sym} 120 330 0 0 {name=l17 lab=0}
C {vsource.sym} 240 300 0 0 {name=Vdc value=\{vdc\}}
C {lab_pin.sym} 240 270 0 0 {name=l18 lab=vdc}
C {lab_pin.sym} 240 330 0 0 {name=l19 lab=0}
C {vsource.sym} -360 500 0 0 {name=Vdv value="PWL(0 -0.6 \{hold\} -0.6 \{hold+ramp\} 0.6)"}
C {lab_pin.sym} -360 470 0 0 {name=l20 lab=dv}
C {lab_pin.sym} -360 530 0 0 {name=l21 lab=0}
C {vsource.sym} -240 500 0 0 {name=Vcm value=\{vcm\}}
C {lab_pin.sym} -240 470 0 0 {name=l22 lab=cm}
C {lab_pin.sym} -240 530 0 0 {name=l23 lab=0}
C {vcvs.sym} -120 500 0 0 {name=Ep value=0.5}
C {lab_pin.sym} -120 470 0 0 {name=l24 lab=in_p}
C {lab_pin.sym} -120 530 0 0 {name=l25 lab=cm}
C {lab_pin.sym} -160 480 0 0 {name=l26 lab=dv}
C {lab_pin.sym} -160 520 0 0 {name=l27 lab=0}
C {vcvs.sym} 0 500 0 0 {name=En value=-0.5}
C {lab_pin.sym} 0 470 0 0 {name=l28 lab=in_n}
C {lab_pin.sym} 0 530 0 0 {name=l29 lab=cm}
C {lab_pin.sym} -40 480 0 0 {name=l30 lab=dv}
C {lab_pin.sym} -40 520 0 0 {name=l31 lab=0}
C {ammeter.sym} 120 500 0 0 {name=Vmeas savecurrent=false}
C {lab_pin.sym} 120 470 0 0 {name=l32 lab=iout}
C {lab_pin.sym} 120 530 0 0 {name=l33 lab=iread}
C {vsource.sym} 240 500 0 0 {name=Vout value=\{vout\}}
C {lab_pin.sym} 240 470 0 0 {name=l34 lab=iread}
C {lab_pin.sym} 240 530 0 0 {name=l35 lab=0}
C {code_shown.sym} -360 -900 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value="* kit models at the typical corner
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
"}
C {code_shown.sym} -360 -700 0 0 {name=bench only_toplevel=false value="* the levels of the specification's typical corner
.temp 27
.param vdd=3.3 vcm=1.65 vdc=1.65 vout=1.65 iref=100n
.param hold=2m ramp=24m

.option reltol=1e-5 abstol=1e-15 method=gear
.tran \{ramp/1200\} \{hold+ramp\} 0 \{ramp/1200\}

.control
set wr_singlescale
set wr_vecnames
run
let dv   = v(dv)
let iout = i(vmeas)
let idd  = i(vidd)
wrdata nemora_cosine_tb.dat dv iout idd
.endc
"}
