v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -20 -80 -20 {lab=vinp}
N -120 0 -80 0 {lab=vfb}
N -120 20 -80 20 {lab=vbp}
N 80 0 120 0 {lab=vout}
N 0 -110 0 -70 {lab=vdd}
N 0 70 0 110 {lab=GND}
N -400 -60 -400 -30 {lab=vdd}
N -400 30 -400 60 {lab=GND}
N -300 -60 -300 -30 {lab=vinp}
N -300 30 -300 60 {lab=GND}
N -200 -60 -200 -30 {lab=vbp}
N -200 30 -200 60 {lab=GND}
C {folded_cascode.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -20 0 0 {name=p1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -120 0 0 0 {name=p2 sig_type=std_logic lab=vfb}
C {lab_pin.sym} -120 20 0 0 {name=p3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 0 2 0 {name=p4 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 -110 1 0 {name=p5 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 110 0 0 {name=l1 lab=GND}
C {vsource.sym} -400 0 0 0 {name=V1 value=3.3 savecurrent=false}
C {lab_pin.sym} -400 -60 1 0 {name=p6 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 60 0 0 {name=l2 lab=GND}
C {vsource.sym} -300 0 0 0 {name=V2 value=1.2 savecurrent=false}
C {lab_pin.sym} -300 -60 1 0 {name=p7 sig_type=std_logic lab=vinp}
C {gnd.sym} -300 60 0 0 {name=l3 lab=GND}
C {isource.sym} -200 0 0 0 {name=I1 value=1u}
C {lab_pin.sym} -200 -60 1 0 {name=p8 sig_type=std_logic lab=vbp}
C {gnd.sym} -200 60 0 0 {name=l4 lab=GND}
