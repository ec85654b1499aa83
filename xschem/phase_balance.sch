v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 80 0 0 {name=p3 lab=dp}
C {iopin.sym} -600 120 0 0 {name=p4 lab=dn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=starp}
C {iopin.sym} -600 200 0 0 {name=p6 lab=starn}
C {iopin.sym} -600 240 0 0 {name=p7 lab=intp}
C {iopin.sym} -600 280 0 0 {name=p8 lab=intn}
C {iopin.sym} -600 320 0 0 {name=p9 lab=bcm}
C {iopin.sym} -600 360 0 0 {name=p10 lab=nbias}
C {iopin.sym} -600 400 0 0 {name=p11 lab=en}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=R1
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -480 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 0 -420 0 0 {name=l2 lab=dpd}
T {150k, drive to vdd/4} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R2
w=0.5u
l=96u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=dpd}
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=vss}
T {50k} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l5 lab=dpd}
C {lab_pin.sym} 0 180 0 0 {name=l6 lab=vss}
T {0.15 pF, first low-pass} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 -450 0 0 {name=R3
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 -480 0 0 {name=l7 lab=dpd}
C {lab_pin.sym} 250 -420 0 0 {name=l8 lab=dpf}
T {200k, own low-pass} 290 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 -150 0 0 {name=C2
model=cap_cmim
w=8.2u
l=8.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 250 -180 0 0 {name=l9 lab=dpf}
C {lab_pin.sym} 250 -120 0 0 {name=l10 lab=vss}
T {0.1 pF, same pole as the star} 290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 150 0 0 {name=R4
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 120 0 0 {name=l11 lab=dpd}
C {lab_pin.sym} 250 180 0 0 {name=l12 lab=starp}
T {200k star arm, equal in all four} 290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 450 0 0 {name=C3
model=cap_cmim
w=8.2u
l=8.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 250 420 0 0 {name=l13 lab=starp}
C {lab_pin.sym} 250 480 0 0 {name=l14 lab=vss}
T {0.1 pF, a quarter of the star capacitor} 290 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -450 0 0 {name=R5
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -480 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 800 -420 0 0 {name=l16 lab=dnd}
T {150k} 840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -150 0 0 {name=R6
w=0.5u
l=96u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -180 0 0 {name=l17 lab=dnd}
C {lab_pin.sym} 800 -120 0 0 {name=l18 lab=vss}
T {50k} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=C4
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l19 lab=dnd}
C {lab_pin.sym} 800 180 0 0 {name=l20 lab=vss}
T {0.15 pF} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 -450 0 0 {name=R7
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 -480 0 0 {name=l21 lab=dnd}
C {lab_pin.sym} 550 -420 0 0 {name=l22 lab=dnf}
T {200k} 590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 -150 0 0 {name=C5
model=cap_cmim
w=8.2u
l=8.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 550 -180 0 0 {name=l23 lab=dnf}
C {lab_pin.sym} 550 -120 0 0 {name=l24 lab=vss}
T {0.1 pF} 590 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 150 0 0 {name=R8
w=0.5u
l=385u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 120 0 0 {name=l25 lab=dnd}
C {lab_pin.sym} 550 180 0 0 {name=l26 lab=starn}
T {200k star arm} 590 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 450 0 0 {name=C6
model=cap_cmim
w=8.2u
l=8.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 550 420 0 0 {name=l27 lab=starn}
C {lab_pin.sym} 550 480 0 0 {name=l28 lab=vss}
T {0.1 pF} 590 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -500 0 0 {name=M1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -530 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1170 -470 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1130 -500 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 1170 -500 0 0 {name=l32 lab=vdd}
T {pmos reference, 3.6 uA} 1190 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 400 0 0 {name=M2
l=6u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 370 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1170 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1130 400 0 1 {name=l35 lab=nbias}
C {lab_pin.sym} 1170 400 0 0 {name=l36 lab=vss}
T {3.6 uA from nbias, long for matching, so pbias settles before the release} 1190 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -500 0 0 {name=M3
l=40u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 -530 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1470 -470 0 0 {name=l38 lab=waiting}
C {lab_pin.sym} 1430 -500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1470 -500 0 0 {name=l40 lab=vdd}
T {weak pull-up, always on, 0.2 uA} 1490 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 400 0 0 {name=M4
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1470 370 0 0 {name=l41 lab=waiting}
C {lab_pin.sym} 1470 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1430 400 0 1 {name=l43 lab=nbias}
C {lab_pin.sym} 1470 400 0 0 {name=l44 lab=vss}
T {about 1 uA from nbias} 1490 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -200 0 0 {name=C8
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 1450 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1450 -170 0 0 {name=l46 lab=waiting}
T {0.3 pF, follows a supply ramp and delays the release} 1490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -1000 0 0 {name=M32
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1770 -1030 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1770 -970 0 0 {name=l48 lab=waitingb}
C {lab_pin.sym} 1730 -1000 0 1 {name=l49 lab=waiting}
C {lab_pin.sym} 1770 -1000 0 0 {name=l50 lab=vdd}
T {inverter} 1790 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 700 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1770 670 0 0 {name=l51 lab=waitingb}
C {lab_pin.sym} 1770 730 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1730 700 0 1 {name=l53 lab=waiting}
C {lab_pin.sym} 1770 700 0 0 {name=l54 lab=vss}
T {inverter} 1790 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -1000 0 0 {name=M34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2070 -1030 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2070 -970 0 0 {name=l56 lab=reset}
C {lab_pin.sym} 2030 -1000 0 1 {name=l57 lab=waitingb}
C {lab_pin.sym} 2070 -1000 0 0 {name=l58 lab=vdd}
T {inverter} 2090 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 700 0 0 {name=M35
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2070 670 0 0 {name=l59 lab=reset}
C {lab_pin.sym} 2070 730 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2030 700 0 1 {name=l61 lab=waitingb}
C {lab_pin.sym} 2070 700 0 0 {name=l62 lab=vss}
T {inverter} 2090 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -500 0 0 {name=M5
l=10u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1870 -530 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1870 -470 0 0 {name=l64 lab=taila}
C {lab_pin.sym} 1830 -500 0 1 {name=l65 lab=pbias}
C {lab_pin.sym} 1870 -500 0 0 {name=l66 lab=vdd}
T {90 nA tail, one geometry with the common-mode tail} 1890 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -200 0 0 {name=M6
l=8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1770 -230 0 0 {name=l67 lab=taila}
C {lab_pin.sym} 1770 -170 0 0 {name=l68 lab=hold}
C {lab_pin.sym} 1730 -200 0 1 {name=l69 lab=dpf}
C {lab_pin.sym} 1770 -200 0 0 {name=l70 lab=vdd}
T {own p drive, 16 um2 in weak inversion} 1790 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -200 0 0 {name=M7
l=8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 -230 0 0 {name=l71 lab=taila}
C {lab_pin.sym} 1970 -170 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1930 -200 0 1 {name=l73 lab=starp}
C {lab_pin.sym} 1970 -200 0 0 {name=l74 lab=vdd}
T {star p, drain to vss} 1990 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -500 0 1 {name=M8
l=10u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2330 -530 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2330 -470 0 1 {name=l76 lab=tailb}
C {lab_pin.sym} 2370 -500 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 2330 -500 0 1 {name=l78 lab=vdd}
T {90 nA tail} 2310 -460 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -200 0 1 {name=M9
l=8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2230 -230 0 1 {name=l79 lab=tailb}
C {lab_pin.sym} 2230 -170 0 1 {name=l80 lab=hold}
C {lab_pin.sym} 2270 -200 0 0 {name=l81 lab=starn}
C {lab_pin.sym} 2230 -200 0 1 {name=l82 lab=vdd}
T {star n} 2210 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -200 0 1 {name=M10
l=8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2430 -230 0 1 {name=l83 lab=tailb}
C {lab_pin.sym} 2430 -170 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2470 -200 0 0 {name=l85 lab=dnf}
C {lab_pin.sym} 2430 -200 0 1 {name=l86 lab=vdd}
T {own n drive, drain to vss} 2410 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -500 0 0 {name=M13
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2970 -530 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2970 -470 0 0 {name=l96 lab=tailp}
C {lab_pin.sym} 2930 -500 0 1 {name=l97 lab=pbias}
C {lab_pin.sym} 2970 -500 0 0 {name=l98 lab=vdd}
T {0.5 uA tail} 2990 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -200 0 0 {name=M14
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2870 -230 0 0 {name=l99 lab=tailp}
C {lab_pin.sym} 2870 -170 0 0 {name=l100 lab=q1}
C {lab_pin.sym} 2830 -200 0 1 {name=l101 lab=dpf}
C {lab_pin.sym} 2870 -200 0 0 {name=l102 lab=vdd}
T {own p drive} 2890 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 -200 0 0 {name=M15
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3070 -230 0 0 {name=l103 lab=tailp}
C {lab_pin.sym} 3070 -170 0 0 {name=l104 lab=q2}
C {lab_pin.sym} 3030 -200 0 1 {name=l105 lab=starp}
C {lab_pin.sym} 3070 -200 0 0 {name=l106 lab=vdd}
T {star p} 3090 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -500 0 1 {name=M16
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3430 -530 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3430 -470 0 1 {name=l108 lab=tailn}
C {lab_pin.sym} 3470 -500 0 0 {name=l109 lab=pbias}
C {lab_pin.sym} 3430 -500 0 1 {name=l110 lab=vdd}
T {0.5 uA tail} 3410 -460 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -200 0 1 {name=M17
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3330 -230 0 1 {name=l111 lab=tailn}
C {lab_pin.sym} 3330 -170 0 1 {name=l112 lab=q1}
C {lab_pin.sym} 3370 -200 0 0 {name=l113 lab=starn}
C {lab_pin.sym} 3330 -200 0 1 {name=l114 lab=vdd}
T {star n} 3310 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -200 0 1 {name=M18
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3530 -230 0 1 {name=l115 lab=tailn}
C {lab_pin.sym} 3530 -170 0 1 {name=l116 lab=q2}
C {lab_pin.sym} 3570 -200 0 0 {name=l117 lab=dnf}
C {lab_pin.sym} 3530 -200 0 1 {name=l118 lab=vdd}
T {own n drive} 3510 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3050 100 0 0 {name=R9
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3050 70 0 0 {name=l119 lab=q1}
C {lab_pin.sym} 3050 130 0 0 {name=l120 lab=qc}
T {100k, proportional gain} 3090 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3350 100 0 0 {name=R10
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3350 70 0 0 {name=l121 lab=q2}
C {lab_pin.sym} 3350 130 0 0 {name=l122 lab=qc}
T {100k} 3390 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=M19
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 370 0 0 {name=l123 lab=qc}
C {lab_pin.sym} 3220 430 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 3180 400 0 1 {name=l125 lab=qc}
C {lab_pin.sym} 3220 400 0 0 {name=l126 lab=vss}
T {sets q1 and q2, and with them the integrating node, above the sink's saturation} 3240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3850 0 0 0 {name=C7
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 3850 -30 0 0 {name=l127 lab=hold}
C {lab_pin.sym} 3850 30 0 0 {name=l128 lab=q1}
T {1 pF, floating so that its state is zero at reset; the common-mode loop crosses at 0.1 to 0.17 MHz} 3890 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 400 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4070 370 0 0 {name=l129 lab=hold}
C {lab_pin.sym} 4070 430 0 0 {name=l130 lab=q1}
C {lab_pin.sym} 4030 400 0 1 {name=l131 lab=reset}
C {lab_pin.sym} 4070 400 0 0 {name=l132 lab=vss}
T {shorts the capacitor until the bias is up} 4090 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4550 -500 0 0 {name=M21
l=10u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4570 -530 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 4570 -470 0 0 {name=l142 lab=tailc}
C {lab_pin.sym} 4530 -500 0 1 {name=l143 lab=pbias}
C {lab_pin.sym} 4570 -500 0 0 {name=l144 lab=vdd}
T {190 nA tail, two integrating tails} 4590 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4450 -200 0 0 {name=M22
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4470 -230 0 0 {name=l145 lab=tailc}
C {lab_pin.sym} 4470 -170 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 4430 -200 0 1 {name=l147 lab=hold}
C {lab_pin.sym} 4470 -200 0 0 {name=l148 lab=vdd}
T {senses the integrating node} 4490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4650 -200 0 1 {name=M23
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4630 -230 0 1 {name=l149 lab=tailc}
C {lab_pin.sym} 4630 -170 0 1 {name=l150 lab=bcm}
C {lab_pin.sym} 4670 -200 0 0 {name=l151 lab=q2}
C {lab_pin.sym} 4630 -200 0 1 {name=l152 lab=vdd}
T {against q2, into the shared diode} 4610 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 400 0 1 {name=M24
l=12u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4630 370 0 1 {name=l153 lab=bcm}
C {lab_pin.sym} 4630 430 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 4670 400 0 0 {name=l155 lab=bcm}
C {lab_pin.sym} 4630 400 0 1 {name=l156 lab=vss}
T {a quarter of the shared diode} 4610 440 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 400 0 0 {name=M25
l=12u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4470 370 0 0 {name=l157 lab=hold}
C {lab_pin.sym} 4470 430 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 4430 400 0 1 {name=l159 lab=bcm}
C {lab_pin.sym} 4470 400 0 0 {name=l160 lab=vss}
T {sinks the standing current of both integrating pairs. With no mirror the whole standing current passes here, which doubles the common-mode gain against the integrating gain} 4490 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 -500 0 0 {name=M26
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5070 -530 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 5070 -470 0 0 {name=l162 lab=outa}
C {lab_pin.sym} 5030 -500 0 1 {name=l163 lab=pbias}
C {lab_pin.sym} 5070 -500 0 0 {name=l164 lab=vdd}
T {output tail 2 uA, for the integrator offset of 40 samples} 5090 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 -200 0 0 {name=M27
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5070 -230 0 0 {name=l165 lab=outa}
C {lab_pin.sym} 5070 -170 0 0 {name=l166 lab=intn}
C {lab_pin.sym} 5030 -200 0 1 {name=l167 lab=hold}
C {lab_pin.sym} 5070 -200 0 0 {name=l168 lab=vdd}
T {output pair} 5090 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 -500 0 1 {name=M28
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5530 -530 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 5530 -470 0 1 {name=l170 lab=outb}
C {lab_pin.sym} 5570 -500 0 0 {name=l171 lab=pbias}
C {lab_pin.sym} 5530 -500 0 1 {name=l172 lab=vdd}
T {output tail 2 uA} 5510 -460 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 -200 0 1 {name=M29
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5530 -230 0 1 {name=l173 lab=outb}
C {lab_pin.sym} 5530 -170 0 1 {name=l174 lab=intp}
C {lab_pin.sym} 5570 -200 0 0 {name=l175 lab=q2}
C {lab_pin.sym} 5530 -200 0 1 {name=l176 lab=vdd}
T {output pair} 5510 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5300 -350 0 0 {name=R11
w=0.5u
l=12u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5300 -380 0 0 {name=l177 lab=outa}
C {lab_pin.sym} 5300 -320 0 0 {name=l178 lab=outb}
T {6k degeneration, low so that the integrating node swings little} 5340 -310 0 0 0.2 0.2 {}
T {local dividers, own low-pass and star arms} -50 -750 0 0 0.4 0.4 {}
T {bias and reset} 1100 -750 0 0 0.4 0.4 {}
T {integrating transconductor} 1700 -750 0 0 0.4 0.4 {}
T {proportional transconductor} 2800 -750 0 0 0.4 0.4 {}
T {integrating capacitor} 3800 -750 0 0 0.4 0.4 {}
T {mean of the four integrating nodes} 4400 -750 0 0 0.4 0.4 {}
T {output pair into intp and intn} 5000 -750 0 0 0.4 0.4 {}
