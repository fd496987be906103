# ==============================================================================================
# osc_pair.tcl: Magic layout of the matched SCO/DCO ring pair
# ==============================================================================================

# ==== nets ====================================================================================
# Each ring's devices: {D G S} (MOS) or {top bottom} (MIM), in the ring's own names (ring.sp).
proc ring_nets {r} {
    set d {}
    for {set k 1} {$k <= 12} {incr k} {
        set up [expr {$k - 1}]
        dict set d ND$k [list [expr {$k == 1 ? "IREF" : "ND$up"}] IREF [expr {$k == 12 ? "VSS" : "ND$k"}]]
        dict set d NL$k [list [expr {$k == 1 ? "VBP" : "NL$up"}] IREF [expr {$k == 12 ? "VSS" : "NL$k"}]]
    }
    dict set d PD1 {PD1 VBP VDDA}
    dict set d PD2 {PD2 VBP PD1}
    dict set d PD3 {PD3 VBP PD2}
    dict set d PD4 {VBP VBP PD3}
    dict set d CN  {VSS IREF VSS}
    dict set d CP1 {VDDA VBP VDDA}
    dict set d CP2 {VDDA VBP VDDA}
    foreach {k in out} {1 N5 N1 2 N1 N2 3 N2 N3 4 N3 N4 5 N4 N5 B1 N3 B1 B2 B1 B2} {
        dict set d PS$k [list P$k VBP VDDA]
        dict set d PI$k [list $out $in P$k]
        dict set d NI$k [list $out $in M$k]
        dict set d NS$k [list M$k IREF VSS]
    }
    dict set d FN1 {N1 N5 FN}
    dict set d FN2 {FN N2 VSS}
    dict set d FP1 {N1 N5 FP}
    dict set d FP2 {FP N2 VDDA}
    dict set d B3P {OUT B2 VDDA}
    dict set d B3N {OUT B2 VSS}
    dict set d C3 {N3 VSS}
    dict set d C4 {N4 VSS}
    dict set d C5 {N5 VSS}
    dict set d BC {B1 VSS}
    if {$r eq "s"} {
        dict set d SW {N1 VSS VSS}                    ;# sco: replica of the Cr switch, off
    } else {
        dict set d SW  {CRB CSW VSS}
        dict set d CIP {CODEB CODE VDDA}
        dict set d CIN {CODEB CODE VSS}
        dict set d CSP {CSW CODEB VDDA}
        dict set d CSN {CSW CODEB VSS}
    }
    return $d
}
array set PORT {s,IREF IREF_S d,IREF IREF_D s,N1 SENS d,N1 LOAD s,OUT SCO_OUT d,OUT CLK d,CODE CODE}
set NETS(s) [ring_nets s]
set NETS(d) [ring_nets d]
proc net {r name} {
    global PORT
    if {$name in {VSS VDDA}} {return $name}
    if {[info exists PORT($r,$name)]} {return $PORT($r,$name)}
    return $r.$name
}

# ==== drawing primitives =====================================================================
# SIDE is the ring being drawn (s or d); X maps a distance u from the axis to x: the SCO at
# x = -u mirrors the DCO about x = 0.  um, on a 5 nm grid.
set SIDE d
proc X {u} {global SIDE; expr {$SIDE eq "s" ? -$u : $u}}
proc N {name} {global SIDE; net $SIDE $name}
proc g5 {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [g5 [expr {min($x1,$x2)}]] [g5 [expr {min($y1,$y2)}]] [g5 [expr {max($x1,$x2)}]] [g5 [expr {max($y1,$y2)}]]
    paint $layer
}
set LABEL {}        ;# net -> {layer x y}: one point of each net, for the labels
proc R {net layer u1 y1 u2 y2} {
    # a rectangle of net in half coordinates (net "" for none)
    global LABEL
    rect $layer [X $u1] $y1 [X $u2] $y2
    if {$net ne "" && ![dict exists $LABEL $net] && $layer in {metal1 metal2 metal3 metal4}} {
        dict set LABEL $net [list $layer [g5 [X [expr {($u1 + $u2) / 2.0}]]] [g5 [expr {($y1 + $y2) / 2.0}]]]
    }
}
proc cut {n u y} {
    # a via; a Via1 gets a 0.3 um Metal1 pad (end caps on narrow terminals)
    if {$n == 1} {R "" metal1 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.15}]}
    R "" via$n [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
}
proc h {net layer y u1 u2 {hw 0.15}} {R $net $layer [expr {min($u1,$u2) - 0.15}] [expr {$y - $hw}] [expr {max($u1,$u2) + 0.15}] [expr {$y + $hw}]}
proc v {net layer u y1 y2} {R $net $layer [expr {$u - 0.15}] [expr {min($y1,$y2) - 0.15}] [expr {$u + 0.15}] [expr {max($y1,$y2) + 0.15}]}
proc stack {net u y from to} {
    # vias from metal$from up to metal$to at (u, y), a 0.5 x 0.3 pad on each metal between
    for {set m $from} {$m < $to} {incr m} {
        cut $m $u $y
        if {$m > $from} {R $net metal$m [expr {$u - 0.25}] [expr {$y - 0.15}] [expr {$u + 0.25}] [expr {$y + 0.15}]}
    }
}
proc tap {kind net u y1 y2} {
    # a substrate (p) or well (n) tie strip at u: diffusion, contacts, Metal1
    R "" [expr {$kind eq "p" ? "psd" : "nsd"}] [expr {$u - 0.18}] $y1 [expr {$u + 0.18}] $y2
    R "" [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$u - 0.08}] [expr {$y1 + 0.1}] [expr {$u + 0.08}] [expr {$y2 - 0.1}]
    R $net metal1 [expr {$u - 0.15}] $y1 [expr {$u + 0.15}] $y2
}

