v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p4 lab=en}
C {iopin.sym} -200 160 0 0 {name=p5 lab=nbias}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNIN1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input diode, two 5 uA units, narrow and long so the copy tracks} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNIN2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {input diode, two 5 uA units, narrow and long so the copy tracks} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNCOPY l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 uA copy, strong inversion so its higher vds costs little} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNCUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {opens the copy when disabled} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPD l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 20 130 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {pmos diode 5 uA, l=2u for ro} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 240 160 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 130 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 160 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {mirror off when disabled} 300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=MPM l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 160 0 0 {name=l34 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 540 130 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {5 uA into the nbias diode, l=2u for ro} 560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=MNBIAS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 760 160 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {the nbias diode, 5 uA} 820 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 160 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 190 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l44 sig_type=std_logic lab=vss}
T {nbias to vss when disabled} 1080 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 160 0 0 {name=CD model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 130 0 0 {name=l45 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1300 190 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1 pF against kickback from the phase units} 1320 100 0 0 0.2 0.2 {}
