# ----------------------------------------------------------------------------
# draw.tcl  Magic layout of the drawn core
# ----------------------------------------------------------------------------

# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#        layout/draw.tcl, with OUT_DIR set to the folder for the GDS files.

units microns
snap internal
drc off
cd $env(OUT_DIR)

# ----------------------------------------------------------------------------
# painting
# ----------------------------------------------------------------------------

# Contacts and vias are painted last, lowest first, because painting a wire
# over a contact in Magic replaces the contact.
set cut_layers {ndiffc pdiffc psc nsc polycont mcon via1 via2 via3 mimcc}
set cuts {}
proc rect {layer x0 y0 x1 y1} {
    global cut_layers cuts
    if {[lsearch $cut_layers $layer] >= 0} {
        lappend cuts [list $layer $x0 $y0 $x1 $y1]
        return
    }
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc paint_cuts {} {
    global cut_layers cuts
    foreach layer $cut_layers {
        foreach cut $cuts {
            lassign $cut cut_layer x0 y0 x1 y1
            if {$cut_layer eq $layer} {
                box $x0 $y0 $x1 $y1
                paint $layer
            }
        }
    }
    set cuts {}
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box $x0 $y0 $x1 $y1
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# via stacks, each centred on (x, y)
proc via_li_m1 {x y} {
    rect li   [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1   [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
proc via_m1_m2 {x y} {
    rect m1   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m2   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via_m3_m4 {x y} {
    rect m3   [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m4   [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
}
proc via_m2_m3 {x y} {
    rect m2   [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m3   [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# ----------------------------------------------------------------------------
# MOS row
# ----------------------------------------------------------------------------

# A row of fingers of one width and length on one diffusion, lower edge at y0.
# seq alternates diffusion nets and gate nets, n0 g0 n1 g1 ... nk. A diffusion
# net "-" is an uncontacted node between series gates. Each contacted
# diffusion gets a metal1 stripe that ends at the y given for its net in ends.
# Gates of top_net get poly contacts above the diffusion, the others below,
# and one li bus on each side joins them.
# Returns the x of each diffusion centre, of each gate centre, and the row end.
set sd_len 0.36
proc mos_row {kind x0 y0 w l seq ends top_net} {
    global sd_len
    set diff_type [dict get {nfet ndiff pfet pdiff nfetlvt ndiff pfetlvt pdiff} $kind]
    set cont_type [dict get {nfet ndiffc pfet pdiffc nfetlvt ndiffc pfetlvt pdiffc} $kind]
    set n [expr {([llength $seq] - 1) / 2}]
    set x $x0
    set diff_x {}
    set gate_x {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend diff_x [expr {$x + $sd_len/2}]
        set x [expr {$x + $sd_len}]
        if {$i < $n} {
            lappend gate_x [expr {$x + $l/2.0}]
            set x [expr {$x + $l}]
        }
    }
    set y1 [expr {$y0 + $w}]
    rect $diff_type $x0 $y0 $x $y1

    # gates, with the transistor type painted over the channel
    set top {}
    set bottom {}
    for {set i 0} {$i < $n} {incr i} {
        set gx [lindex $gate_x $i]
        set gl [expr {$gx - $l/2.0}]
        set gr [expr {$gx + $l/2.0}]
        if {[lindex $seq [expr {2*$i + 1}]] eq $top_net} {
            lappend top $gx
            rect poly $gl [expr {$y0 - 0.13}] $gr [expr {$y1 + 0.25}]
            rect poly [expr {$gx-0.135}] [expr {$y1+0.13}] [expr {$gx+0.135}] [expr {$y1+0.50}]
            rect polycont [expr {$gx-0.085}] [expr {$y1+0.25}] [expr {$gx+0.085}] [expr {$y1+0.42}]
        } else {
            lappend bottom $gx
            rect poly $gl [expr {$y0 - 0.25}] $gr [expr {$y1 + 0.13}]
            rect poly [expr {$gx-0.135}] [expr {$y0-0.50}] [expr {$gx+0.135}] [expr {$y0-0.13}]
            rect polycont [expr {$gx-0.085}] [expr {$y0-0.42}] [expr {$gx+0.085}] [expr {$y0-0.25}]
        }
        rect $kind $gl $y0 $gr $y1
    }
    if {[llength $top]} {
        rect li [expr {[lindex $top 0]-0.165}] [expr {$y1+0.25}] [expr {[lindex $top end]+0.165}] [expr {$y1+0.42}]
    }
    if {[llength $bottom]} {
        rect li [expr {[lindex $bottom 0]-0.165}] [expr {$y0-0.42}] [expr {[lindex $bottom end]+0.165}] [expr {$y0-0.25}]
    }

    # source and drain contacts, stripes on metal1
    set cy0 [expr {$y0 + 0.125}]
    set cy1 [expr {$y1 - 0.125}]
    for {set i 0} {$i <= $n} {incr i} {
        set net [lindex $seq [expr {2*$i}]]
        if {$net eq "-"} continue
        set cx [lindex $diff_x $i]
        rect $cont_type [expr {$cx-0.085}] $cy0 [expr {$cx+0.085}] $cy1
        rect li   [expr {$cx-0.085}] [expr {$cy0-0.08}] [expr {$cx+0.085}] [expr {$cy1+0.08}]
        rect mcon [expr {$cx-0.085}] $cy0 [expr {$cx+0.085}] $cy1
        set yend [dict get $ends $net]
        if {$yend > $y1} {
            rect m1 [expr {$cx-0.115}] [expr {$cy0-0.06}] [expr {$cx+0.115}] $yend
        } else {
            rect m1 [expr {$cx-0.115}] $yend [expr {$cx+0.115}] [expr {$cy1+0.06}]
        }
    }
    return [list $diff_x $gate_x $x]
}

# cap_mim_m3_1 of w by l with its lower left corner at (x, y): metal3 bottom
# plate around the capm top plate, whose via3 contact array lands on metal4
proc mim {x y w l} {
    rect m3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+$w+0.14}] [expr {$y+$l+0.14}]
    rect mimcap $x $y [expr {$x+$w}] [expr {$y+$l}]
    rect m4 [expr {$x+0.1}] [expr {$y+0.1}] [expr {$x+$w-0.1}] [expr {$y+$l-0.1}]
    rect mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$w-0.2}] [expr {$y+$l-0.2}]
}

# n equal MIM units in a row from (x, y) on one metal3 bottom plate, top
# plates joined on metal4; each plate goes up to its net's track, the bottom
# plate at the left end on metal3 and the top plates at the right end on metal4
proc mim_row {x y w l n top bottom track_y} {
    set gap 1.0
    set xr [expr {$x + $n*$w + ($n-1)*$gap}]
    rect m3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$xr+0.14}] [expr {$y+$l+0.14}]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x + $i*($w+$gap)}]
        mim $cx $y $w $l
        if {$i > 0} {
            rect m4 [expr {$cx-$gap-0.2}] [expr {$y+0.1}] [expr {$cx+0.2}] [expr {$y+$l-0.1}]
        }
    }
    set yb [dict get $track_y $bottom]
    rect m3 [expr {$x-0.14}] [expr {$y+$l}] [expr {$x+0.46}] [expr {$yb+0.2}]
    via_m2_m3 [expr {$x+0.16}] $yb
    set yt [dict get $track_y $top]
    rect m4 [expr {$xr-0.6}] [expr {$y+$l-0.2}] [expr {$xr-0.1}] [expr {$yt+0.22}]
    via_m3_m4 [expr {$xr-0.35}] $yt
    via_m2_m3 [expr {$xr-0.35}] $yt
    return $xr
}

# MIM units in a row by pattern, one letter a unit, on one metal3 bottom
# plate; nets maps each letter to its top plate's net, and each top plate goes
# up to its track on metal4 by a finger of its own
proc mim_pattern {x y w l pattern nets bottom track_y} {
    set gap 1.0
    set n [string length $pattern]
    set xr [expr {$x + $n*$w + ($n-1)*$gap}]
    rect m3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$xr+0.14}] [expr {$y+$l+0.14}]
    set fingers {}
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x + $i*($w+$gap)}]
        mim $cx $y $w $l
        set net [dict get $nets [string index $pattern $i]]
        set fx [expr {$cx + $w/2.0}]
        set yt [dict get $track_y $net]
        rect m4 [expr {$fx-0.25}] [expr {$y+$l-0.2}] [expr {$fx+0.25}] [expr {$yt+0.22}]
        via_m3_m4 $fx $yt
        via_m2_m3 $fx $yt
        lappend fingers [list $net $fx cap]
    }
    set yb [dict get $track_y $bottom]
    rect m3 [expr {$x-0.14}] [expr {$y+$l}] [expr {$x+0.46}] [expr {$yb+0.2}]
    via_m2_m3 [expr {$x+0.16}] $yb
    lappend fingers [list $bottom [expr {$x+0.16}] cap]
    return $fingers
}

