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
C {iopin.sym} -200 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -200 200 0 0 {name=p6 lab=nbias}
C {iopin.sym} -200 240 0 0 {name=p7 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {minimum inverter} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {minimum inverter} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNREF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {5 uA from nbias} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPREF l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {wide for low vdsat, 5 uA} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {tails off when disabled} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPT1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {tail 2.5 uA, headroom at ss 0 C} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPT2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 130 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {tail 2.5 uA, headroom at ss 0 C} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=MP1A l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 240 160 0 0 {name=l30 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 280 130 0 0 {name=l31 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 280 160 0 0 {name=l32 sig_type=std_logic lab=tail1}
T {weak inversion, body to source for low vsg} 300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=MP1B l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 sig_type=std_logic lab=ref}
C {lab_pin.sym} 500 160 0 0 {name=l34 sig_type=std_logic lab=vcmf}
C {lab_pin.sym} 540 130 0 0 {name=l35 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 540 160 0 0 {name=l36 sig_type=std_logic lab=tail1}
T {reference side} 560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=MP2A l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l37 sig_type=std_logic lab=sense}
C {lab_pin.sym} 760 160 0 0 {name=l38 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 800 130 0 0 {name=l39 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 800 160 0 0 {name=l40 sig_type=std_logic lab=tail2}
T {weak inversion, body to source for low vsg} 820 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MP2B l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l41 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1020 160 0 0 {name=l42 sig_type=std_logic lab=vcmf}
C {lab_pin.sym} 1060 130 0 0 {name=l43 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1060 160 0 0 {name=l44 sig_type=std_logic lab=tail2}
T {reference side} 1080 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MNSD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l45 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1280 160 0 0 {name=l46 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1320 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=l48 sig_type=std_logic lab=vss}
T {sense diode, 2.5 uA} 1340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNSM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l49 sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 320 0 0 {name=l50 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 350 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l52 sig_type=std_logic lab=vss}
T {pulls drive down} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MNRD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l53 sig_type=std_logic lab=ref}
C {lab_pin.sym} 240 320 0 0 {name=l54 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 350 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l56 sig_type=std_logic lab=vss}
T {reference diode, 2.5 uA} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MNRM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l57 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 320 0 0 {name=l58 sig_type=std_logic lab=ref}
C {lab_pin.sym} 540 350 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l60 sig_type=std_logic lab=vss}
T {into the pmos mirror} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=MPMD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 350 0 0 {name=l61 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 760 320 0 0 {name=l62 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 800 290 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 320 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {pmos mirror 2.5 uA} 820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=MPMO l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 0 {name=l65 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 320 0 0 {name=l66 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1060 290 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {pulls drive up} 1080 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 0 {name=MPMOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 350 0 0 {name=l69 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1280 320 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 290 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 320 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {mirror off when disabled} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l73 sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 480 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 510 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l76 sig_type=std_logic lab=vss}
T {sinks off when disabled} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=MKP1 l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l77 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 240 480 0 0 {name=l78 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 510 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l80 sig_type=std_logic lab=vss}
T {half sink, abba with the other side, 96 um2 per side, wide for 0.1 V over vdsat at 17 uA a side} 300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MKP2 l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l81 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 500 480 0 0 {name=l82 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 510 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l84 sig_type=std_logic lab=vss}
T {half sink, abba with the other side, 96 um2 per side, wide for 0.1 V over vdsat at 17 uA a side} 560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=MKN1 l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l85 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 760 480 0 0 {name=l86 sig_type=std_logic lab=drive}
C {lab_pin.sym} 800 510 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 480 0 0 {name=l88 sig_type=std_logic lab=vss}
T {half sink, abba with the other side, 96 um2 per side, wide for 0.1 V over vdsat at 17 uA a side} 820 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MKN2 l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l89 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1020 480 0 0 {name=l90 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1060 510 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l92 sig_type=std_logic lab=vss}
T {half sink, abba with the other side, 96 um2 per side, wide for 0.1 V over vdsat at 17 uA a side} 1080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 480 0 0 {name=RF w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 450 0 0 {name=l93 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1300 510 0 0 {name=l94 sig_type=std_logic lab=vcmf}
T {10k, keeps the sense pairs' kickback off the shared vcm line} 1320 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 480 0 0 {name=CF model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 450 0 0 {name=l95 sig_type=std_logic lab=vcmf}
C {lab_pin.sym} 1560 510 0 0 {name=l96 sig_type=std_logic lab=vss}
T {0.5 pF, 30 MHz with RF} 1580 420 0 0 0.2 0.2 {}
