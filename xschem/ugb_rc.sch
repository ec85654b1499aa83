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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1u
l=30.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {zero near 26 MHz with C1, for lead at the 0 dB crossover at fast_cold} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1
model=cap_cmim
w=22.8u
l=22.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=b}
T {sets the unity-gain frequency with the integrator gm, takes over the integrating caps} 40 180 0 0 0.2 0.2 {}