# ---- devices from the kit's generators, one cell per size
array set CELL {}
proc device_cell {model w l} {
    global CELL
    set key $model/$w/$l
    if {![info exists CELL($key)]} {
        if {$model eq "cap_cmim"} {
            set c [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        } else {
            set c [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 topc 0 viasrc 0 viadrn 0 viagate 0]
        }
        load $c
        select top cell
        set bb [box values]
        set t 0
        if {[catch {findlabel S}] == 0} {set t [expr {abs([lindex [box values] 0])}]}
        set CELL($key) [list $c $bb $t]
        load osc_pair
    }
    return $CELL($key)
}
set DEVS {}         ;# {cell x y}: placed when the layout cell is open
set T {}            ;# side,device -> {in-net u-in gate-net u-gate out-net u-out base}
proc dev {name model w l u base} {
    # a MOS of the current ring, its cell edge nearer the axis at u, its active's bottom at base;
    # NMOS have the source nearer the axis, PMOS the drain (the stage's output faces the gap)
    global SIDE NETS DEVS T
    set m [expr {$model eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    lassign [device_cell $m $w $l] cell bb t
    set uc [expr {$u + [lindex $bb 2]}]
    lappend DEVS [list $cell [g5 [X $uc]] [g5 [expr {$base - 0.095 + $w / 2.0}]]]
    lassign [lmap n [dict get $NETS($SIDE) $name] {N $n}] nd ng ns
    if {$model eq "p"} {lassign [list $ns $nd] nd ns}
    dict set T $SIDE,$name [list $ns [expr {$uc - $t}] $ng $uc $nd [expr {$uc + $t}] $base]
    return [expr {$uc + [lindex $bb 2]}]
}
proc swap {name} {
    # exchange a device's inner and outer nets (its drain and source)
    global SIDE T
    lassign [dict get $T $SIDE,$name] ni ui ng ug no uo b
    dict set T $SIDE,$name [list $no $ui $ng $ug $ni $uo $b]
}
proc link {a b n} {
    # the ends of devices a and b on net n (one above the other): Via1 on each, Metal2 between
    set p {}
    foreach d [list $a $b] {
        foreach e {in out} {
            if {[lindex [term $d $e] 0] eq $n} {lappend p [term $d $e]; break}
        }
    }
    lassign [lindex $p 0] - u1 y1
    lassign [lindex $p 1] - u2 y2
    cut 1 $u1 $y1
    cut 1 $u2 $y2
    v $n metal2 $u1 $y1 $y2
}
proc term {name end} {
    # {net u y} of a device's inner end, outer end or gate (y: its Metal1 strap, 0.21 above the
    # row's active edge, or its Metal2 gate lane, 0.34 below it)
    global SIDE T
    lassign [dict get $T $SIDE,$name] ni ui ng ug no uo base
    switch $end {
        in  {list $ni $ui [expr {$base + 0.21}]}
        out {list $no $uo [expr {$base + 0.21}]}
        g   {list $ng $ug [expr {$base - 0.34}]}
    }
}
proc gatevia {name {u ""}} {
    # Metal1 pad and Via1 under a device's gate contact (at u along a long gate)
    lassign [term $name g] n ug y
    if {$u eq ""} {set u $ug}
    R $n metal1 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.12}]
    cut 1 $u $y
    return [list $n $u $y]
}
proc strap {a ea b eb {layer metal1}} {
    # join two device ends at strap height (Metal1, or Metal2 with a Via1 at each end)
    lassign [term $a $ea] n u1 y
    lassign [term $b $eb] - u2
    if {$layer eq "metal1"} {
        R $n metal1 [expr {min($u1,$u2) - 0.13}] [expr {$y - 0.14}] [expr {max($u1,$u2) + 0.13}] [expr {$y + 0.14}]
    } else {
        h $n metal2 $y $u1 $u2
        cut 1 $u1 $y
        cut 1 $u2 $y
    }
}
proc rail {a e to {layer metal1}} {
    # a device end to a rail spine at u = to
    lassign [term $a $e] n u y
    if {$layer eq "metal1"} {
        R $n metal1 [expr {min($u,$to) - 0.13}] [expr {$y - 0.14}] [expr {max($u,$to) + 0.13}] [expr {$y + 0.14}]
    } else {
        h $n metal2 $y $u $to
        cut 1 $u $y
        cut 1 $to $y
    }
}
proc gtap {name u} {
    # a long gate (IREF, VBP) to its Metal3 trunk at u
    lassign [gatevia $name $u] n u y
    R $n metal2 [expr {$u - 0.25}] [expr {$y - 0.15}] [expr {$u + 0.25}] [expr {$y + 0.15}]
    cut 2 $u $y
    return $y
}

# ==== the rings' stages =======================================================================
# One row a stage, bottom to top (order chosen so that no ring node spans more than three rows),
# its four devices of both rings, so that its output node stays between NI and PI.
# Metal3 trunks (ring nodes in the slots, IREF over NS, VBP over PS); Metal4 for SENS/LOAD and
# the legs' VBP link; Metal5 and TopMetal1 are the MIM plates.
# Columns, outwards from the axis: NS (edge at 0.75), NI (outer edge at J1), the gap with the
# three trunk slots A B C, PI (edge at J2), PS (edge at 28.41); VSS spine on the axis, VDDA spine
# (well tie) at 40.4.  A row may have an upper sub-row in NI and PI: {device u-offset base-offset}.
set J1 18.71
set J2 21.11
set SLOT {A 19.31 B 19.91 C 20.51}
set UPS  28.41      ;# PS column
set UVDD 40.4       ;# VDDA spine
set UI   5.0        ;# IREF trunk (over NS and the ND legs)
set UV   31.5       ;# VBP trunk (over PS and the PMOS diodes)
set UC3  23.81      ;# legs' column 3 (PMOS, in the well)
set UT   23.13      ;# substrate tie right of column 2
set SIZES {
    NS1 {n 1.875 10} NI1 {n 2 0.5} PI1 {p 4 0.5} PS1 {p 7.0 10}      FN1 {n 2 0.3} FP1 {p 4 0.3}
    NS2 {n 1.125 10} NI2 {n 0.6 6} PI2 {p 0.6 6} PS2 {p 4.2 10}      FN2 {n 2 0.3} FP2 {p 4 0.3}
    NS3 {n 0.42 10}  NI3 {n 1 2}   PI3 {p 1 1}   PS3 {p 1.4 10}
    NS4 {n 0.42 10}  NI4 {n 1 2}   PI4 {p 1 1}   PS4 {p 1.4 10}
    NS5 {n 0.42 10}  NI5 {n 1 2}   PI5 {p 1 1}   PS5 {p 1.4 10}
    NSB1 {n 0.42 10} NIB1 {n 0.5 0.5} PIB1 {p 0.5 0.5} PSB1 {p 1.4 10}
    NSB2 {n 0.42 10} NIB2 {n 0.5 0.5} PIB2 {p 0.5 0.5} PSB2 {p 1.4 10} B3N {n 0.5 0.13} B3P {p 1 0.13}
}
set ROWS {
    1  {{FN1 0 5.0} {FP1 0 5.0}}
    2  {{FN2 0.68 1.6} {FP2 0.68 1.6}}
    5  {} 4 {} 3 {} B1 {}
    B2 {{B3N 0 1.5} {B3P 0 1.5}}
}
# ring nodes: trunk slot, and how far the trunk reaches beyond its taps (to an exit or a MIM unit)
set TRUNKS {N1 {A -2.0} N5 {C {}} N2 {B {}} N4 {A 13.0} N3 {C {}} B1 {A 26.0} B2 {C {}}}
# rest-of-ring MIM units above their stages: {device side y} (centre at u = 14.5)
set MIMR {{C5 5 6.5} {C4 5 13.0} {C3 5 19.5} {BC 4.7 26.0}}

proc size {d} {global SIZES; dict get $SIZES $d}
proc width {d} {
    lassign [size $d] m w l
    lassign [device_cell [expr {$m eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] $w $l] - bb
    expr {[lindex $bb 2] - [lindex $bb 0]}
}
proc stages {} {
    global ROWS J1 J2 UPS UVDD UI UV TRUNKS SLOT TAPS
    set base 0.0
    set TAPS {}
    foreach {k upper} $ROWS {
        set top 0.0
        dict for {col u} [list NS$k 0.75 NI$k [expr {$J1 - [width NI$k]}] PI$k $J2 PS$k $UPS] {
            lassign [size $col] m w l
            dev $col $m $w $l $u $base
            set top [expr {max($top, $w)}]
        }
        rail NS$k in 0.0
        strap NS$k out NI$k in
        strap NI$k out PI$k in
        strap PI$k out PS$k in
        rail PS$k out $UVDD
        gtap NS$k $UI
        gtap PS$k $UV
        lassign [gatevia NI$k] n u1 y
        lassign [gatevia PI$k] - u2
        h $n metal2 $y $u1 $u2
        dict lappend TAPS $n [list $y lane]
        dict lappend TAPS [lindex [term NI$k out] 0] [list [expr {$base + 0.21}] strap]
        # the upper sub-row: a device in NI, one in PI
        if {[llength $upper]} {
            lassign $upper a b
            lassign $a an ao ab
            lassign $b bn bo bb
            lassign [size $an] m w l
            dev $an $m $w $l [expr {$J1 - $ao - [width $an]}] [expr {$base + $ab}]
            lassign [size $bn] m w2 l
            dev $bn $m $w2 $l [expr {$J2 + $bo}] [expr {$base + $bb}]
            set top [expr {max($top, $ab + $w, $bb + $w2)}]
            lassign [gatevia $an] n u1 y
            lassign [gatevia $bn] - u2
            h $n metal2 $y $u1 $u2
            dict lappend TAPS $n [list $y lane]
            if {[lindex [term $an out] 0] eq [lindex [term $bn in] 0]} {
                strap $an out $bn in
                dict lappend TAPS [lindex [term $an out] 0] [list [expr {$base + $ab + 0.21}] strap]
            }
            if {[lindex [term $an in] 0] eq "VSS"} {rail $an in 0.0}
            if {[lindex [term $bn out] 0] eq "VDDA"} {rail $bn out $UVDD metal2}
        }
        set base [expr {$base + $top + 1.0}]
    }
    # the finisher's inner nodes FN and FP: from the upper sub-row of row 1 to that of row 2
    foreach {a ea b eb} {FN1 in FN2 out FP1 out FP2 in} {
        lassign [term $a $ea] n u y1
        lassign [term $b $eb] - - y2
        stack $n $u $y1 1 3
        stack $n $u $y2 1 3
        v $n metal3 $u $y1 $y2
    }
    # ring-node trunks: Via1+Via2 onto each output strap, Via2 onto each gate lane
    dict for {name t} $TRUNKS {
        lassign $t s reach
        set n [N $name]
        set u [dict get $SLOT $s]
        set ys $reach
        foreach p [dict get $TAPS $n] {
            lassign $p y kind
            if {$kind eq "strap"} {
                cut 1 $u $y
                R $n metal2 [expr {$u - 0.25}] [expr {$y - 0.15}] [expr {$u + 0.25}] [expr {$y + 0.15}]
            }
            cut 2 $u $y
            lappend ys $y
        }
        v $n metal3 $u [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    return [expr {$base - 1.0}]
}

proc mims {} {
    # rest-of-ring units over the NI column, their bottom plates one VSS sheet of Metal5, each top
    # plate out on TopMetal1 to a TopVia1 over its node's trunk, stacked down to it
    global MIMR SLOT TRUNKS SIDE NETS
    foreach m $MIMR {
        lassign $m name side y
        lassign [device_cell cap_cmim $side $side] cell
        lappend ::DEVS [list $cell [g5 [X 14.5]] $y]
        set node [lindex [dict get $NETS($SIDE) $name] 0]
        set u [dict get $SLOT [lindex [dict get $TRUNKS $node] 0]]
        R "" metal6 14.5 [expr {$y - 0.9}] [expr {$u + 0.9}] [expr {$y + 0.9}]
        R "" metal5 [expr {$u - 0.5}] [expr {$y - 0.5}] [expr {$u + 0.5}] [expr {$y + 0.5}]
        R "" via5 [expr {$u - 0.31}] [expr {$y - 0.31}] [expr {$u + 0.31}] [expr {$y + 0.31}]
        cut 4 $u $y
        R "" metal4 [expr {$u - 0.25}] [expr {$y - 0.25}] [expr {$u + 0.25}] [expr {$y + 0.25}]
        cut 3 $u $y
    }
    R VSS metal5 0.0 3.4 17.6 28.95
    foreach y {6.0 14.0 22.0} {stack VSS 0.0 $y 1 5}
}

# ==== the bias legs ===========================================================================
# Per ring: ND1-6 and NL7-12 in column 1 (u 0.75), NL1-6 and ND7-12 in column 2 (u 12.03), so
# that ND and NL share one centroid; the PMOS diode PD1-4 and the VBP decoupling CP1-2 in column
# 3 (u 23.81, in the well), the IREF decoupling CN on top of column 1.  Each unit: {device column
# row end}, end = where its drain is (in or out); a chain's next unit starts at the same end.
set LEGS {}
foreach {c first} {1 ND 2 NL} {
    set other [expr {$first eq "ND" ? "NL" : "ND"}]
    for {set k 1} {$k <= 6} {incr k} {
        lappend LEGS [list $first$k $c [expr {$k - 1}] [expr {($k % 2 == 1) == ($c == 1) ? "out" : "in"}]]
        lappend LEGS [list $other[expr {$k + 6}] $c [expr {$k + 5}] [expr {($k % 2 == 1) == ($c == 1) ? "out" : "in"}]]
    }
}
proc legs {y0} {
    global LEGS UI UV UVDD UC3 UT SIDE NETS
    set U {1 0.75 2 12.03}
    set P 2.25
    foreach l $LEGS {
        lassign $l name c row end
        dev $name n 1.25 10 [dict get $U $c] [expr {$y0 + $row * $P}]
        # dev puts the source inwards; a unit whose drain is inwards swaps its ends
        if {$end eq "in"} {swap $name}
        gtap $name [expr {$c == 1 ? $UI : 17.8}]
    }
    # chains: a unit's source end to the next unit's drain end (Metal2), the crossings between
    # rows 5 and 6 (ND6 to ND7 on Metal2, NL6 to NL7 on Metal3)
    foreach chain {ND NL} {
        for {set k 1} {$k < 12} {incr k} {
            set a $chain$k
            set b $chain[expr {$k + 1}]
            if {$k != 6} {
                link $a $b [N $a]
            } else {
                set ea [expr {[lindex [term $a in] 0] eq [N $a] ? "in" : "out"}]
                set eb [expr {[lindex [term $b in] 0] eq [N $a] ? "in" : "out"}]
                lassign [term $a $ea] n u1 y1
                lassign [term $b $eb] - u2 y2
                set ym [expr {$y1 + 1.2}]
                set m [expr {$chain eq "ND" ? 2 : 3}]
                stack $n $u1 $y1 1 $m
                stack $n $u2 $y2 1 $m
                v $n metal$m $u1 $y1 $ym
                h $n metal$m $ym $u1 $u2
                v $n metal$m $u2 $ym $y2
            }
        }
    }
    # chain ends: ND1's drain to IREF (Metal2), NL1's drain to the VBP trunk (Metal4), the two
    # last sources to VSS (Metal2 above the column, to the axis)
    lassign [term ND1 out] n u y
    if {$n ne [N IREF]} {lassign [term ND1 in] n u y}
    h $n metal2 $y $u $UI
    cut 1 $u $y
    cut 2 $UI $y
    lassign [term NL1 in] n u y
    if {$n ne [N VBP]} {lassign [term NL1 out] n u y}
    stack $n $u $y 1 4
    h $n metal4 $y $u $UV
    cut 3 $UV $y
    lassign [term NL12 out] - u1 y
    lassign [term ND12 in] - u2
    R VSS metal1 [expr {$u1 - 0.13}] [expr {$y - 0.14}] [expr {$u2 + 0.13}] [expr {$y + 0.14}]
    set yv [expr {$y + 1.54}]
    cut 1 $u1 $y
    v VSS metal2 $u1 $y $yv
    h VSS metal2 $yv $UT 0.0
    cut 1 0.0 $yv
    # column 2's outer end lies 22.5 um from the axis tie: a tie of its own beside it (LU.b, each
    # part of N+Activ within 20 um of a substrate tie), on the VSS bar above the legs
    tap p VSS $UT [expr {$y0 - 0.2}] [expr {$yv + 0.3}]
    cut 1 $UT $yv
    # the second IREF trunk (column 2), joined below the legs
    set yj [expr {$y0 - 0.9}]
    h [N IREF] metal2 $yj $UI 17.8
    cut 2 $UI $yj
    cut 2 17.8 $yj
    v [N IREF] metal3 17.8 $yj [expr {$y0 + 11 * $P - 0.34}]
    # CN on top of column 1
    set yc [expr {$yv + 1.0}]
    dev CN n 10 10 0.75 $yc
    rail CN in 0.0
    rail CN out 0.0 metal2
    set ytop [gtap CN $UI]
    # PMOS diode and VBP decoupling in column 3
    set y $y0
    foreach {name w} {PD1 1.55 PD2 1.55 PD3 1.55 PD4 1.55 CP1 10 CP2 10} {
        dev $name p $w 10 $UC3 $y
        if {$name in {PD2 PD4}} {swap $name}
        gtap $name $UV
        set y [expr {$y + $w + 1.0}]
    }
    set yvbp [expr {$y - 11.34}]
    foreach {a b} {PD1 PD2 PD2 PD3 PD3 PD4} {link $a $b [N $a]}
    rail PD1 out $UVDD
    lassign [term PD4 out] n u y
    h $n metal2 $y $u $UV
    cut 1 $u $y
    cut 2 $UV $y
    foreach c {CP1 CP2} {
        rail $c out $UVDD
        rail $c in $UVDD metal2
    }
    v [N IREF] metal3 $UI -0.34 $ytop
    v [N VBP] metal3 $UV -0.34 $yvbp
    return [expr {$yc + 10}]
}

# ==== the dco's passives (x > 0 only) =========================================================
# Cb/Cr: 4 columns x 5 rows of 8.6 um units at 10.5 um pitch: Cb (5) | Cr (2 x 5) | Cb (4, the
# middle slot empty).  Cr's bottom plates are one Metal5 plate (CRB), 2 um from Cb's (VSS) to
# keep CRB small; the switch and code buffer below Cr.  The ESD replica right of the array.
set ARRAY_U {5.4 17.2 27.7 39.5}
set ARRAY_Y {-8.4 -18.9 -29.4 -39.9 -50.4}
set PR_KIT $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds   ;# the kit's ESD cells
proc passives {} {
    global ARRAY_U ARRAY_Y DEVS UVDD
    lassign [device_cell cap_cmim 8.6 8.6] cell
    foreach u $ARRAY_U c {0 1 2 3} {
        foreach y $ARRAY_Y r {0 1 2 3 4} {
            if {$c == 3 && $r == 2} continue
            lappend DEVS [list $cell [g5 $u] [g5 $y]]
        }
    }
    # bottom plates: Cb (VSS) at the edges, Cr (CRB) in the middle; top plates joined on TopMetal1
    R VSS  metal5 -0.3 -55.3 10.3 -3.5
    R d.CRB metal5 12.3 -55.3 32.6 -3.5
    R VSS  metal5 34.6 -55.3 44.4 -3.5
    foreach c {0 1 2} {
        set u [lindex $ARRAY_U $c]
        R "" metal6 [expr {$u - 0.9}] -50.4 [expr {$u + 0.9}] -8.4
    }
    foreach {c r} {0 0 1 0 2 0 2 3} {
        R "" metal6 [lindex $ARRAY_U $c] [expr {[lindex $ARRAY_Y $r] - 0.9}] [lindex $ARRAY_U [expr {$c + 1}]] [expr {[lindex $ARRAY_Y $r] + 0.9}]
    }
    R "" metal6 [expr {39.5 - 0.9}] -8.4 [expr {39.5 + 0.9}] -18.9
    R "" metal6 [expr {39.5 - 0.9}] -39.9 [expr {39.5 + 0.9}] -50.4
    foreach y {-10.0 -30.0 -50.0} {stack VSS 0.0 $y 1 5}
    # LOAD's entry: Via3 to Via5 over the N1 trunk, TopMetal1 down onto the first Cr unit
    R "" metal5 18.81 -2.5 19.81 -1.5
    cut 3 19.31 -2.0
    cut 4 19.31 -2.0
    R "" via5 19.0 -2.31 19.62 -1.69
    R "" metal6 16.3 -4.3 20.21 -1.1
    # the Cr switch under Cr, its drain up to CRB; the code buffer beside it
    R d.CRB metal5 20.2 -56.6 21.1 -55.3
    set y -58.0
    dev SW  n 1 0.13 20.0 $y
    dev CSN n 0.3 0.13 23.0 $y
    dev CIN n 0.3 0.13 26.0 $y
    dev CSP p 0.6 0.13 29.0 $y
    dev CIP p 0.6 0.13 31.5 $y
    lassign [term SW out] n u ys
    stack $n $u -56.1 1 5
    R $n metal1 [expr {$u - 0.13}] $ys [expr {$u + 0.13}] -55.95
    R "" nwell 29.0 -58.45 34.3 -56.3
    tap n VDDA 33.65 -58.1 -56.65
    tap p VSS 24.9 -58.0 -57.0
    cut 1 24.9 -57.5
    v VSS metal2 24.9 -57.5 -61.2
    # terminals and gates down to Metal3 tracks (CSW, CODEB, CODE) and the VSS bus (Metal2)
    set track {d.CSW -59.2 d.CODEB -59.8 CODE -60.4 VSS -61.2}
    foreach {d e} {SW in CSN in CSN out CIN in CIN out CSP in CIP in} {
        lassign [term $d $e] n u ys
        set uj [expr {$e eq "in" ? $u - 0.5 : $u + 0.5}]
        R $n metal1 [expr {min($u,$uj) - 0.13}] [expr {$ys - 0.14}] [expr {max($u,$uj) + 0.13}] [expr {$ys + 0.14}]
        cut 1 $uj $ys
        v $n metal2 $uj $ys [dict get $track $n]
        if {$n ne "VSS"} {cut 2 $uj [dict get $track $n]}
    }
    foreach d {SW CSN CIN CSP CIP} {
        lassign [gatevia $d] n u ys
        v $n metal2 $u $ys [dict get $track $n]
        cut 2 $u [dict get $track $n]
    }
    foreach {n u1 u2} {d.CSW 20.405 28.96 d.CODEB 23.405 31.46 CODE 26.405 32.215} {h $n metal3 [dict get $track $n] $u1 $u2}
    foreach d {CSP CIP} {
        lassign [term $d out] n u ys
        R $n metal1 [expr {$u - 0.13}] $ys [expr {$u + 0.13}] -56.65
        cut 1 $u -56.8
    }
    h VDDA metal2 -56.8 29.97 $UVDD
    cut 1 33.65 -56.8
    cut 1 $UVDD -56.8
    # VSS bus: the axis, the switch and buffer, Cb's right plate, the ESD replica
    h VSS metal2 -61.2 0.0 43.5
    cut 1 0.0 -61.2
    R VSS metal5 43.0 -56.6 44.0 -55.3
    stack VSS 43.5 -56.1 2 5
    v VSS metal2 43.5 -56.1 -61.2
    # ESD replica: diodevdd_2kv and diodevss_2kv side by side, their PAD combs on LOAD's Metal4
    foreach {cell x0} {diodevdd_2kv 44.62 diodevss_2kv 59.64} {
        lappend DEVS [list $cell $x0 -20.0 esd_$cell]
        stack LOAD [expr {$x0 - 1.6}] -2.0 2 4
    }
    h LOAD metal4 -2.0 19.31 58.04
    # their VSS (diodevdd's ring, diodevss's comb) and VDDA (diodevdd's comb, diodevss's ring)
    R VSS metal5 44.4 -21.5 46.5 -20.5
    stack VSS 46.0 -21.0 2 5
    h VSS metal2 -21.0 46.0 69.0
    v VSS metal2 49.48 -21.0 -19.3
    cut 1 49.48 -19.325
    v VSS metal2 69.0 -21.0 -16.0
    h VDDA metal2 15.5 $UVDD 64.5
    cut 1 $UVDD 15.5
    v VDDA metal2 53.5 13.0 15.5
    v VDDA metal2 64.5 15.5 16.4
    cut 1 64.5 16.375
}
proc sco_entry {} {
    # SENS: Metal4 from the N1 trunk to its pin at the block's left edge; the Cr switch's replica
    # (drain on SENS, gate and source on VSS) beside the trunk
    stack SENS 19.31 -2.0 3 4
    h SENS metal4 -2.0 19.31 41.0
    dev SW n 1 0.13 24.0 -4.6
    lassign [term SW out] n u ys
    R $n metal1 [expr {$u - 0.13}] $ys [expr {$u + 0.13}] -1.85
    stack $n $u -2.0 1 4
    tap p VSS 22.5 -5.0 -3.6
    rail SW in 0.0
    lassign [term SW g] - u yg
    lassign [term SW in] - ui
    R VSS metal1 [expr {$ui - 0.13}] [expr {$yg - 0.15}] [expr {$u + 0.15}] [expr {$yg + 0.12}]
    R VSS metal1 [expr {$ui - 0.13}] [expr {$yg - 0.15}] [expr {$ui + 0.13}] -4.39
}

# ==== the whole block =========================================================================
proc draw {} {
    global SIDE DEVS UVDD J2 UC3
    foreach SIDE {s d} {
        set top [stages]
        mims
        set y0 30.0
        set ytop [legs $y0]
        # wells and ties: the axis ptap (drawn by both sides), the PMOS well and its VDDA tie
        tap p VSS 0.0 -62.0 [expr {$ytop + 0.6}]
        R "" nwell $J2 -0.8 41.2 29.5
        R "" nwell $UC3 29.0 41.2 [expr {$y0 + 32.0}]
        tap n VDDA $UVDD -0.5 [expr {$y0 + 31.6}]
        v VDDA metal1 $UVDD [expr {$y0 + 31.4}] [expr {$ytop + 0.8}]
        if {$SIDE eq "d"} {passives; v VDDA metal1 $UVDD -56.8 -0.6} else {sco_entry}
    }
    # VDDA across the top, the VSS spine on the axis
    h VDDA metal2 [expr {$ytop + 0.8}] -$UVDD $UVDD
    set SIDE d
    cut 1 $UVDD [expr {$ytop + 0.8}]
    set SIDE s
    cut 1 $UVDD [expr {$ytop + 0.8}]
    v VSS metal1 0.0 -62.0 [expr {$ytop + 0.6}]
    foreach d $DEVS {
        lassign $d cell x y id
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x $y
        if {$id ne ""} {identify $id}
    }
}

proc schematic_name {n} {
    # the name of an inner net as signoff names the flattened schematic's: s.N3 is xs_xr_n3
    if {![regexp {^([sd])\.(.*)$} $n - r name]} {return $n}
    if {$name in {CRB CSW CODEB}} {return [string tolower x${r}_$name]}
    if {[regexp {^([PM])(B?[0-9])$} $name - side k]} {
        return [string tolower x${r}_xr_x${k}_[expr {$side eq "P" ? "p1" : "n1"}]]
    }
    return [string tolower x${r}_xr_$name]
}
proc labels {{inner 0}} {
    # one label a port (and LOAD); with inner, every other net too, named as in the schematic
    global LABEL
    set ports {VDDA VSS IREF_S IREF_D SENS CODE SCO_OUT CLK}
    dict for {n p} $LABEL {
        if {!$inner && $n ni $ports && $n ne "LOAD"} continue
        lassign $p layer x y
        box values [g5 [expr {$x - 0.05}]] [g5 [expr {$y - 0.05}]] [g5 [expr {$x + 0.05}]] [g5 [expr {$y + 0.05}]]
        label [schematic_name $n] c $layer
        if {$n in $ports} {port make}
    }
}

# ==== run =====================================================================================
proc main {} {
    global env PR_KIT
    set out [expr {[info exists env(OSC_PAIR_GDS)] ? $env(OSC_PAIR_GDS) : "build/layout/osc_pair.gds"}]
    file mkdir [file dirname $out]
    drc off
    gds readonly true
    gds read $PR_KIT
    load osc_pair
    draw
    labels
    select top cell
    puts "osc_pair: [box values] (um)"
    gds write $out
    puts "wrote $out"

    # ---- the project's own extraction, for signoff's pex (Magic can't extract the kit's ESD cells):
    # this layout flattened without the two ESD cells, extracted by Magic as signoff does (capacitance
    # only), with the two cells added as the kit's subcircuits, whose models carry their junctions.
    set ext [file rootname $out]_magic.spice
    foreach cell {diodevdd_2kv diodevss_2kv} {
        select cell esd_$cell
        delete
    }
    flatten -nolabels osc_pair_flat
    load osc_pair_flat
    labels 1
    select top cell
    set here [pwd]
    cd [file dirname $out]
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o osc_pair_flat.spice
    file delete osc_pair_flat.ext
    cd $here
    set f [open [file dirname $out]/osc_pair_flat.spice]
    set text [read $f]
    close $f
    set ports {VDDA VSS IREF_S IREF_D SENS CODE SCO_OUT CLK}
    regsub -line {^\.subckt osc_pair_flat.*$} $text ".subckt osc_pair $ports" text
    regsub -line {^\.ends.*$} $text "* appended: the kit's ESD cells\nXEP VDDA LOAD VSS diodevdd_2kv\nXEN VDDA LOAD VSS diodevss_2kv\n.ends osc_pair" text
    # Magic's element order changes from run to run: make puts it in one (layout/canonical.py)
    set f [open $ext w]
    puts $f "* osc_pair, extracted by the project: Magic (capacitance only) without the kit's ESD cells, and those cells"
    puts -nonewline $f $text
    close $f
    file delete [file dirname $out]/osc_pair_flat.spice
    puts "wrote $ext"
}
if {[catch main problem]} {puts "ERROR: osc_pair.tcl: $problem\n$::errorInfo"}
quit -noprompt