# substrate or well tap stripe, li and metal1 on top
proc tap {kind x0 y0 x1 y1} {
    set tap_type  [dict get {p psubdiff n nsubdiff} $kind]
    set cont_type [dict get {p psc n nsc} $kind]
    rect $tap_type $x0 $y0 $x1 $y1
    rect $cont_type [expr {$x0+0.12}] [expr {$y0+0.12}] [expr {$x1-0.12}] [expr {$y1-0.12}]
    rect li [expr {$x0+0.04}] [expr {$y0+0.04}] [expr {$x1-0.04}] [expr {$y1-0.04}]
    rect mcon [expr {$x0+0.12}] [expr {$y0+0.12}] [expr {$x1-0.12}] [expr {$y1-0.12}]
    rect m1 [expr {$x0+0.06}] [expr {$y0+0.06}] [expr {$x1-0.06}] [expr {$y1-0.06}]
}

# four tap stripes around a box
proc guard_ring {kind x0 y0 x1 y1 width} {
    tap $kind $x0 $y0 $x1 [expr {$y0+$width}]
    tap $kind $x0 [expr {$y1-$width}] $x1 $y1
    tap $kind $x0 $y0 [expr {$x0+$width}] $y1
    tap $kind [expr {$x1-$width}] $y0 $x1 $y1
}

proc finish {cell} {
    paint_cuts
    select top cell
    save $cell
    gds write $cell.gds
}

# ----------------------------------------------------------------------------
# one-row cells
# ----------------------------------------------------------------------------

# Devices stand in one row, each on a diffusion of its own, bottoms aligned at
# y = 0, in segments of one well: p-substrate for NMOS, an n-well for PMOS of
# one body net. Every source, drain and gate comes down on metal1 to a metal2
# track of its net in the channel below the row; tracks lists the nets from
# the top down. A device is {kind w l nf drain gate source body}; a matched
# group is {group kind w l seq gate_net body}, a finger sequence drawn as one
# diffusion. A tap strip above each segment ties its well to its body net.
# MIM rows go below the channel: {row top bottom w l n per_row} or
# {pattern letters nets bottom w l}. Returns the tracks' y, the right edge,
# the top of the taps and each track's x extent. A packed channel passes its
# own track heights in track_y, several nets to a height.
set track_pitch 0.6
proc row_cell {devices tracks {caps {}} {track_y {}}} {
    global track_pitch
    if {![dict size $track_y]} {
        set k 0
        foreach net $tracks {
            dict set track_y $net [expr {-1.3 - $track_pitch*$k}]
            incr k
        }
    }
    set x 1.45
    set wmax 0
    set stripes {}
    set segments {}
    set well ""
    foreach dev $devices {
        if {[lindex $dev 0] eq "group"} {
            lassign $dev - kind w l seq gate_net body
        } else {
            lassign $dev kind w l nf drain gate source body
            set seq [list $source]
            for {set i 0} {$i < $nf} {incr i} {
                lappend seq $gate [expr {$i % 2 ? $source : $drain}]
            }
            set w [expr {double($w) / $nf}]
            set gate_net $gate
        }
        set this_well [expr {[string match p* $kind] ? "n $body" : "p $body"}]
        if {$this_well ne $well} {
            if {$well ne ""} { set x [expr {$x + 2.8}] }
            lappend segments [list $this_well [expr {$x - 0.6}] 0]
            set well $this_well
        }
        set ends [dict create]
        foreach net $seq {
            if {$net ne "-"} { dict set ends $net [expr {[dict get $track_y $net] - 0.16}] }
        }
        lassign [mos_row $kind $x 0 $w $l $seq $ends ""] diff_x gate_x xend
        set wmax [expr {max($wmax, $w)}]
        foreach cx $diff_x {net} [lmap {a b} $seq {set a}] {
            if {$net ne "-"} { lappend stripes [list $net $cx] }
        }

        # gate bus out to the left of the diffusion
        set gx [expr {$x - 0.45}]
        rect li [expr {$gx-0.085}] -0.42 [lindex $gate_x 0] -0.25
        via_li_m1 $gx -0.335
        rect m1 [expr {$gx-0.115}] [expr {[dict get $track_y $gate_net] - 0.16}] [expr {$gx+0.115}] -0.3
        lappend stripes [list $gate_net $gx]
        lset segments end 2 [expr {$xend + 0.6}]
        set x [expr {$xend + 1.25}]
    }

    # taps and wells, each with a stripe down to its body track at its right end
    set ty0 [expr {$wmax + 0.9}]
    set ty1 [expr {$ty0 + 0.41}]
    set xmax 0
    foreach segment $segments {
        lassign $segment type_body x0 x1
        lassign $type_body type body
        tap $type [expr {$x0-0.3}] $ty0 [expr {$x1+0.6}] $ty1
        if {$type eq "n"} {
            rect nwell [expr {$x0-0.5}] -0.6 [expr {$x1+0.8}] [expr {$ty1+0.2}]
        }
        rect m1 [expr {$x1+0.25}] [expr {[dict get $track_y $body] - 0.16}] [expr {$x1+0.54}] $ty1
        lappend stripes [list $body [expr {$x1+0.395}]]
        set xmax [expr {max($xmax, $x1 + 1.0)}]
    }

    # MIM rows below the channel
    set y [expr {-1.3 - $track_pitch*[llength $tracks] - 2.0}]
    foreach cap $caps {
        if {[lindex $cap 0] eq "pattern"} {
            lassign $cap - letters nets bottom w l
            set y [expr {$y - $l}]
            lappend stripes {*}[mim_pattern 1.0 $y $w $l $letters $nets $bottom $track_y]
            set y [expr {$y - 2.0}]
            continue
        }
        lassign $cap - top bottom w l n per_row
        while {$n > 0} {
            set y [expr {$y - $l}]
            set xr [mim_row 1.0 $y $w $l [expr {min($n, $per_row)}] $top $bottom $track_y]
            lappend stripes [list $top [expr {$xr-0.35}] cap] [list $bottom 1.16 cap]
            set y [expr {$y - 2.0}]
            set n [expr {$n - $per_row}]
        }
    }

    # tracks and their vias
    set track_x [dict create]
    foreach net $tracks {
        set y [dict get $track_y $net]
        set xs {}
        foreach stripe $stripes {
            lassign $stripe stripe_net sx kind
            if {$stripe_net ne $net} continue
            lappend xs $sx
            if {$kind ne "cap"} { via_m1_m2 $sx $y }
        }
        if {![llength $xs]} continue
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0]-0.2}] [expr {$y-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$y+0.2}]
        dict set track_x $net [list [expr {[lindex $xs 0]-0.2}] [expr {[lindex $xs end]+0.2}]]
        set xmax [expr {max($xmax, [lindex $xs end] + 0.6)}]
    }
    return [list $track_y $xmax $ty1 $track_x]
}

