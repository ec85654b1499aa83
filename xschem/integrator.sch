v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vgp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vgn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=intp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=intn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=nbias}
C {iopin.sym} -200 280 0 0 {name=p8 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=intp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vgp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input pair, weak inversion for gm at 0.35 V, 5 uA, 6 um2 to keep the virtual-ground pole off the crossover} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2
l=0.5u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=intn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vgn}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {input pair, 6 um2 for about 1.4 mV sigma} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3
l=10u
w=11.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=intp}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=nload}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {fixed load 2.4 uA, below the tail share so the cmfb sinks carry the rest} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4
l=10u
w=11.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=intn}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=nload}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {fixed load} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5
l=1u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 20 770 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vdd}
T {tail 10 uA, low density for 0.1 V margin at ss 0 C} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M6
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vss}
T {2.5 uA from nbias} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M7
l=1u
w=6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 1170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vdd}
T {pmos reference, 2.5 uA} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1430 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 1370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l32 lab=vdd}
T {off when en low} 40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M9
l=1u
w=4.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 0 {name=l33 lab=nload}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 320 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l36 lab=vdd}
T {load reference 2 uA} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M10
l=10u
w=9.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=nload}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=nload}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {load diode, 2 uA} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M11
l=1u
w=7.2u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 0 {name=l41 lab=ctailp}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 320 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l44 lab=vdd}
T {cmfb tail 2.7 uA; at 1.8 uA the common mode settled too slowly for the balance start} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M12
l=1u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=intp}
C {lab_pin.sym} 320 570 0 0 {name=l47 lab=ctailp}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=vdd}
T {cmfb sense, 3x m13, wide for a low vsg so the tail keeps 0.1 V} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M13
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 830 0 0 {name=l49 lab=cmfb}
C {lab_pin.sym} 280 800 0 0 {name=l50 lab=vgp}
C {lab_pin.sym} 320 770 0 0 {name=l51 lab=ctailp}
C {lab_pin.sym} 320 800 0 0 {name=l52 lab=vdd}
T {cmfb reference} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M14
l=1u
w=7.2u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1030 0 0 {name=l53 lab=ctailn}
C {lab_pin.sym} 280 1000 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 320 970 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l56 lab=vdd}
T {cmfb tail} 340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M15
l=1u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l58 lab=intn}
C {lab_pin.sym} 320 1170 0 0 {name=l59 lab=ctailn}
C {lab_pin.sym} 320 1200 0 0 {name=l60 lab=vdd}
T {cmfb sense} 340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M16
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1430 0 0 {name=l61 lab=cmfb}
C {lab_pin.sym} 280 1400 0 0 {name=l62 lab=vgn}
C {lab_pin.sym} 320 1370 0 0 {name=l63 lab=ctailn}
C {lab_pin.sym} 320 1400 0 0 {name=l64 lab=vdd}
T {cmfb reference} 340 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M17
l=8u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l65 lab=cmfb}
C {lab_pin.sym} 580 0 0 0 {name=l66 lab=cmfb}
C {lab_pin.sym} 620 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l68 lab=vss}
T {cmfb diode, same size as the sinks} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M18
l=8u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l69 lab=intp}
C {lab_pin.sym} 580 200 0 0 {name=l70 lab=cmfb}
C {lab_pin.sym} 620 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l72 lab=vss}
T {cmfb sink, w=8u for a low vdsat at the ramp valley} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M19
l=8u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=intn}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=cmfb}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
T {cmfb sink 0 to 3 uA} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M20
l=6u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l77 lab=xtail}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 620 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vdd}
T {cross pair tail 0.09 uA, a quarter under the integrator own conductance} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M21
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 830 0 0 {name=l81 lab=intp}
C {lab_pin.sym} 580 800 0 0 {name=l82 lab=lowpassn}
C {lab_pin.sym} 620 770 0 0 {name=l83 lab=xtail}
C {lab_pin.sym} 620 800 0 0 {name=l84 lab=vdd}
T {cross pair on low-passed gates, cancels part of the output conductance} 640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M22
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1030 0 0 {name=l85 lab=intn}
C {lab_pin.sym} 580 1000 0 0 {name=l86 lab=lowpassp}
C {lab_pin.sym} 620 970 0 0 {name=l87 lab=xtail}
C {lab_pin.sym} 620 1000 0 0 {name=l88 lab=vdd}
T {cross pair} 640 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -30 0 0 {name=l201 lab=intn}
C {lab_pin.sym} 900 30 0 0 {name=l202 lab=lowpassn}
T {100k, gate low-pass so the 100 MHz ramp does not switch the cross pair} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R2
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 170 0 0 {name=l203 lab=intp}
C {lab_pin.sym} 900 230 0 0 {name=l204 lab=lowpassp}
T {100k} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M23
l=7u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 430 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l206 lab=lowpassn}
C {lab_pin.sym} 920 370 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l208 lab=vdd}
T {gate oxide cap for the low-pass, about 2 MHz} 940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M24
l=7u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 630 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l210 lab=lowpassp}
C {lab_pin.sym} 920 570 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l212 lab=vdd}
T {gate oxide cap} 940 580 0 0 0.2 0.2 {}
