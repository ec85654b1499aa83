* sampling switch and capacitor of the adc input, closed while ph is high; 50 um devices keep
* the switch under 2 kohm at vdd/2 at the slow cold corner
.subckt adc_load out held ph phb vdd vss
xswitchn out ph held vss sg13_lv_nmos w=50u l=0.13u ng=10
xswitchp out phb held vdd sg13_lv_pmos w=50u l=0.13u ng=10
xhold held vss cap_cmim w=25.8u l=25.8u
.ends adc_load
