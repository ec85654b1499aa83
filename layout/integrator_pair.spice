* input pair of xschem/integrator.sch and its two end dummies, for the layout check of integrator::input_pair
.subckt integrator_pair vdd intp intn vgp vgn tail
XM1 intp vgp tail vdd sg13_lv_pmos w=12u l=0.5u ng=4 m=1
XM2 intn vgn tail vdd sg13_lv_pmos w=12u l=0.5u ng=4 m=1
XD1 tail tail tail vdd sg13_lv_pmos w=3u l=0.5u ng=1 m=1
XD2 tail tail tail vdd sg13_lv_pmos w=3u l=0.5u ng=1 m=1
.ends