# ----------------------------------------------------------------------------
# ad_dropper
# ----------------------------------------------------------------------------

# One row for each stage of the reference stack, whose par parallel fingers sit
# in the middle of the row between dropper fingers, pairs pairs of them on each
# side. Stage k joins node k (above its row) to node k + 1 (below it), so the
# rows stack the stages and neighbouring rows share a node bus; node 0 is RD,
# fed by the driver's rail, and the last node is S. Every unit is the same
# finger, so the reference sees the dropper's own surroundings.
proc draw_ad_dropper {} {
    global dropper_stages dropper_par dropper_pairs dropper_w dropper_l sd_len
    file delete -force ad_dropper.mag
    load ad_dropper
    set w $dropper_w
    set l $dropper_l
    set pitch [expr {$w + 3.2}]
    set finger [expr {$sd_len + $l}]
    set x_left 0.0
    set x_mid [expr {$x_left + 2*$dropper_pairs*$finger + $sd_len + 1.2}]
    set x_right [expr {$x_mid + $dropper_par*$finger + $sd_len + 1.2}]
    set x_end [expr {$x_right + 2*$dropper_pairs*$finger + $sd_len}]
    set side_seq {S}
    for {set i 0} {$i < $dropper_pairs} {incr i} { lappend side_seq G D G S }

    for {set r 0} {$r < $dropper_stages} {incr r} {
        set y0 [expr {-$r * $pitch}]
        set y1 [expr {$y0 + $w}]
        set y_d [expr {$y1 + 1.0}]
        set y_n [expr {$y1 + 1.6}]
        set y_s [expr {$y0 - 1.0}]
        set y_next [expr {$y0 - 1.6}]
        set a [expr {$r == 0 ? "RD" : "n$r"}]
        set b [expr {$r == $dropper_stages - 1 ? "S" : "n[expr {$r+1}]"}]

        # dropper fingers at both sides, gates on top
        set ends [dict create D [expr {$y_d+0.16}] S [expr {$y_s-0.16}]]
        foreach x0 [list $x_left $x_right] {
            lassign [mos_row nfet $x0 $y0 $w $l $side_seq $ends G] diff_x
            foreach cx $diff_x {net} [lmap {p q} $side_seq {set p}] {
                if {$net eq "D"} { via_m1_m2 $cx $y_d } else { via_m1_m2 $cx $y_s }
            }
        }
        rect li [expr {$x_left-1.2}] [expr {$y1+0.25}] [expr {$x_end-0.3}] [expr {$y1+0.42}]
        rect m2 [expr {$x_left-0.3}] [expr {$y_d-0.2}] [expr {$x_end+1.3}] [expr {$y_d+0.2}]
        rect m2 [expr {$x_left-0.3}] [expr {$y_s-0.2}] [expr {$x_end+3.16}] [expr {$y_s+0.2}]

        # stack stage in the middle, gates below on R
        set seq [list $a]
        for {set i 0} {$i < $dropper_par} {incr i} { lappend seq R [expr {$i % 2 ? $a : $b}] }
        set y_b [expr {$b eq "S" ? $y_s : $y_next}]
        set ends [dict create $a [expr {$y_n+0.16}] $b [expr {$y_b-0.16}]]
        lassign [mos_row nfet $x_mid $y0 $w $l $seq $ends ""] diff_x
        foreach cx $diff_x {net} [lmap {p q} $seq {set p}] {
            if {$net eq $a} { via_m1_m2 $cx $y_n } else { via_m1_m2 $cx $y_b }
        }
        set x_n0 [expr {$r == 0 ? $x_left - 2.05 : $x_mid - 0.3}]
        rect m2 $x_n0 [expr {$y_n-0.2}] [expr {$x_right-0.9}] [expr {$y_n+0.2}]
        rect li [expr {$x_left-2.9}] [expr {$y0-0.42}] [expr {$x_right-1.0}] [expr {$y0-0.25}]

        # substrate taps in the gaps between the dropper and the stack
        foreach tx [list [expr {$x_mid-0.805}] [expr {$x_right-0.805}]] {
            rect psubdiff $tx [expr {$y0-0.1}] [expr {$tx+0.41}] [expr {$y1+0.1}]
            rect psc [expr {$tx+0.12}] [expr {$y0+0.02}] [expr {$tx+0.29}] [expr {$y1-0.02}]
            rect li [expr {$tx+0.12}] [expr {$y0-0.06}] [expr {$tx+0.29}] [expr {$y1+0.06}]
            rect mcon [expr {$tx+0.12}] [expr {$y0+0.02}] [expr {$tx+0.29}] [expr {$y1-0.02}]
            rect m1 [expr {$tx+0.06}] [expr {$y_s-0.16}] [expr {$tx+0.35}] [expr {$y1-0.02}]
            via_m1_m2 [expr {$tx+0.205}] $y_s
        }

        # spines at the left on metal3: G, RD from row 0 only, R further out
        via_li_m1 [expr {$x_left-1.0}] [expr {$y1+0.335}]
        via_m1_m2 [expr {$x_left-1.0}] [expr {$y1+0.335}]
        via_m2_m3 [expr {$x_left-1.0}] [expr {$y1+0.335}]
        via_li_m1 [expr {$x_left-2.7}] [expr {$y0-0.335}]
        via_m1_m2 [expr {$x_left-2.7}] [expr {$y0-0.335}]
        via_m2_m3 [expr {$x_left-2.7}] [expr {$y0-0.335}]
        if {$r == 0} { via_m2_m3 [expr {$x_left-1.85}] $y_n }

        # D buses to the D spine, S buses to the guard ring
        via_m2_m3 [expr {$x_end+1.0}] $y_d
        via_m1_m2 [expr {$x_end+2.995}] $y_s
    }
    set y_top [expr {$dropper_w + 1.6 + 0.6}]
    set y_bot [expr {-($dropper_stages-1)*$pitch - 1.0 - 0.6}]
    rect m3 [expr {$x_left-1.2}] $y_bot [expr {$x_left-0.8}] [expr {$y_top+0.8}]
    rect m3 [expr {$x_left-2.9}] $y_bot [expr {$x_left-2.5}] [expr {$y_top+0.8}]
    rect m3 [expr {$x_left-2.05}] [expr {$y_top-0.8}] [expr {$x_left-1.65}] [expr {$y_top+0.8}]
    rect m3 [expr {$x_end+0.8}] $y_bot [expr {$x_end+1.2}] [expr {$y_top+0.8}]

    # guard ring on S around the array
    guard_ring p [expr {$x_left-3.8}] [expr {$y_bot-1.0}] [expr {$x_end+3.2}] [expr {$y_top+1.7}] 0.41

    pin D m3 [expr {$x_end+0.8}] [expr {$y_top+0.3}] [expr {$x_end+1.2}] [expr {$y_top+0.8}]
    pin G m3 [expr {$x_left-1.2}] [expr {$y_top+0.3}] [expr {$x_left-0.8}] [expr {$y_top+0.8}]
    pin R m3 [expr {$x_left-2.9}] [expr {$y_top+0.3}] [expr {$x_left-2.5}] [expr {$y_top+0.8}]
    pin RD m3 [expr {$x_left-2.05}] [expr {$y_top+0.3}] [expr {$x_left-1.65}] [expr {$y_top+0.8}]
    pin S m1 [expr {$x_left-3.74}] [expr {$y_bot-0.94}] [expr {$x_end+3.14}] [expr {$y_bot-0.65}]
    finish ad_dropper
}

