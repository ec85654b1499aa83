v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vgp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vgn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=sump}
C {iopin.sym} -200 280 0 0 {name=p8 lab=sumn}
C {iopin.sym} -200 320 0 0 {name=p9 lab=g0}
C {iopin.sym} -200 360 0 0 {name=p10 lab=g1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RFP1 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rfp1}
T {5k unit, 2.5u wide for 0.15 % ratio sigma} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RFP2 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=rfp1}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=rfp2}
T {5k unit, 2.5u wide for 0.15 % ratio sigma} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RFP3 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=rfp2}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=rfp3}
T {5k unit, 2.5u wide for 0.15 % ratio sigma} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RFP4 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=rfp3}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=rfp}
T {5k unit, 2.5u wide for 0.15 % ratio sigma} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MFP l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {always on, 1/4 of the 12 dB switch so rf and rin carry equal switch fractions} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RIP0_1 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=inp0_1}
T {rin 4 units} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RIP0_2 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l15 sig_type=std_logic lab=inp0_1}
C {lab_pin.sym} 0 190 0 0 {name=l16 sig_type=std_logic lab=inp0_2}
T {rin 4 units} 20 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 160 0 0 {name=RIP0_3 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 130 0 0 {name=l17 sig_type=std_logic lab=inp0_2}
C {lab_pin.sym} 260 190 0 0 {name=l18 sig_type=std_logic lab=inp0_3}
T {rin 4 units} 280 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 160 0 0 {name=RIP0_4 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 130 0 0 {name=l19 sig_type=std_logic lab=inp0_3}
C {lab_pin.sym} 520 190 0 0 {name=l20 sig_type=std_logic lab=inp0}
T {rin 4 units} 540 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=MSP0 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l21 sig_type=std_logic lab=inp0}
C {lab_pin.sym} 760 160 0 0 {name=l22 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 800 190 0 0 {name=l23 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 800 160 0 0 {name=l24 sig_type=std_logic lab=vss}
T {width scaled to rin, 7u for about 191 ohm} 820 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 160 0 0 {name=RIP6_1 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 130 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 190 0 0 {name=l26 sig_type=std_logic lab=inp6_1}
T {rin 2 units} 1060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 160 0 0 {name=RIP6_2 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 130 0 0 {name=l27 sig_type=std_logic lab=inp6_1}
C {lab_pin.sym} 1300 190 0 0 {name=l28 sig_type=std_logic lab=inp6}
T {rin 2 units} 1320 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MSP6 l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l29 sig_type=std_logic lab=inp6}
C {lab_pin.sym} -20 320 0 0 {name=l30 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 20 350 0 0 {name=l31 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {width scaled to rin, 14u for about 96 ohm} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 320 0 0 {name=RIP12_1 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 290 0 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 350 0 0 {name=l34 sig_type=std_logic lab=inp12}
T {rin 1 units} 280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MSP12 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l35 sig_type=std_logic lab=inp12}
C {lab_pin.sym} 500 320 0 0 {name=l36 sig_type=std_logic lab=sel12}
C {lab_pin.sym} 540 350 0 0 {name=l37 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 540 320 0 0 {name=l38 sig_type=std_logic lab=vss}
T {width scaled to rin, 28u for about 48 ohm} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 320 0 0 {name=RFN1 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 290 0 0 {name=l39 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 780 350 0 0 {name=l40 sig_type=std_logic lab=rfn1}
T {5k unit, 2.5u wide for 0.15 % ratio sigma} 800 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 320 0 0 {name=RFN2 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 290 0 0 {name=l41 sig_type=std_logic lab=rfn1}
C {lab_pin.sym} 1040 350 0 0 {name=l42 sig_type=std_logic lab=rfn2}
T {5k unit, 2.5u wide for 0.15 % ratio sigma} 1060 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 320 0 0 {name=RFN3 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 290 0 0 {name=l43 sig_type=std_logic lab=rfn2}
C {lab_pin.sym} 1300 350 0 0 {name=l44 sig_type=std_logic lab=rfn3}
T {5k unit, 2.5u wide for 0.15 % ratio sigma} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RFN4 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l45 sig_type=std_logic lab=rfn3}
C {lab_pin.sym} 0 510 0 0 {name=l46 sig_type=std_logic lab=rfn}
T {5k unit, 2.5u wide for 0.15 % ratio sigma} 20 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=MFN l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l47 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 240 480 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 510 0 0 {name=l49 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 280 480 0 0 {name=l50 sig_type=std_logic lab=vss}
T {always on, 1/4 of the 12 dB switch so rf and rin carry equal switch fractions} 300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=RIN0_1 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 0 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 510 0 0 {name=l52 sig_type=std_logic lab=inn0_1}
T {rin 4 units} 540 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 480 0 0 {name=RIN0_2 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 450 0 0 {name=l53 sig_type=std_logic lab=inn0_1}
C {lab_pin.sym} 780 510 0 0 {name=l54 sig_type=std_logic lab=inn0_2}
T {rin 4 units} 800 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=RIN0_3 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l55 sig_type=std_logic lab=inn0_2}
C {lab_pin.sym} 1040 510 0 0 {name=l56 sig_type=std_logic lab=inn0_3}
T {rin 4 units} 1060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 480 0 0 {name=RIN0_4 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 450 0 0 {name=l57 sig_type=std_logic lab=inn0_3}
C {lab_pin.sym} 1300 510 0 0 {name=l58 sig_type=std_logic lab=inn0}
T {rin 4 units} 1320 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MSN0 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l59 sig_type=std_logic lab=inn0}
C {lab_pin.sym} -20 640 0 0 {name=l60 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 20 670 0 0 {name=l61 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 640 0 0 {name=l62 sig_type=std_logic lab=vss}
T {width scaled to rin, 7u for about 191 ohm} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 640 0 0 {name=RIN6_1 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 610 0 0 {name=l63 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 670 0 0 {name=l64 sig_type=std_logic lab=inn6_1}
T {rin 2 units} 280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 640 0 0 {name=RIN6_2 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 610 0 0 {name=l65 sig_type=std_logic lab=inn6_1}
C {lab_pin.sym} 520 670 0 0 {name=l66 sig_type=std_logic lab=inn6}
T {rin 2 units} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 640 0 0 {name=MSN6 l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l67 sig_type=std_logic lab=inn6}
C {lab_pin.sym} 760 640 0 0 {name=l68 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 800 670 0 0 {name=l69 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 800 640 0 0 {name=l70 sig_type=std_logic lab=vss}
T {width scaled to rin, 14u for about 96 ohm} 820 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 640 0 0 {name=RIN12_1 w=2.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 610 0 0 {name=l71 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1040 670 0 0 {name=l72 sig_type=std_logic lab=inn12}
T {rin 1 units} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=MSN12 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l73 sig_type=std_logic lab=inn12}
C {lab_pin.sym} 1280 640 0 0 {name=l74 sig_type=std_logic lab=sel12}
C {lab_pin.sym} 1320 670 0 0 {name=l75 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1320 640 0 0 {name=l76 sig_type=std_logic lab=vss}
T {width scaled to rin, 28u for about 48 ohm} 1340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l77 sig_type=std_logic lab=g0b}
C {lab_pin.sym} -20 800 0 0 {name=l78 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 830 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l80 sig_type=std_logic lab=vss}
T {minimum inverter} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MPG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l81 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 240 800 0 0 {name=l82 sig_type=std_logic lab=g0}
C {lab_pin.sym} 280 770 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {minimum inverter} 300 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l85 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 500 800 0 0 {name=l86 sig_type=std_logic lab=g1}
C {lab_pin.sym} 540 830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {minimum inverter} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 830 0 0 {name=l89 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 760 800 0 0 {name=l90 sig_type=std_logic lab=g1}
C {lab_pin.sym} 800 770 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {minimum inverter} 820 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNS12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l93 sig_type=std_logic lab=sel12}
C {lab_pin.sym} 1020 800 0 0 {name=l94 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1060 830 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l96 sig_type=std_logic lab=vss}
T {buffer for the 12 dB switches} 1080 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MPS12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l97 sig_type=std_logic lab=sel12}
C {lab_pin.sym} 1280 800 0 0 {name=l98 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1320 770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {buffer for the 12 dB switches} 1340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNS0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l101 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -20 960 0 0 {name=l102 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 990 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l104 sig_type=std_logic lab=vss}
T {nor pull-down} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MNS0B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l105 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 240 960 0 0 {name=l106 sig_type=std_logic lab=g0}
C {lab_pin.sym} 280 990 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 960 0 0 {name=l108 sig_type=std_logic lab=vss}
T {nor pull-down} 300 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPS0A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 990 0 0 {name=l109 sig_type=std_logic lab=s0_stack}
C {lab_pin.sym} 500 960 0 0 {name=l110 sig_type=std_logic lab=g1}
C {lab_pin.sym} 540 930 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 960 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {series pair, 2u for rise} 560 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=MPS0B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 990 0 0 {name=l113 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 760 960 0 0 {name=l114 sig_type=std_logic lab=g0}
C {lab_pin.sym} 800 930 0 0 {name=l115 sig_type=std_logic lab=s0_stack}
C {lab_pin.sym} 800 960 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {series pair, 2u for rise} 820 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MNS6A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l117 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 1020 960 0 0 {name=l118 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 990 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 960 0 0 {name=l120 sig_type=std_logic lab=vss}
T {nor pull-down} 1080 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=MNS6B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l121 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 1280 960 0 0 {name=l122 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1320 990 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 960 0 0 {name=l124 sig_type=std_logic lab=vss}
T {nor pull-down} 1340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPS6A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l125 sig_type=std_logic lab=s6_stack}
C {lab_pin.sym} -20 1120 0 0 {name=l126 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 1090 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {series pair, 2u for rise} 40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=MPS6B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1150 0 0 {name=l129 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 240 1120 0 0 {name=l130 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 280 1090 0 0 {name=l131 sig_type=std_logic lab=s6_stack}
C {lab_pin.sym} 280 1120 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {series pair, 2u for rise} 300 1060 0 0 0.2 0.2 {}
