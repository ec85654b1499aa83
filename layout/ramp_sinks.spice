* ramp sinks of xschem/pwm_ramp.sch, for the layout check of pwm_ramp::ramp_sinks
.subckt ramp_sinks vss intp intn nsink
XM6 intp nsink vss vss sg13_lv_nmos w=40u l=20u ng=4 m=1
XM7 intn nsink vss vss sg13_lv_nmos w=40u l=20u ng=4 m=1
.ends