# ----------------------------------------------------------------------------
# ad_driver
# ----------------------------------------------------------------------------

proc draw_ad_driver {} {
    file delete -force ad_driver.mag
    load ad_driver

    # The rail at the left: both IBN copies on one diffusion, then the PMOS
    # mirror with MP6 and MPB between the two halves of MP7, MRL in a well
    # of its own on B, and MB beside MF at MF's finger width. Then the gate
    # logic with the NAND's PMOS and NMOS side by side across one well break,
    # so FIRE, onb and on stay short, and the transmission gate last, so G
    # ends at the right edge.
    set devices {
        {group   nfet 4.4 14 {pb IBN - IBN VSS IBN - IBN VGD} IBN VSS}
        {group   pfet 8   8  {RD pb VDD pb RD pb VDD} pb VDD}
        {pfet    8    8    1 pb    pb    VDD  VDD}
        {pfet    2    8    1 B     pb    VDD  VDD}
        {group   pfet 8   8  {VDD pb RD pb VDD pb RD} pb VDD}
        {pfet    0.42 1    1 B     VSS   RD   B}
        {nfetlvt 6    0.5  1 B     B     VGD  VSS}
        {nfetlvt 18   0.5  3 VDD   RD    VGD  VSS}
        {pfet    1    0.15 1 tripb TRIP  VDD  VDD}
        {pfet    3    0.15 1 onb   tripb VDD  VDD}
        {pfet    12   0.15 2 on    onb   VDD  VDD}
        {pfet    3    0.15 1 onb   FIRE  VDD  VDD}
        {nfet    5    0.15 1 onb   FIRE  nand VSS}
        {nfet    5    0.15 1 nand  tripb VSS  VSS}
        {nfet    0.5  0.15 1 tripb TRIP  VSS  VSS}
        {nfet    5    0.15 1 on    onb   VSS  VSS}
        {nfet    4    0.15 1 on    TRIP  VSS  VSS}
        {nfet    4    0.15 1 G     TRIP  VSS  VSS}
        {nfet    4    0.15 1 G     onb   VSS  VSS}
        {nfetlvt 24   0.15 4 G     on    VGD  VSS}
        {pfetlvt 24   0.35 4 VGD   onb   G    VDD}
    }
    set tracks {VDD TRIP FIRE tripb nand onb on G VGD RD B pb IBN VSS}
    set caps {{row VGD VSS 30 30 10 5}}
    lassign [row_cell $devices $tracks $caps] track_y xmax ytop track_x

    # supplies and VGD along the whole cell, the signal pins on their tracks
    foreach net {VDD VSS VGD} {
        set y [dict get $track_y $net]
        rect m2 0 [expr {$y-0.2}] $xmax [expr {$y+0.2}]
        pin $net m2 $xmax [expr {$y-0.2}] [expr {$xmax+0.5}] [expr {$y+0.2}]
    }
    foreach net {FIRE TRIP IBN G RD} {
        set y [dict get $track_y $net]
        lassign [dict get $track_x $net] x0 x1
        pin $net m2 $x0 [expr {$y-0.2}] [expr {$x0+0.5}] [expr {$y+0.2}]
    }
    finish ad_driver

    # right edge of the MIM bank's metal3, for the replica
    lassign [lindex $caps 0] - - - w - - per_row
    set mim_right [expr {1.0 + $per_row*($w + 1.0) - 1.0 + 0.14}]
    return [list $track_y $track_x $mim_right]
}

# ----------------------------------------------------------------------------
# ad_replica
# ----------------------------------------------------------------------------

