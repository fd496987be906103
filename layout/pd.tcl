# ==============================================================================================
# pd.tcl: Magic layout of the phase detector
# ==============================================================================================
# procs are pd_* (no clash with Magic's commands)

# ==== the circuit, left to right ============================================================
# {type name in(s) out wn wp}: inv {in} out wn wp; nand {A B} out inner wn wpA wpB LnB LpB.
# Order: the data inverter and the master's gates, the clock inverter between them (CKB short),
# the master latch, the slave's gates, the slave latch, the output inverters.
set GATES {
    {inv  DINV {D}       DB  0.3 0.6}
    {nand G1  {CKB D}    SM  G1 0.5 0.5 0.5 0.13 0.13}
    {inv  CKINV {CK}     CKB 0.4 0.4}
    {nand G2  {CKB DB}   RM  G2 0.5 0.5 0.5 0.13 0.13}
    {nand M1  {SM QMB}   QM  M1 0.6 0.6 0.6 0.35 0.25}
    {nand M2  {RM QM}    QMB M2 0.6 0.6 0.6 0.35 0.25}
    {nand G3  {CK QM}    SS  G3 0.4 0.8 0.4 0.13 0.13}
    {nand G4  {CK QMB}   RS  G4 0.4 0.8 0.4 0.13 0.13}
    {nand S1  {SS QSB}   QS  S1 0.5 0.5 0.5 0.13 0.13}
    {nand S2  {RS QS}    QSB S2 0.5 0.5 0.5 0.13 0.13}
    {inv  QINV {QSB}     Q   0.4 0.8}
    {inv  BINV {QS}      QB  0.3 0.6}
}
# tracks: the latch nets and CKB first (nearest tracks), then the rest; CK, driven from outside,
# last: it runs over the VSS rail, away from the latch nets
set PRIORITY {QM QMB QS QSB CKB SM RM SS RS DB D CK}
set PORTS {VDDA VSS D CK Q QB}

# ==== geometry ================================================================================
# um, 5 nm grid.  NMOS actives hang from y = 0, PMOS actives stand on y = H; the channel between
# holds each gate's poly column, its input pads (row YV) and its output's Metal1.
set H   0.95        ;# PMOS actives' bottom (NMOS tops at 0): NW.c/NW.d 0.31 each, pads, jog
set YV  0.27        ;# input pads and output vias: 0.12 above the NMOS actives (Gat.d, Cnt.e)
set YO  0.71        ;# a NAND's output jog: 0.18 over the pads, 0.21 under the PMOS contacts
set YJ  0.68        ;# poly jog to a PMOS that stands apart (G3, G4): 0.195 over pad B
# Metal3 tracks, nearest the pads first, 0.66 um pitch (0.44 um gaps: half the side coupling of
# the least pitch; at 0.44 um pitch QM took 1.3 fF from CK and 3.7 fF in all, here 2.6 fF)
set TRACKS {0.27 0.93 -0.39 1.59 -1.05 2.25}
set VSSR {-1.39 -0.95}   ;# VSS rail (Metal1) over the ptap strip
set VDDR {2.10 2.54}     ;# VDDA rail over the ntap strip
set SPACE {diff 0.215 poly 0.185 metal1 0.185 metal2 0.215}

proc pd_g5 {v} {expr {round($v * 200.0) / 200.0}}

