v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=intp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=intn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=qp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=qn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=tap}
C {iopin.sym} -400 280 0 0 {name=p8 lab=nbias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSW
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=fdrain}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {follower drains to vss, open when en low} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RS1
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=lsp}
T {follower pull-up 25 kohm, 10 uA at ss 0 C, no saturation to lose at the ramp peak} 1280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MF1
l=0.2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 2 0 {name=l25 lab=fdrain}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=intp}
C {lab_pin.sym} 20 170 2 0 {name=l27 lab=lsp}
C {lab_pin.sym} 20 200 2 0 {name=l28 lab=lsp}
T {weak inversion, shift 0.44 V at ss 0 C} -20 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RS2
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 260 230 0 0 {name=l30 lab=lsn}
T {same as rs1} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MF2
l=0.2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 2 0 {name=l33 lab=fdrain}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=intn}
C {lab_pin.sym} 540 170 2 0 {name=l35 lab=lsn}
C {lab_pin.sym} 540 200 2 0 {name=l36 lab=lsn}
T {weak inversion, shift 0.44 V at ss 0 C} 500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MT1
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 170 2 0 {name=l37 lab=tail1}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 800 230 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 2 0 {name=l40 lab=vss}
T {tail 40 uA} 760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M11
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 170 2 0 {name=l41 lab=a1n}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=lsp}
C {lab_pin.sym} 1060 230 2 0 {name=l43 lab=tail1}
C {lab_pin.sym} 1060 200 2 0 {name=l44 lab=vss}
T {l=0.3u for low vt, tail headroom} 1020 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M12
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 170 2 0 {name=l45 lab=a1p}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=lsn}
C {lab_pin.sym} 1320 230 2 0 {name=l47 lab=tail1}
C {lab_pin.sym} 1320 200 2 0 {name=l48 lab=vss}
T {l=0.3u for low vt, tail headroom} 1280 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R11
w=0.5e-6
l=19.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=a1n}
T {10 kohm, 0.2 V drop} -20 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=R12
w=0.5e-6
l=19.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 260 430 0 0 {name=l52 lab=a1p}
T {10 kohm, 0.2 V drop} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MT2
l=1u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 370 2 0 {name=l53 lab=tail2}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 540 430 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 400 2 0 {name=l56 lab=vss}
T {tail 60 uA} 500 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M21
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 370 2 0 {name=l57 lab=a2n}
C {lab_pin.sym} 760 400 0 0 {name=l58 lab=a1p}
C {lab_pin.sym} 800 430 2 0 {name=l59 lab=tail2}
C {lab_pin.sym} 800 400 2 0 {name=l60 lab=vss}
T {short for speed} 760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M22
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 370 2 0 {name=l61 lab=a2p}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=a1n}
C {lab_pin.sym} 1060 430 2 0 {name=l63 lab=tail2}
C {lab_pin.sym} 1060 400 2 0 {name=l64 lab=vss}
T {short for speed} 1020 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=R21
w=0.5e-6
l=12.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1300 430 0 0 {name=l66 lab=a2n}
T {6.7 kohm, 0.2 V drop} 1280 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R22
w=0.5e-6
l=12.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l68 lab=a2p}
T {6.7 kohm, 0.2 V drop} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MT3
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 570 2 0 {name=l69 lab=tail3}
C {lab_pin.sym} 240 600 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 280 630 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 600 2 0 {name=l72 lab=vss}
T {tail 40 uA} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M31
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 570 2 0 {name=l73 lab=dn}
C {lab_pin.sym} 500 600 0 0 {name=l74 lab=a2p}
C {lab_pin.sym} 540 630 2 0 {name=l75 lab=tail3}
C {lab_pin.sym} 540 600 2 0 {name=l76 lab=vss}
T {short for speed} 500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=M32
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 570 2 0 {name=l77 lab=dp}
C {lab_pin.sym} 760 600 0 0 {name=l78 lab=a2n}
C {lab_pin.sym} 800 630 2 0 {name=l79 lab=tail3}
C {lab_pin.sym} 800 600 2 0 {name=l80 lab=vss}
T {short for speed} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MB4
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 570 2 0 {name=l81 lab=dn}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1060 630 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 600 2 0 {name=l84 lab=vss}
T {5 uA bleed, diode never off} 1020 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MB5
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 570 2 0 {name=l85 lab=dp}
C {lab_pin.sym} 1280 600 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1320 630 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 600 2 0 {name=l88 lab=vss}
T {5 uA bleed, diode never off} 1280 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 2 0 {name=l89 lab=dn}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 20 770 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 800 2 0 {name=l92 lab=vdd}
T {load diode, 25 uA} -20 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 830 2 0 {name=l93 lab=dp}
C {lab_pin.sym} 240 800 0 0 {name=l94 lab=dp}
C {lab_pin.sym} 280 770 2 0 {name=l95 lab=vdd}
C {lab_pin.sym} 280 800 2 0 {name=l96 lab=vdd}
T {load diode, 25 uA} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MP3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 830 2 0 {name=l97 lab=op}
C {lab_pin.sym} 500 800 0 0 {name=l98 lab=dn}
C {lab_pin.sym} 540 770 2 0 {name=l99 lab=vdd}
C {lab_pin.sym} 540 800 2 0 {name=l100 lab=vdd}
T {2x copy for output slew} 500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 830 2 0 {name=l101 lab=mp}
C {lab_pin.sym} 760 800 0 0 {name=l102 lab=dp}
C {lab_pin.sym} 800 770 2 0 {name=l103 lab=vdd}
C {lab_pin.sym} 800 800 2 0 {name=l104 lab=vdd}
T {copy to nmos mirror} 760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MP5
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 830 2 0 {name=l105 lab=on}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=dp}
C {lab_pin.sym} 1060 770 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1060 800 2 0 {name=l108 lab=vdd}
T {2x copy for output slew} 1020 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MP6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 830 2 0 {name=l109 lab=mn}
C {lab_pin.sym} 1280 800 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 1320 770 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1320 800 2 0 {name=l112 lab=vdd}
T {copy to nmos mirror} 1280 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 2 0 {name=l113 lab=mp}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=mp}
C {lab_pin.sym} 20 1030 2 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1000 2 0 {name=l116 lab=vss}
T {mirror diode} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 970 2 0 {name=l117 lab=op}
C {lab_pin.sym} 240 1000 0 0 {name=l118 lab=mp}
C {lab_pin.sym} 280 1030 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 280 1000 2 0 {name=l120 lab=vss}
T {2x pull-down copy} 240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 970 2 0 {name=l121 lab=mn}
C {lab_pin.sym} 500 1000 0 0 {name=l122 lab=mn}
C {lab_pin.sym} 540 1030 2 0 {name=l123 lab=vss}
C {lab_pin.sym} 540 1000 2 0 {name=l124 lab=vss}
T {mirror diode} 500 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MN4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 970 2 0 {name=l125 lab=on}
C {lab_pin.sym} 760 1000 0 0 {name=l126 lab=mn}
C {lab_pin.sym} 800 1030 2 0 {name=l127 lab=vss}
C {lab_pin.sym} 800 1000 2 0 {name=l128 lab=vss}
T {2x pull-down copy} 760 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 2 0 {name=l137 lab=op}
C {lab_pin.sym} -20 1200 0 0 {name=l138 lab=en}
C {lab_pin.sym} 20 1170 2 0 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1200 2 0 {name=l140 lab=vdd}
T {parks op high when off} -20 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MP8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1230 2 0 {name=l141 lab=on}
C {lab_pin.sym} 240 1200 0 0 {name=l142 lab=en}
C {lab_pin.sym} 280 1170 2 0 {name=l143 lab=vdd}
C {lab_pin.sym} 280 1200 2 0 {name=l144 lab=vdd}
T {parks on high when off} 240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MI1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1230 2 0 {name=l145 lab=qp}
C {lab_pin.sym} 500 1200 0 0 {name=l146 lab=on}
C {lab_pin.sym} 540 1170 2 0 {name=l147 lab=vdd}
C {lab_pin.sym} 540 1200 2 0 {name=l148 lab=vdd}
T {drives class_d input} 500 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1170 2 0 {name=l149 lab=qp}
C {lab_pin.sym} 760 1200 0 0 {name=l150 lab=on}
C {lab_pin.sym} 800 1230 2 0 {name=l151 lab=vss}
C {lab_pin.sym} 800 1200 2 0 {name=l152 lab=vss}
T {drives class_d input} 760 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MI3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1230 2 0 {name=l153 lab=qn}
C {lab_pin.sym} 1020 1200 0 0 {name=l154 lab=op}
C {lab_pin.sym} 1060 1170 2 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1060 1200 2 0 {name=l156 lab=vdd}
T {drives class_d input} 1020 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MI4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1170 2 0 {name=l157 lab=qn}
C {lab_pin.sym} 1280 1200 0 0 {name=l158 lab=op}
C {lab_pin.sym} 1320 1230 2 0 {name=l159 lab=vss}
C {lab_pin.sym} 1320 1200 2 0 {name=l160 lab=vss}
T {drives class_d input} 1280 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MT6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1430 2 0 {name=l169 lab=tap}
C {lab_pin.sym} 500 1400 0 0 {name=l170 lab=on}
C {lab_pin.sym} 540 1370 2 0 {name=l171 lab=vdd}
C {lab_pin.sym} 540 1400 2 0 {name=l172 lab=vdd}
T {tap inverter driven from on, minimum so that it barely loads the qp path} 500 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MT7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1370 2 0 {name=l173 lab=tap}
C {lab_pin.sym} 760 1400 0 0 {name=l174 lab=on}
C {lab_pin.sym} 800 1430 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 800 1400 2 0 {name=l176 lab=vss}
T {tap inverter} 760 1445 0 0 0.2 0.2 {}