# x span of each device that row_cell places, with its nets, for wiring
# that joins the row from outside: the gate bus at the left to the end of
# the diffusion
proc row_spans {devices} {
    global sd_len
    set x 1.45
    set well ""
    set spans {}
    foreach dev $devices {
        if {[lindex $dev 0] eq "group"} {
            lassign $dev - kind w l seq gate body
            set nf [expr {([llength $seq] - 1) / 2}]
            set nets [lsort -unique [concat $seq [list $gate]]]
        } else {
            lassign $dev kind w l nf drain gate source body
            set nets [list $drain $gate $source]
        }
        set this_well [expr {[string match p* $kind] ? "n $body" : "p $body"}]
        if {$this_well ne $well} {
            if {$well ne ""} { set x [expr {$x + 2.8}] }
            set well $this_well
        }
        set xend [expr {$x + ($nf+1)*$sd_len + $nf*$l}]
        lappend spans [list [expr {$x - 0.6}] [expr {$xend + 0.2}] $nets]
        set x [expr {$xend + 1.25}]
    }
    return $spans
}


# Starved discharge and output inverters in one row, each stage's PMOS and
# NMOS in neighbouring segments so that x and net19 stay short. C2 and C3
# are nfet gates beside the devices that drive them.
proc draw_replica_delay {} {
    file delete -force replica_delay.mag
    load replica_delay
    set units {VSS}
    for {set i 0} {$i < 4} {incr i} { lappend units grep x grep VSS }
    set devices [list \
        {pfet    2    0.15 1 net18 x     VDD  VDD} \
        {pfet    2    0.15 1 x     FIRE  VDD  VDD} \
        [list group nfet 0.42 0.35 $units grep VSS] \
        {nfet    0.8  0.8  1 VSS   x     VSS  VSS} \
        {nfet    1    0.15 1 net18 x     VSS  VSS} \
        {nfet    0.84 1    1 net19 net18 VSS  VSS} \
        {nfet    2.15 2.15 1 VSS   net19 VSS  VSS} \
        {pfet    1    0.15 1 net19 net18 VDD  VDD} \
        {pfet    2    0.15 1 REP   net19 VDD  VDD} \
        {nfet    1    0.15 1 REP   net19 VSS  VSS} \
    ]
    set tracks {VDD FIRE grep x net18 net19 REP VSS}
    lassign [row_cell $devices $tracks] track_y xmax ytop
    set places [row_spans $devices]

    paint_cuts
    save replica_delay
    return [list $track_y $xmax $ytop $places]
}

