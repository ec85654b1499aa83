namespace eval slicer {}

# The first pair is one device of four fingers, ABBA around two shared tail
# strips: fingers 0 and 3 are xm11, fingers 1 and 2 are xm12.
proc slicer::draw {} {
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    lay::block slicer {vdd vss intp intn qp qn tap nbias en} [list \
        [list \
            [list n vss [list \
                [list xmt1 $n 4.0 1.0 4 {vss tail1 vss tail1 vss} {nbias}] \
                [list xmt2 $n 4.0 1.0 6 {vss tail2 vss tail2 vss tail2 vss} {nbias}] \
                [list xmt3 $n 4.0 1.0 4 {vss tail3 vss tail3 vss} {nbias}] \
            ]] \
        ] \
        [list \
            [list n vss [list \
                [list xm11_xm12 $n 2.0 0.3 4 {a1n tail1 a1p tail1 a1n} {lsp lsn lsn lsp}] \
                [list xm21 $n 1.5 0.13 2 {a2n tail2 a2n} {a1p}] \
                [list xm22 $n 1.5 0.13 2 {a2p tail2 a2p} {a1n}] \
                [list xm31 $n 1.5 0.13 2 {dn tail3 dn} {a2p}] \
                [list xm32 $n 1.5 0.13 2 {dp tail3 dp} {a2n}] \
                [list xmn1 $n 1.0 0.13 1 {mp vss} {mp}] \
                [list xmn2 $n 2.0 0.13 1 {op vss} {mp}] \
                [list xmn3 $n 1.0 0.13 1 {mn vss} {mn}] \
                [list xmn4 $n 2.0 0.13 1 {on vss} {mn}] \
            ]] \
        ] \
        [list \
            [list rr vss { \
                {xr11 0.5 19.2 3 vdd a1n} \
                {xr12 0.5 19.2 3 vdd a1p} \
            }] \
            [list rr vss { \
                {xr21 0.5 12.8 2 vdd a2n} \
                {xr22 0.5 12.8 2 vdd a2p} \
            }] \
            [list rr vss { \
                {xrs1 0.5 48.0 8 vdd lsp} \
                {xrs2 0.5 48.0 8 vdd lsn} \
            }] \
            [list n vss [list \
                [list xmsw $n 4.0 0.13 1 {fdrain vss} {en}] \
                [list xmb4 $n 2.0 1.0 1 {dn vss} {nbias}] \
                [list xmb5 $n 2.0 1.0 1 {dp vss} {nbias}] \
                [list xmi2 $n 1.0 0.13 1 {qp vss} {on}] \
                [list xmi4 $n 1.0 0.13 1 {qn vss} {op}] \
            ]] \
        ] \
        [list \
            [list p lsp [list \
                [list xmf1 $p 5.0 0.2 8 {lsp fdrain lsp fdrain lsp fdrain lsp fdrain lsp} {intp}] \
            ]] \
            [list p lsn [list \
                [list xmf2 $p 5.0 0.2 8 {lsn fdrain lsn fdrain lsn fdrain lsn fdrain lsn} {intn}] \
            ]] \
        ] \
        [list \
            [list p vdd [list \
                [list xmp1 $p 2.0 0.13 1 {dn vdd} {dn}] \
                [list xmp2 $p 2.0 0.13 1 {dp vdd} {dp}] \
                [list xmp3 $p 2.0 0.13 2 {vdd op vdd} {dn}] \
                [list xmp4 $p 2.0 0.13 1 {mp vdd} {dp}] \
                [list xmp5 $p 2.0 0.13 2 {vdd on vdd} {dp}] \
                [list xmp6 $p 2.0 0.13 1 {mn vdd} {dn}] \
                [list xmp7 $p 0.3 0.13 1 {op vdd} {en}] \
                [list xmp8 $p 0.3 0.13 1 {on vdd} {en}] \
                [list xmi1 $p 2.0 0.13 1 {qp vdd} {on}] \
                [list xmi3 $p 2.0 0.13 1 {qn vdd} {op}] \
                [list xmt6 $p 0.3 0.13 1 {tap vdd} {on}] \
            ]] \
            [list n vss [list \
                [list xmt7 $n 0.15 0.13 1 {tap vss} {on}] \
            ]] \
        ] \
    ] {vdd vss}
}
