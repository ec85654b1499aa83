v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=in}
C {iopin.sym} -400 120 0 0 {name=p5 lab=drive}
C {iopin.sym} -400 160 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {first stage, light load on slicer} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 2 0 {name=l5 lab=mid}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 30 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=vss}
T {first stage, light load on slicer} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 30 2 0 {name=l9 lab=drive}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 540 -30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=vdd}
T {final stage, small against 4 kohm} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 2 0 {name=l13 lab=drive}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 800 30 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=vss}
T {final stage, small against 4 kohm} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1
w=1e-6
l=15.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=drive}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=out}
T {rout 4 kohm} 1020 45 0 0 0.2 0.2 {}