# bounding box of the edit cell
proc cell_box {} {
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# place a drawn cell with its origin at (x, y) and flatten it into the edit cell
proc place_flat {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    flatten -doinplace
    select clear
}

# m3 wire from (x, y0) to (x, y1), with a via down to metal2 at each y in vias
proc m3_drop {x y0 y1 vias} {
    rect m3 [expr {$x-0.2}] [expr {min($y0,$y1)-0.2}] [expr {$x+0.2}] [expr {max($y0,$y1)+0.2}]
    foreach y $vias { via_m2_m3 $x $y }
}

# The driver copy and the dummy dropper with its reference stack are the
# drawn ad_driver and ad_dropper themselves, drawn in a scratch folder and
# flattened in, so their delays and loads follow those cells. The driver's
# TRIP track is tied to VSS, its G track is grep, its VGD track is vgdr and
# its RD track is rdr; the dropper's D is VDD, G is grep, R is vgdr, RD is rdr
# and S is VSS.
proc draw_ad_replica {} {
    global dropper_stages dropper_pairs dropper_par dropper_w dropper_l sd_len
    # copies are drawn in a folder of their own, so their .mag and GDS files
    # never replace the drawn cells' own
    set here [pwd]
    file mkdir replica_parts
    cd replica_parts
    lassign [draw_ad_driver] driver_y driver_x mim_right
    set driver_right [lindex [cell_box] 2]
    draw_ad_dropper
    lassign [cell_box] - - - dropper_top
    lassign [draw_replica_delay] delay_y - delay_top places
    cd $here

    file delete -force ad_replica.mag
    load ad_replica

    set pin_x0 [expr {$driver_right - 0.5}]

    # dropper array right of the driver's MIM bank and under its channel,
    # near the transmission gate, delay row under the dropper
    set finger [expr {$sd_len + $dropper_l}]
    set x_end [expr {4*$dropper_pairs*$finger + $dropper_par*$finger + 3*$sd_len + 2.4}]
    set y_top [expr {$dropper_w + 1.6 + 0.6}]
    set y_bot [expr {-($dropper_stages-1)*($dropper_w + 3.2) - 1.0 - 0.6}]
    set ax [expr {$mim_right + 5.9}]
    set ay [expr {[dict get $driver_y VSS] - 1.4 - $dropper_top}]
    set dx [expr {$mim_right + 1.9}]
    set dy [expr {$ay + $y_bot - 1.0 - 1.5 - $delay_top - 0.2}]
    place_flat ad_driver 0 0

    # the drawn driver brings FIRE, TRIP, IBN and G out at the left of their
    # tracks; the copy runs them to its right edge, where the replica joins
    foreach net {FIRE TRIP IBN G} {
        set y [dict get $driver_y $net]
        rect m2 0 [expr {$y-0.2}] $driver_right [expr {$y+0.2}]
    }
    place_flat ad_dropper $ax $ay
    place_flat replica_delay $dx $dy

    # the copies' port labels would rename the replica's nets
    box -10 -300 [expr {$driver_right + 10}] 30
    erase labels

    set x_r [expr {$ax - 2.7}]
    set x_g [expr {$ax - 1.0}]
    set x_d [expr {$ax + $x_end + 1.0}]
    set y_spine_top [expr {$ay + $y_top + 0.8}]
    set y_spine_bot [expr {$ay + $y_bot}]
    foreach net {VDD FIRE grep REP VSS} {
        set y_$net [expr {$dy + [dict get $delay_y $net]}]
    }

    # vgdr: dropper R spine up to the VGD track
    m3_drop $x_r $y_spine_top [dict get $driver_y VGD] [list [dict get $driver_y VGD]]

    # rdr: dropper RD spine up to the RD track, which is widened to meet it
    set x_rd [expr {$ax - 1.85}]
    set y_rd [dict get $driver_y RD]
    lassign [dict get $driver_x RD] x0 x1
    rect m2 [expr {min($x0, $x_rd-0.2)}] [expr {$y_rd-0.2}] [expr {max($x1, $x_rd+0.2)}] [expr {$y_rd+0.2}]
    m3_drop $x_rd $y_spine_top $y_rd [list $y_rd]

    # grep: dropper G spine up to the G track and down to the delay row
    set x_group [expr {$dx + [lindex $places 2 0] + 0.15}]
    m3_drop $x_g $y_spine_top [dict get $driver_y G] [list [dict get $driver_y G]]
    m3_drop $x_g $y_spine_bot $y_grep [list $y_grep]
    rect m2 [expr {$x_g-0.2}] [expr {$y_grep-0.2}] [expr {$x_group+0.2}] [expr {$y_grep+0.2}]

    # VDD: dropper D spine up to the VDD track, which spans the driver, and
    # down to the delay row
    set y_vdd_top [dict get $driver_y VDD]
    m3_drop $x_d $y_spine_top $y_vdd_top [list $y_vdd_top]
    m3_drop $x_d $y_spine_bot $y_VDD [list $y_VDD]
    rect m2 [expr {$dx+1.0}] [expr {$y_VDD-0.2}] [expr {$x_d+0.2}] [expr {$y_VDD+0.2}]

    # VSS: TRIP tied at the right end, the dropper's ring up to the VSS track
    # and down to the delay row
    set y_vss_top [dict get $driver_y VSS]
    set y_trip [dict get $driver_y TRIP]
    set x_tie [expr {$pin_x0 + 1.2}]
    rect m2 $pin_x0 [expr {$y_trip-0.2}] [expr {$x_tie+0.2}] [expr {$y_trip+0.2}]
    rect m2 $pin_x0 [expr {$y_vss_top-0.2}] [expr {$x_tie+0.2}] [expr {$y_vss_top+0.2}]
    m3_drop $x_tie $y_trip $y_vss_top [list $y_trip $y_vss_top]
    set x_s [expr {$ax + 12.0}]
    set y_ring [expr {$ay + $y_top + 1.7 - 0.205}]
    via_m1_m2 $x_s $y_ring
    m3_drop $x_s $y_ring $y_vss_top [list $y_ring $y_vss_top]
    set x_s [expr {$dx + [lindex $places 7 0] - 0.4}]
    set y_ring [expr {$ay + $y_bot - 1.0 + 0.205}]
    via_m1_m2 $x_s $y_ring
    m3_drop $x_s $y_ring $y_VSS [list $y_ring $y_VSS]

    # FIRE down the gap between the MIM bank and the dropper
    set x_f [expr {$mim_right + 1.8}]
    set x_precharge [expr {$dx + [lindex $places 1 0] + 0.15}]
    set y_fire_top [dict get $driver_y FIRE]
    m3_drop $x_f $y_fire_top $y_FIRE [list $y_fire_top $y_FIRE]
    rect m2 [expr {$x_f-0.2}] [expr {$y_FIRE-0.2}] [expr {$x_precharge+0.2}] [expr {$y_FIRE+0.2}]

    # ports
    foreach net {VDD VSS FIRE IBN} {
        set y [dict get $driver_y $net]
        pin $net m2 $pin_x0 [expr {$y-0.2}] [expr {$pin_x0+0.5}] [expr {$y+0.2}]
    }
    set x_rep [expr {$dx + [lindex $places end 1] - 0.2 - $sd_len/2.0}]
    pin REP m2 [expr {$x_rep-0.2}] [expr {$y_REP-0.2}] [expr {$x_rep+0.2}] [expr {$y_REP+0.2}]
    finish ad_replica
}

# ----------------------------------------------------------------------------
# ad_timer
# ----------------------------------------------------------------------------

# MIM units of one net each on a bottom plate of their own, placed side by
# side from x along one top edge; each entry is {top bottom w l}
proc mim_singles {x y_top entries track_y} {
    set fingers {}
    foreach entry $entries {
        lassign $entry top bottom w l
        set xr [mim_row $x [expr {$y_top - $l}] $w $l 1 $top $bottom $track_y]
        lappend fingers [list $top [expr {$xr-0.35}]] [list $bottom [expr {$x+0.16}]]
        set x [expr {$xr + 3.0}]
    }
    return [list $fingers $x]
}


# x of every metal1 stripe that row_cell brings down to a track, as
# {net x}: contacted diffusions, gate buses and the body stripe at the right
# end of each well segment
proc row_stripes {devices} {
    global sd_len
    set x 1.45
    set well ""
    set body ""
    set xend 0
    set stripes {}
    foreach dev $devices {
        if {[lindex $dev 0] eq "group"} {
            lassign $dev - kind w l seq gate_net this_body
        } else {
            lassign $dev kind w l nf drain gate_net source this_body
            set seq [list $source]
            for {set i 0} {$i < $nf} {incr i} {
                lappend seq $gate_net [expr {$i % 2 ? $source : $drain}]
            }
        }
        set this_well [expr {[string match p* $kind] ? "n $this_body" : "p $this_body"}]
        if {$this_well ne $well} {
            if {$well ne ""} {
                lappend stripes [list $body [expr {$xend + 0.6 + 0.395}]]
                set x [expr {$x + 2.8}]
            }
            set well $this_well
            set body $this_body
        }
        set n [expr {([llength $seq] - 1) / 2}]
        for {set i 0} {$i <= $n} {incr i} {
            set net [lindex $seq [expr {2*$i}]]
            if {$net ne "-"} {
                lappend stripes [list $net [expr {$x + $sd_len/2.0 + $i*($sd_len + $l)}]]
            }
        }
        lappend stripes [list $gate_net [expr {$x - 0.45}]]
        set xend [expr {$x + ($n+1)*$sd_len + $n*$l}]
        set x [expr {$xend + 1.25}]
    }
    lappend stripes [list $body [expr {$xend + 0.6 + 0.395}]]
    return $stripes
}

# extents with net's x extent widened to cover x0 to x1
proc widen {extents net x0 x1} {
    if {[dict exists $extents $net]} {
        lassign [dict get $extents $net] a b
        set x0 [expr {min($a, $x0)}]
        set x1 [expr {max($b, $x1)}]
    }
    dict set extents $net [list $x0 $x1]
    return $extents
}

# Track heights for a packed channel. Each net in order takes the highest
# track whose nets leave a gap around its x extent (extents holds {x0 x1}
# for each net), so a short net runs near the devices; the nets in fixed
# then take a track each below. Returns the heights and the track count.
proc pack_tracks {extents order fixed pitch gap} {
    set rows {}
    set track_y [dict create]
    foreach net $order {
        lassign [dict get $extents $net] x0 x1
        set r 0
        foreach row $rows {
            set free 1
            foreach span $row {
                lassign $span a b
                if {$x0 < $b + $gap && $x1 > $a - $gap} { set free 0; break }
            }
            if {$free} break
            incr r
        }
        if {$r == [llength $rows]} { lappend rows {} }
        lset rows $r [concat [lindex $rows $r] [list [list $x0 $x1]]]
        dict set track_y $net [expr {-1.3 - $pitch*$r}]
    }
    set r [llength $rows]
    foreach net $fixed {
        dict set track_y $net [expr {-1.3 - $pitch*$r}]
        incr r
    }
    return [list $track_y $r]
}

# Left to right: the set stack and latch, the comparator, the switched
# sources, their steering switches, the input logic and the maximum on-time
# ramp, so that every fast net stays short. The sources and their switches
# stand as interleaved groups and the comparator's pair and mirrors as
# centre-symmetric groups. C1 and C2 share one common-centroid row of MIM
# units under the pair and the switches, with a dummy at each end whose
# plates both sit on VSS.
proc draw_ad_timer {} {
    global track_pitch
    file delete -force ad_timer.mag
    load ad_timer
    set devices {
        {nfet 1.5  0.15 1 QB    MAX   QN   VSS}
        {nfet 0.42 0.15 1 QB    TRIP  QN   VSS}
        {nfet 4    0.15 1 QN    FIRE  VSS  VSS}
        {nfet 3    0.15 1 SN    MIDD  QN   VSS}
        {nfet 3    0.15 1 QB    CMP   SN   VSS}
        {nfet 1.5  0.15 1 TRIP  QB    VSS  VSS}
        {pfet 3    0.15 1 TRIP  QB    VDD  VDD}
        {pfet 0.42 0.15 1 QB    TRIP  VDD  VDD}
        {pfet 0.84 0.15 1 QB    FIRE  VDD  VDD}
        {pfet 4    0.15 1 CMP   X     VDD  VDD}
        {pfet 0.42 0.15 1 X     FIRE  VDD  VDD}
        {pfet 5.2  0.15 1 X     PD    VDD  VDD}
        {pfet 4    0.15 1 PD    PD    VDD  VDD}
        {nfet 0.84 0.15 1 CMP   X     VSS  VSS}
        {nfet 8    0.3  2 X     DA    VSS  VSS}
        {nfet 4    0.3  1 DA    DA    VSS  VSS}
        {nfet 4    0.3  1 DB    DB    VSS  VSS}
        {nfet 8    0.3  2 PD    DB    VSS  VSS}
        {pfet 4    0.15 1 TAIL  FIREB VDD  VDD}
        {pfet 6    0.3  1 DA    C1    TAIL TAIL}
        {pfet 6    0.3  1 DB    C2    TAIL TAIL}
        {pfet 6    0.3  1 DB    C2    TAIL TAIL}
        {pfet 6    0.3  1 DA    C1    TAIL TAIL}
        {pfet 5.5   1   1 Y1    IBP   S1   VDD}
        {pfet 5.95  1   1 Y2    IBP   S2   VDD}
        {pfet 5.95  1   1 Y2    IBP   S2   VDD}
        {pfet 5.5   1   1 Y1    IBP   S1   VDD}
        {pfet 5.5   1   1 Y1    IBP   S1   VDD}
        {pfet 5.95  1   1 Y2    IBP   S2   VDD}
        {pfet 5.95  1   1 Y2    IBP   S2   VDD}
        {pfet 5.5   1   1 Y1    IBP   S1   VDD}
        {pfet 4    0.15 1 S1    FIREB VDD  VDD}
        {pfet 4    0.15 1 S2    FIREB VDD  VDD}
        {pfet 4    0.15 1 S2    FIREB VDD  VDD}
        {pfet 4    0.15 1 S1    FIREB VDD  VDD}
        {nfet 0.84 0.15 1 C1    FIREB VSS  VSS}
        {nfet 0.84 0.15 1 C1    REPB  VSS  VSS}
        {nfet 2    0.15 1 Y1    K1    C1   VSS}
        {nfet 2    0.15 1 Y1    J1    VSS  VSS}
        {nfet 2    0.15 1 Y2    J2    VSS  VSS}
        {nfet 2    0.15 1 Y2    K2    C2   VSS}
        {nfet 1    0.15 1 C2    K1    C2   VSS}
        {nfet 0.84 0.15 1 C2    MIDB  VSS  VSS}
        {nfet 0.84 0.15 1 C2    FIREB VSS  VSS}
        {nfet 1.26 0.15 1 J1    K1    VSS  VSS}
        {nfet 1.26 0.15 1 J2    K2    VSS  VSS}
        {nfet 1.26 0.15 1 K1    REPB  VSS  VSS}
        {nfet 1.26 0.15 1 K1    MID   VSS  VSS}
        {nfet 1.26 0.15 1 K2    MIDB  VSS  VSS}
        {nfet 1.26 0.15 1 K2    FIREB VSS  VSS}
        {nfet 0.42 0.15 1 MIDD  MIDB  VSS  VSS}
        {nfet 1    0.15 1 MIDB  MID   VSS  VSS}
        {nfet 1.5  0.15 1 REPB  REP   VSS  VSS}
        {nfet 1.5  0.15 1 FIREB FIRE  VSS  VSS}
        {pfet 3    0.15 1 FIREB FIRE  VDD  VDD}
        {pfet 3    0.15 1 REPB  REP   VDD  VDD}
        {pfet 2    0.15 1 MIDB  MID   VDD  VDD}
        {pfet 0.84 0.15 1 MIDD  MIDB  VDD  VDD}
        {pfet 5    0.15 1 k1_p  REPB  VDD  VDD}
        {pfet 5    0.15 1 K1    MID   k1_p VDD}
        {pfet 5    0.15 1 k2_p  MIDB  VDD  VDD}
        {pfet 5    0.15 1 K2    FIREB k2_p VDD}
        {pfet 2.5  0.15 1 J1    K1    VDD  VDD}
        {pfet 2.5  0.15 1 J2    K2    VDD  VDD}
        {pfet 0.42 0.15 1 S3    FIREB VDD  VDD}
        {pfet 5    1    1 RAMP  IBP   S3   VDD}
        {pfet 2    1    1 MAXB  IBP   VDD  VDD}
        {pfet 1.5  0.15 1 MAX   MAXB  VDD  VDD}
        {nfet 0.42 0.15 1 MAX   MAXB  VSS  VSS}
        {nfet 0.84 1    1 MAXB  RAMP  VSS  VSS}
        {nfet 0.42 0.15 1 RAMP  REPB  VSS  VSS}
        {nfet 0.42 0.15 1 RAMP  FIREB VSS  VSS}
    }

    # Packed channel: the comparator's, latch's and steering nets take the
    # tracks nearest the devices. C1 and C2 float once their ramps stop, so
    # their tracks run last, each between quiet rails.
    set order {X PD DA DB CMP QB QN SN TRIP REP REPB K1 K2 J1 J2 MIDB MIDD TAIL
               MAXB RAMP MAX FIREB k1_p k2_p S3 S1 S2 Y1 Y2 FIRE MID IBN IBP}
    set fixed {VDD C1 VSS C2}
    set spans [row_spans $devices]

    # capacitor places: the C1 and C2 row centred under the devices on those
    # nets, the bias capacitors beside it, the ramp's unit under the ramp
    set x_lo 1e9
    set x_hi 0
    foreach span $spans {
        lassign $span x0 x1 nets
        if {[lsearch $nets C1] >= 0 || [lsearch $nets C2] >= 0} {
            set x_lo [expr {min($x_lo, $x0)}]
            set x_hi [expr {max($x_hi, $x1)}]
        }
        if {[lsearch $nets RAMP] >= 0} { set x_ramp $x0 }
    }
    set width [expr {10*4.8 + 9*1.0}]
    set x_pattern [expr {($x_lo + $x_hi - $width)/2.0}]
    set x_ck [expr {$x_pattern + $width + 3.0}]
    set x_cb [expr {$x_ck + 4.8 + 3.0}]
    set c3 4.8
    set x_c3 [expr {max($x_cb + 22 + 3.0, $x_ramp - $c3)}]
    set vias {}
    foreach letter [split DABBAABBAD ""] k {0 1 2 3 4 5 6 7 8 9} {
        set net [dict get {A C1 B C2 D VSS} $letter]
        lappend vias [list $net [expr {$x_pattern + $k*5.8 + 2.4}]]
    }
    lappend vias [list VSS [expr {$x_pattern + 0.16}]] \
        [list IBP [expr {$x_ck + 4.8 - 0.35}]] [list FIREB [expr {$x_ck + 0.16}]] \
        [list IBP [expr {$x_cb + 22 - 0.35}]] [list VDD [expr {$x_cb + 0.16}]] \
        [list RAMP [expr {$x_c3 + $c3 - 0.35}]] [list VSS [expr {$x_c3 + 0.16}]]

    # x extent of each track: its stripes, its capacitor vias with the run to
    # the nearest device, the C1 stub, and the ports' runs to the cell's edges
    set extents [dict create]
    foreach stripe [row_stripes $devices] {
        lassign $stripe net x
        set extents [widen $extents $net [expr {$x-0.2}] [expr {$x+0.2}]]
    }
    foreach via $vias {
        lassign $via net fx
        set best ""
        foreach span $spans {
            lassign $span x0 x1 nets
            if {[lsearch $nets $net] < 0} continue
            set d [expr {min(abs($x0 - $fx), abs($x1 - $fx))}]
            if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $x0 $x1] }
        }
        lassign $best - x0 x1
        set extents [widen $extents $net [expr {min($fx, $x0) - 0.25}] [expr {max($fx, $x1) + 0.25}]]
    }
    set stub 53.0
    set stub_right 178.0
    set c1_right [lindex [dict get $extents C1] 1]
    set extents [widen $extents C1 [expr {$x_lo - $stub}] $stub_right]
    set extents [widen $extents TRIP -0.2 -0.2]
    foreach net {FIRE REP MID IBN IBP} {
        set extents [widen $extents $net 1e6 1e6]
    }

    set pitch $track_pitch
    set track_pitch 0.8
    lassign [pack_tracks $extents $order $fixed $track_pitch 0.8] track_y count
    lassign [row_cell $devices [concat $order $fixed] {} $track_y] - xmax ytop

    set y_top [expr {-1.3 - $track_pitch*$count - 2.0}]
    set fingers [mim_pattern $x_pattern [expr {$y_top - 4.8}] 4.8 4.8 DABBAABBAD \
        {A C1 B C2 D VSS} VSS $track_y]
    lassign [mim_singles $x_ck $y_top {{IBP FIREB 4.8 4.8} {IBP VDD 22 22}} $track_y] more x
    lappend fingers {*}$more
    lassign [mim_singles $x_c3 $y_top [list [list RAMP VSS $c3 $c3]] $track_y] more x
    lappend fingers {*}$more
    set xmax [expr {max($xmax, $x)}]

    # each cap's track runs from its via to the nearest device on its net
    foreach finger $fingers {
        lassign $finger net fx
        set best ""
        foreach span $spans {
            lassign $span x0 x1 nets
            if {[lsearch $nets $net] < 0} continue
            set d [expr {min(abs($x0 - $fx), abs($x1 - $fx))}]
            if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $x0 $x1] }
        }
        set y [dict get $track_y $net]
        lassign $best - x0 x1
        rect m2 [expr {min($fx, $x0) - 0.2}] [expr {$y-0.2}] [expr {max($fx, $x1)}] [expr {$y+0.2}]
    }

    # C2 ramps slower than C1 in the drawing, from loads the extraction puts
    # on its devices rather than its wiring. A wide stub on C1's track, on its
    # free ends between the rails, evens the two ramps; its length and width
    # set the landing at 30 pF against 15 pF in the whole circuit.
    set y [dict get $track_y C1]
    set half 0.4
    rect m2 [expr {$x_lo - $stub}] [expr {$y-$half}] [expr {$x_lo + 0.2}] [expr {$y+$half}]
    rect m2 [expr {$c1_right - 1.0}] [expr {$y-$half}] $stub_right [expr {$y+$half}]

    # ports at the nearer end of their devices, the rails across
    foreach net {VDD VSS FIRE REP MID TRIP IBN IBP} {
        set y [dict get $track_y $net]
        set first $xmax
        set last 0.8
        foreach span $spans {
            if {[lsearch [lindex $span 2] $net] >= 0} {
                set first [expr {min($first, [lindex $span 1])}]
                set last [expr {max($last, [lindex $span 0])}]
            }
        }
        if {$net in {VDD VSS}} {
            rect m2 0.8 [expr {$y-0.2}] $xmax [expr {$y+0.2}]
            pin $net m2 $xmax [expr {$y-0.2}] [expr {$xmax+0.5}] [expr {$y+0.2}]
        } elseif {$net eq "TRIP"} {
            rect m2 0.3 [expr {$y-0.2}] $first [expr {$y+0.2}]
            pin $net m2 -0.2 [expr {$y-0.2}] 0.3 [expr {$y+0.2}]
        } else {
            if {$last == 0.8} { set last [expr {$xmax - 1.0}] }
            rect m2 $last [expr {$y-0.2}] $xmax [expr {$y+0.2}]
            pin $net m2 $xmax [expr {$y-0.2}] [expr {$xmax+0.5}] [expr {$y+0.2}]
        }
    }
    # C1 and C2 named in the merged extraction, for the block testbench's probes
    foreach net {C1 C2} {
        set y [dict get $track_y $net]
        lassign [dict get $extents $net] x0
        box [expr {$x0 + 0.1}] [expr {$y-0.2}] [expr {$x0 + 0.5}] [expr {$y+0.2}]
        label $net FreeSans 0.1 0 0 0 c m2
    }
    set track_pitch $pitch
    finish ad_timer
}

# ----------------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------------

set dropper_stages 16
set dropper_par    16
set dropper_pairs  4
set dropper_w      0.42
set dropper_l      0.35
foreach cell [split $env(CELLS) " "] {
    if {[catch {draw_$cell} message]} {
        puts "draw.tcl: $cell failed: $message"
        exit 1
    }
}
quit -noprompt
