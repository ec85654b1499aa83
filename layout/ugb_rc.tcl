namespace eval ugb_rc {
    # xschem/ugb_rc.sch
    variable r1 {1.0 30.2}
    variable c1 {22.8 22.8}
}

proc ugb_rc::draw {} {
    variable r1
    variable c1
    lay::block ugb_rc {a b vss} [list \
        [list \
            [list t vss {}] \
            [list r vss [list [list xr1 {*}$r1 2 a mid]]] \
            [list c vss [list [list xc1 {*}$c1 mid b]]] \
        ] \
    ] {vss}
}
