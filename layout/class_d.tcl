namespace eval class_d {}

proc class_d::draw {} {
    lay::block class_d {vdd vss in drive out} {
        {
            {n vss {
                {xm2 sg13_lv_nmos 1.0 0.13 1 {mid vss} {in}}
                {xm4 sg13_lv_nmos 4.0 0.13 1 {drive vss} {mid}}
            }}
            {r vss {
                {xr1 1.0 15.2 2 drive out}
            }}
        }
        {
            {p vdd {
                {xm1 sg13_lv_pmos 2.0 0.13 1 {mid vdd} {in}}
                {xm3 sg13_lv_pmos 4.0 0.13 2 {vdd drive vdd} {mid}}
            }}
        }
    } {vdd vss}
}