# Drawing goes through pd_r: in a dry run it only records the shapes (to place the next gate),
# else it paints.  SHAPES: {layer x1 y1 x2 y2} of the gates placed so far.
set DRY 0
set SHAPES {}
set NEW {}
proc pd_r {layer x1 y1 x2 y2} {
    global DRY NEW
    set b [list [pd_g5 [expr {min($x1,$x2)}]] [pd_g5 [expr {min($y1,$y2)}]] [pd_g5 [expr {max($x1,$x2)}]] [pd_g5 [expr {max($y1,$y2)}]]]
    set class [expr {$layer in {ndiff pdiff} ? "diff" : $layer}]
    if {$class in {diff poly metal1 metal2}} {lappend NEW [list $class {*}$b]}
    if {!$DRY} {
        box values {*}$b
        paint $layer
    }
}
proc pd_pad {x y} {
    # an input's poly contact: 0.3 um poly and Metal1 pads round a 0.16 um contact
    pd_r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pd_r metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pd_r polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# ---- devices from the kit's generator, one cell per size (made before the layout is opened);
# no gate heads, no vias: the cell is flattened, so shared source/drain contacts merge
array set CELL {}
proc pd_cell {model w l} {
    global CELL
    set key $model/$w/$l
    if {![info exists CELL($key)]} {
        set CELL($key) [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    return $CELL($key)
}
set DEVS {}
proc pd_mos {kind w l xs} {
    # a MOS whose left contact is centred at xs, its active hanging from 0 (n) or standing on H
    # (p); returns the right contact's x.  Generator cell: gate at its origin, contacts 0.19 from
    # the gate's edges, active 0.34 beyond them.
    global H DEVS NEW DRY
    set xg [pd_g5 [expr {$xs + 0.19 + $l / 2.0}]]
    set y [expr {$kind eq "n" ? -$w / 2.0 : $H + $w / 2.0}]
    if {!$DRY} {lappend DEVS [list [pd_cell sg13_lv_${kind}mos $w $l] $xg [pd_g5 $y]]}
    set y1 [expr {$kind eq "n" ? -$w : $H}]
    set y2 [expr {$kind eq "n" ? 0.0 : $H + $w}]
    lappend NEW [list diff [pd_g5 [expr {$xs - 0.15}]] $y1 [pd_g5 [expr {$xs + 0.53 + $l}]] $y2]
    lappend NEW [list poly [pd_g5 [expr {$xg - $l / 2.0}]] [expr {$y1 - 0.18}] [pd_g5 [expr {$xg + $l / 2.0}]] [expr {$y2 + 0.18}]]
    foreach x [list $xs [expr {$xs + 0.38 + $l}]] {
        lappend NEW [list metal1 [pd_g5 [expr {$x - 0.13}]] [expr {$y1 + 0.07}] [pd_g5 [expr {$x + 0.13}]] [expr {$y2 - 0.07}]]
    }
    return [pd_g5 [expr {$xs + 0.38 + $l}]]
}
proc pd_vss {x w} {global VSSR; pd_r metal1 [expr {$x - 0.13}] [lindex $VSSR 1] [expr {$x + 0.13}] [expr {-$w + 0.1}]}
proc pd_vdd {x w} {global VDDR H; pd_r metal1 [expr {$x - 0.13}] [expr {$H + $w - 0.1}] [expr {$x + 0.13}] [lindex $VDDR 0]}

# ---- the gates; each returns its terminals {net x} on the pad row YV
proc pd_inv {X in out wn wp} {
    # NMOS OUT|VSS, PMOS OUT|VDDA; the output straight up the channel, the input pad right of
    # the gate column, over the rail contacts
    global H YV
    set xr [pd_mos n $wn 0.13 $X]
    pd_mos p $wp 0.13 $X
    pd_vss $xr $wn
    pd_vdd $xr $wp
    pd_r poly [expr {$X + 0.19}] 0 [expr {$X + 0.32}] $H
    pd_pad [expr {$X + 0.47}] $YV
    pd_r metal1 [expr {$X - 0.13}] [expr {-$wn + 0.07}] [expr {$X + 0.13}] [expr {$H + $wp - 0.07}]
    return [list $in [expr {$X + 0.47}] $out $X]
}
proc pd_nand {X ins out inner wn wpa wpb lnb lpb} {
    # NMOS OUT A inner B VSS; PMOS VDDA A OUT B VDDA (B apart when its width differs); the output
    # up from the NMOS drain, across at YO, up to the PMOS drain; pad A left of the output, pad B
    # on B's column
    global H YV YO YJ
    lassign $ins a b
    set x1 [pd_mos n $wn 0.13 $X]
    set x2 [pd_mos n $wn $lnb $x1]
    pd_vss $x2 $wn
    pd_mos p $wpa 0.13 $X
    pd_vdd $X $wpa
    set xgb [pd_g5 [expr {$x1 + 0.19 + $lnb / 2.0}]]
    if {$wpb == $wpa} {
        set x3 [pd_mos p $wpb $lpb $x1]
        pd_vdd $x3 $wpb
        pd_r poly [expr {$x1 + 0.19}] 0 [expr {$x1 + 0.19 + min($lnb, $lpb)}] $H
    } else {
        # B stands apart, 0.22 from A's active; its drain joined to A's on Metal1 in the row
        set xs [expr {$x1 + 0.52}]
        set x3 [pd_mos p $wpb $lpb $xs]
        pd_vdd $x3 $wpb
        pd_r metal1 [expr {$x1 - 0.13}] [expr {$H + 0.07}] [expr {$xs + 0.13}] [expr {$H + 0.33}]
        set xgp [expr {$xs + 0.19 + $lpb / 2.0}]
        pd_r poly [expr {$x1 + 0.19}] 0 [expr {$x1 + 0.32}] [expr {$YJ + 0.065}]
        pd_r poly [expr {$x1 + 0.19}] [expr {$YJ - 0.065}] [expr {$xgp + 0.065}] [expr {$YJ + 0.065}]
        pd_r poly [expr {$xgp - 0.065}] [expr {$YJ - 0.065}] [expr {$xgp + 0.065}] $H
    }
    # gate A: its column, a poly jog under the output to its pad
    pd_r poly [expr {$X + 0.19}] 0 [expr {$X + 0.32}] $H
    pd_r poly [expr {$X - 0.47}] [expr {$YV - 0.065}] [expr {$X + 0.32}] [expr {$YV + 0.065}]
    pd_pad [expr {$X - 0.47}] $YV
    pd_pad $xgb $YV
    # the output
    pd_r metal1 [expr {$X - 0.13}] [expr {-$wn + 0.07}] [expr {$X + 0.13}] [expr {$YO + 0.1}]
    pd_r metal1 [expr {$X - 0.13}] [expr {$YO - 0.1}] [expr {$x1 + 0.13}] [expr {$YO + 0.1}]
    pd_r metal1 [expr {$x1 - 0.13}] [expr {$YO - 0.1}] [expr {$x1 + 0.13}] [expr {$H + 0.2}]
    # the inner node's contact: Metal1 grown to 0.4 um (M1.d, 0.09 um2)
    pd_r metal1 [expr {$x1 - 0.13}] [expr {min(-$wn + 0.07, -0.47)}] [expr {$x1 + 0.13}] -0.07
    return [list $a [expr {$X - 0.47}] $b $xgb $out $X]
}
proc pd_gate {g X} {
    lassign $g type name ins out
    if {$type eq "inv"} {
        lassign $g - - - - wn wp
        return [pd_inv $X [lindex $ins 0] $out $wn $wp]
    }
    lassign $g - - - - inner wn wpa wpb lnb lpb
    return [pd_nand $X $ins $out $inner $wn $wpa $wpb $lnb $lpb]
}

proc pd_clear {a b space} {
    # least shift of shape b to the right of shape a (same layer class) that keeps space
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    set gy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$gy >= $space} {return -1e9}
    set dx [expr {$gy > 0 ? sqrt($space * $space - $gy * $gy) : $space}]
    return [expr {$ax2 + $dx - $bx1}]
}
proc pd_place {} {
    # each gate at the least x that clears the gates before it (diffusion, poly, Metal1, and
    # its Metal2 stubs, taken the cell's full height)
    global GATES DRY NEW SHAPES SPACE
    set X 0.0
    set placed {}
    foreach g $GATES {
        set DRY 1
        set NEW {}
        set terms [pd_gate $g 0.0]
        set mine $NEW
        foreach {n x} $terms {lappend mine [list metal2 [expr {$x - 0.13}] -9 [expr {$x + 0.13}] 9]}
        set shift -1e9
        foreach a $SHAPES {
            foreach b $mine {
                if {[lindex $a 0] ne [lindex $b 0]} continue
                set shift [expr {max($shift, [pd_clear $a $b [dict get $SPACE [lindex $a 0]]])}]
            }
        }
        set X [pd_g5 [expr {$shift < -1e8 ? 0.0 : ceil($shift * 200.0) / 200.0}]]
        foreach s $mine {
            lassign $s c x1 y1 x2 y2
            lappend SHAPES [list $c [expr {$x1 + $X}] $y1 [expr {$x2 + $X}] $y2]
        }
        lappend placed $X
    }
    return $placed
}

# ==== the whole cell ==========================================================================
proc pd_draw {} {
    global GATES DRY NEW DEVS TRACKS PRIORITY YV VSSR VDDR H LABEL
    set xs [pd_place]
    set DRY 0
    set NEW {}
    set TERMS {}
    set LABEL {}
    foreach g $GATES X $xs {
        foreach {n x} [pd_gate $g $X] {dict lappend TERMS $n $x}
        # inner node of a stack: its label on the shared contact
        if {[lindex $g 0] eq "nand"} {dict set LABEL [lindex $g 4] [list metal1 [expr {$X + 0.51}] -0.2]}
    }
    # extent: the actives, 0.31 of well beyond the PMOS ones
    set x1 1e9
    set x2 -1e9
    foreach s $NEW {
        if {[lindex $s 0] ne "diff"} continue
        set x1 [expr {min($x1, [lindex $s 1])}]
        set x2 [expr {max($x2, [lindex $s 3])}]
    }
    set x1 [pd_g5 [expr {$x1 - 0.31}]]
    set x2 [pd_g5 [expr {$x2 + 0.31}]]
    # rails, ties and well
    lassign $VSSR r1 r2
    pd_r metal1 $x1 $r1 $x2 $r2
    pd_r psd [expr {$x1 + 0.1}] [expr {$r1 + 0.04}] [expr {$x2 - 0.1}] [expr {$r2 - 0.04}]
    pd_r psc [expr {$x1 + 0.2}] [expr {$r1 + 0.14}] [expr {$x2 - 0.2}] [expr {$r2 - 0.14}]
    lassign $VDDR r1 r2
    pd_r metal1 $x1 $r1 $x2 $r2
    pd_r nsd [expr {$x1 + 0.25}] [expr {$r1 + 0.04}] [expr {$x2 - 0.25}] [expr {$r2 - 0.04}]
    pd_r nsc [expr {$x1 + 0.35}] [expr {$r1 + 0.14}] [expr {$x2 - 0.35}] [expr {$r2 - 0.14}]
    pd_r nwell $x1 [expr {$H - 0.31}] $x2 [expr {$r2 - 0.04 + 0.24}]
    dict set LABEL VSS [list metal1 [expr {$x1 + 0.3}] [expr {([lindex $VSSR 0] + [lindex $VSSR 1]) / 2.0}]]
    dict set LABEL VDDA [list metal1 [expr {$x1 + 0.3}] [expr {([lindex $VDDR 0] + [lindex $VDDR 1]) / 2.0}]]

    # tracks: each net of two pads or more takes the nearest Metal3 track where it fits
    set used {}
    foreach n $PRIORITY {
        set px [lsort -real [dict get $TERMS $n]]
        set a [expr {[lindex $px 0] - 0.15}]
        set b [expr {[lindex $px end] + 0.15}]
        foreach t $TRACKS {
            set ok 1
            foreach u [dict get [dict merge [dict create $t {}] $used] $t] {
                lassign $u ua ub
                if {$a < $ub + 0.22 && $ua < $b + 0.22} {set ok 0; break}
            }
            if {$ok} break
        }
        if {!$ok} {error "no track for $n"}
        dict lappend used $t [list $a $b]
        pd_r metal3 $a [expr {$t - 0.11}] $b [expr {$t + 0.11}]
        foreach x $px {
            set lo [expr {min($YV, $t)}]
            set hi [expr {max($YV, $t)}]
            if {$hi - $lo < 0.26} {set lo [expr {$YV - 0.28 + 0.15}]; set hi [expr {$YV + 0.28 - 0.15}]}
            pd_r metal2 [expr {$x - 0.13}] [expr {$lo - 0.15}] [expr {$x + 0.13}] [expr {$hi + 0.15}]
            pd_r via1 [expr {$x - 0.1}] [expr {$YV - 0.1}] [expr {$x + 0.1}] [expr {$YV + 0.1}]
            pd_r via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
        }
        puts "pd: $n on Metal3 track y = $t, [format %.2f [expr {$b - $a}]] um"
        # a label on the net's output metal (its first pad in the row is the output for nets
        # driven here; ports D and CK on their track)
        if {$n in {D CK}} {
            dict set LABEL $n [list metal3 [expr {($a + $b) / 2.0}] $t]
        }
    }
    # outputs: label on the gate's output Metal1, at the pad row
    foreach g $GATES X $xs {
        set out [lindex $g 3]
        if {![dict exists $LABEL $out]} {dict set LABEL $out [list metal1 $X 0.0]}
    }
    foreach d $DEVS {
        lassign $d cell x y
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x $y
    }
    return [list $x1 $x2]
}
# every net labelled (start states name QM QMB QS QSB); the ports made ports
proc pd_labels {} {
    global LABEL PORTS
    dict for {n p} $LABEL {
        lassign $p layer x y
        box values [pd_g5 [expr {$x - 0.05}]] [pd_g5 [expr {$y - 0.05}]] [pd_g5 [expr {$x + 0.05}]] [pd_g5 [expr {$y + 0.05}]]
        label $n c $layer
        if {$n in $PORTS} {port make}
    }
}

# ==== run =====================================================================================
proc pd_main {} {
    global env GATES
    set out [expr {[info exists env(PD_GDS)] ? $env(PD_GDS) : "build/layout/pd.gds"}]
    file mkdir [file dirname $out]
    drc off
    # the generator cells first (the generator opens each one)
    foreach g $GATES {
        lassign $g type
        if {$type eq "inv"} {
            lassign $g - - - - wn wp
            pd_cell sg13_lv_nmos $wn 0.13
            pd_cell sg13_lv_pmos $wp 0.13
        } else {
            lassign $g - - - - - wn wpa wpb lnb lpb
            pd_cell sg13_lv_nmos $wn 0.13
            pd_cell sg13_lv_nmos $wn $lnb
            pd_cell sg13_lv_pmos $wpa 0.13
            pd_cell sg13_lv_pmos $wpb $lpb
        }
    }
    load pd_draw
    pd_draw
    # one flat cell: the stacks' shared contacts merge; labels again on the flat cell
    select top cell
    flatten -nolabels pd
    load pd
    pd_labels
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts "pd: [format {%.2f x %.2f um (%.1f um2)} [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {($bx2 - $bx1) * ($by2 - $by1)}]]"
    gds write $out
    puts "wrote $out"
}
if {[catch pd_main problem]} {puts "ERROR: pd.tcl: $problem\n$::errorInfo"}
quit -noprompt
