v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=dp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=dn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=sump}
C {iopin.sym} -200 200 0 0 {name=p6 lab=sumn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=intp}
C {iopin.sym} -200 280 0 0 {name=p8 lab=intn}
C {iopin.sym} -200 320 0 0 {name=p9 lab=nbias}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sa}
T {200k, loads the summing node lightly} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=sumn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=sa}
T {200k} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=sb}
T {200k} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=sump}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=sb}
T {200k} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R5
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 770 0 0 {name=l9 lab=sa}
C {lab_pin.sym} 0 830 0 0 {name=l10 lab=vss}
T {100k, sense at vdd/4 for the pmos pairs} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R6
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 970 0 0 {name=l11 lab=sb}
C {lab_pin.sym} 0 1030 0 0 {name=l12 lab=vss}
T {100k} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C1
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l13 lab=sa}
C {lab_pin.sym} 0 1230 0 0 {name=l14 lab=vss}
T {first low-pass, 25 MHz} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C2
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l15 lab=sb}
C {lab_pin.sym} 0 1430 0 0 {name=l16 lab=vss}
T {first low-pass} 40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R7
w=0.5u
l=96u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=sa}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=fa}
T {50k, second low-pass} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R8
w=0.5u
l=96u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=fb}
T {50k} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C3
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l21 lab=fa}
C {lab_pin.sym} 300 430 0 0 {name=l22 lab=vss}
T {second low-pass, 25 MHz} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C4
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l23 lab=fb}
C {lab_pin.sym} 300 630 0 0 {name=l24 lab=vss}
T {second low-pass} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M1
l=1u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 280 800 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 320 830 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l28 lab=vss}
T {1 uA from nbias} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1030 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 280 1000 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 320 970 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l32 lab=vdd}
T {pmos reference 1 uA, low density for headroom} 340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M3
l=2u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1230 0 0 {name=l33 lab=ptail}
C {lab_pin.sym} 280 1200 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 320 1170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l36 lab=vdd}
T {proportional tail 0.4 uA} 340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M4
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1430 0 0 {name=l37 lab=intp}
C {lab_pin.sym} 280 1400 0 0 {name=l38 lab=fa}
C {lab_pin.sym} 320 1370 0 0 {name=l39 lab=ptail}
C {lab_pin.sym} 320 1400 0 0 {name=l40 lab=vdd}
T {proportional path, sets the crossover} 340 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l41 lab=intn}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 620 -30 0 0 {name=l43 lab=ptail}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vdd}
T {proportional path} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6
l=2u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l45 lab=itail}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 620 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
T {integrating stage tail 0.2 uA} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M7
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l49 lab=mirror}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=fa}
C {lab_pin.sym} 620 370 0 0 {name=l51 lab=itail}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=vdd}
T {integrating stage pair, 8 um2 for offset} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M8
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=hold}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 620 570 0 0 {name=l55 lab=itail}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vdd}
T {integrating stage pair} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M9
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l57 lab=mirror}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 620 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l60 lab=vss}
T {mirror, long l for offset and gain} 640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M10
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l61 lab=hold}
C {lab_pin.sym} 580 1000 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 620 1030 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l64 lab=vss}
T {mirror} 640 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M11
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 620 1170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l68 lab=vdd}
T {integrating capacitor, gate oxide for density} 640 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M12
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1430 0 0 {name=l69 lab=otailp}
C {lab_pin.sym} 580 1400 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 620 1370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 620 1400 0 0 {name=l72 lab=vdd}
T {output tail 0.5 uA} 640 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M13
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l73 lab=otailn}
C {lab_pin.sym} 880 0 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 920 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l76 lab=vdd}
T {output tail 0.5 uA} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M14
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 0 {name=l77 lab=intp}
C {lab_pin.sym} 880 200 0 0 {name=l78 lab=hold}
C {lab_pin.sym} 920 170 0 0 {name=l79 lab=otailp}
C {lab_pin.sym} 920 200 0 0 {name=l80 lab=vdd}
T {output pair, integral path} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M15
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 430 0 0 {name=l81 lab=intn}
C {lab_pin.sym} 880 400 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 920 370 0 0 {name=l83 lab=otailn}
C {lab_pin.sym} 920 400 0 0 {name=l84 lab=vdd}
T {output pair} 940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R9
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 570 0 0 {name=l85 lab=otailp}
C {lab_pin.sym} 900 630 0 0 {name=l86 lab=otailn}
T {200k degeneration, range of 1 uA over 0.3 V} 940 580 0 0 0.2 0.2 {}
