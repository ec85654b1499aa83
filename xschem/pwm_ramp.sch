v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ph}
C {iopin.sym} -200 120 0 0 {name=p4 lab=phb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=intp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=intn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2.5 uA from nbias} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=pref}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pref}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {pmos reference} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3
l=1u
w=15.3u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=steer}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vdd}
T {ipwm 19.1 uA for the drawn ramp nodes with c1 and c2 at their least, k near 6} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M4
l=0.2u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=intp}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=phb}
C {lab_pin.sym} 20 570 0 0 {name=l15 lab=steer}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vdd}
T {steer to intp while ph high, l=0.2u so it cascodes m3} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5
l=0.2u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 0 {name=l17 lab=intn}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ph}
C {lab_pin.sym} 20 770 0 0 {name=l19 lab=steer}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vdd}
T {steer to intn while phb high} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M6
l=20u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=intp}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=nsink}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vss}
T {ipwm/2 sink 9.6 uA, w/l 2 for a low vdsat at the ramp valley, l=20u for low gds} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M7
l=20u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=intn}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=nsink}
C {lab_pin.sym} 20 1230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vss}
T {ipwm/2 sink 9.6 uA} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M8
l=1u
w=7.65u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 0 {name=l29 lab=nsink}
C {lab_pin.sym} 280 0 0 0 {name=l30 lab=pref}
C {lab_pin.sym} 320 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l32 lab=vdd}
T {9.6 uA into the sink diode} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M9
l=20u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 0 {name=l33 lab=nsink}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=nsink}
C {lab_pin.sym} 320 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l36 lab=vss}
T {sink diode, same size as m6 and m7} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C1
model=cap_cmim
w=1.6u
l=1.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l37 lab=intp}
C {lab_pin.sym} 300 630 0 0 {name=l38 lab=vss}
T {4 fF, the least mim whose top plate the drawn tabs reach: the drawn wiring and devices alone set K} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C2
model=cap_cmim
w=1.6u
l=1.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l39 lab=intn}
C {lab_pin.sym} 300 830 0 0 {name=l40 lab=vss}
T {same as c1, which keeps intn of phase k+2 with its xrc route equal to intp of phase k} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l41 lab=xtail}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=pref}
C {lab_pin.sym} 620 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vdd}
T {cross-pair tail, about 0.3 uA} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M11
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l45 lab=intp}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=lowpassn}
C {lab_pin.sym} 620 170 0 0 {name=l47 lab=xtail}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
T {negative conductance against most of the sinks' own, wide for a low vsg so m10 keeps 0.1 V} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M12
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l49 lab=intn}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=lowpassp}
C {lab_pin.sym} 620 370 0 0 {name=l51 lab=xtail}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=vdd}
T {mirror of m11} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R1
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 570 0 0 {name=l53 lab=intn}
C {lab_pin.sym} 600 630 0 0 {name=l54 lab=lowpassn}
T {100k with c3, near 10 MHz, so the ramp leaves the cross pair linear} 620 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R2
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 770 0 0 {name=l55 lab=intp}
C {lab_pin.sym} 600 830 0 0 {name=l56 lab=lowpassp}
T {same as r1} 620 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C3
model=cap_cmim
w=10.3u
l=10.3u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l57 lab=lowpassn}
C {lab_pin.sym} 600 1030 0 0 {name=l58 lab=vss}
T {160 fF} 620 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C4
model=cap_cmim
w=10.3u
l=10.3u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l59 lab=lowpassp}
C {lab_pin.sym} 600 1230 0 0 {name=l60 lab=vss}
T {160 fF} 620 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M13
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l61 lab=kick}
C {lab_pin.sym} 880 0 0 0 {name=l62 lab=pref}
C {lab_pin.sym} 920 -30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l64 lab=vdd}
T {kick pull-up, about 0.3 uA and only while the bias is on} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M14
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 0 {name=l65 lab=kick}
C {lab_pin.sym} 880 200 0 0 {name=l66 lab=nsink}
C {lab_pin.sym} 920 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l68 lab=vss}
T {senses nsink, 1.3 to 1.6 times m13 at nsink's level over the corners; under 1 it would hold nsink high} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M15
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l70 lab=kick}
C {lab_pin.sym} 920 430 0 0 {name=l71 lab=nsink}
C {lab_pin.sym} 920 400 0 0 {name=l72 lab=vss}
T {charges nsink's 2,400 um2 of gate in tens of ns, off once m14 pulls kick low} 940 380 0 0 0.2 0.2 {}
