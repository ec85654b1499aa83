v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=b}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mid}
T {600 ohm, low so the 5 MHz loss stays under 0.3 dB} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {4 pF first pole} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R2 w=2e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=b}
T {1.5k isolates the second section} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1.5 pF on the pin, beside the 1 pF hold cap} 800 -60 0 0 0.2 0.2 {}
