# rgc_cells.tcl: drawing procedures of the RGC core and its cells rgc_input and fb_amp,
# sourced by rgc_core.tcl (the core alone) and rgc_pair.tcl (two cores side by side)
#
# Floorplan of each block: one column of device rows, each row one generator instance (or
# one half of a split device), and a channel of vertical metal3 tracks on its left, one track
# a net. Every terminal leaves its row as a horizontal metal2 stub to its net's track. Wells
# by rows inside one deep n-well with its n-well ring (n+ ring to vdd), a p+ ring to vss
# outside. The callers write the GDS.

snap internal

# ---------------------------------------------------------------- drawing primitives

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metal1 to metal2 via, centred, with landing pads
proc v12 {x y {h 0.26}} {
    set hh [expr {$h / 2.0}]
    r m1 [expr {$x - 0.16}] [expr {$y - $hh - 0.03}] [expr {$x + 0.16}] [expr {$y + $hh + 0.03}]
    r m2 [expr {$x - 0.16}] [expr {$y - $hh - 0.03}] [expr {$x + 0.16}] [expr {$y + $hh + 0.03}]
    r via1 [expr {$x - 0.13}] [expr {$y - $hh}] [expr {$x + 0.13}] [expr {$y + $hh}]
}

# metal2 to metal3 via
proc v23 {x y} {
    r m2 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal3 to metal4 via
proc v34 {x y} {
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------- channel of net tracks

# Tracks are 0.4 um of metal3 at 0.8 um pitch, allocated left of the column in order of use.
proc track {net} {
    global TRK
    if {![dict exists $TRK(x) $net]} {
        set x [expr {$TRK(x0) - 0.8 * [dict size $TRK(x)]}]
        dict set TRK(x) $net $x
        dict set TRK(y) $net {}
    }
    return [dict get $TRK(x) $net]
}

# metal2 stub from (x, y) left to the net's track
proc stub {net x y {h 0.34}} {
    global TRK
    set tx [track $net]
    set hh [expr {$h / 2.0}]
    r m2 [expr {$tx - 0.2}] [expr {$y - $hh}] $x [expr {$y + $hh}]
    v23 $tx $y
    dict lappend TRK(y) $net $y
}

# the tracks themselves, once every stub is known
proc draw_tracks {} {
    global TRK
    dict for {net x} $TRK(x) {
        set ys [lsort -real [dict get $TRK(y) $net]]
        # a net with no stub (a port with no device here) gets a short track at y 0 to 0.8
        if {[llength $ys] == 0} { set ys {0.2 0.6} }
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {max([lindex $ys end] + 0.2, $y1 + 0.8)}]
        r m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        set TRK(top,$net) $y2
    }
}

# ---------------------------------------------------------------- devices

# bounding box of an instance, um
proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# Places a generator device with its lower left corner at (x, y) and returns its bounding box.
proc place {name gen x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    eval magic::gencell sky130::$gen $name $params
    return [bounds $name]
}

# MOS row: the fingers' drains and sources strapped on metal2 (even diffusion strips to net
# a, odd ones to net b), both gate contact rows tied on metal1 to a spine at the left.
# type is nfet or pfet; w is the total width. Returns the row's top edge.
proc mos {name type w l nf g a b x y} {
    global ROWLEFT
    set wf [expr {double($w) / $nf}]
    set bb [place $name sky130_fd_pr__${type}_01v8 $x $y "w $wf l $l nf $nf guard 0"]
    lassign $bb x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    # finger pitch of the generator: gate plus two contact spacings, at least 0.48 (poly heads)
    set p [expr {max($l + 0.29, 0.48)}]
    set hw [expr {$wf / 2.0}]
    if {$type eq "nfet"} {set pad {0.16 0.39 0.145}} else {set pad {0.205 0.435 0.155}}
    lassign $pad g1 g2 gh
    # gate bars, top and bottom, and the spine
    set gl [expr {$cx - ($nf - 1) * $p / 2.0 - $gh}]
    set gr [expr {$cx + ($nf - 1) * $p / 2.0 + $gh}]
    set sx [expr {$cx - $nf * $p / 2.0 - 0.5}]
    r m1 [expr {$sx - 0.15}] [expr {$cy + $hw + $g1}] $gr [expr {$cy + $hw + $g2}]
    r m1 [expr {$sx - 0.15}] [expr {$cy - $hw - $g2}] $gr [expr {$cy - $hw - $g1}]
    r m1 [expr {$sx - 0.15}] [expr {$cy - $hw - $g2}] [expr {$sx + 0.15}] [expr {$cy + $hw + $g2}]
    set gy [expr {$cy + $hw + ($g1 + $g2) / 2.0}]
    v12 $sx $gy
    stub $g [expr {$sx + 0.16}] $gy
    # drain and source straps
    set hb [expr {min(1.0, $wf / 4.0 - 0.2)}]
    set ya [expr {$cy + $wf / 4.0}]
    set yb [expr {$cy - $wf / 4.0}]
    foreach {net yy par} [list $a $ya 0 $b $yb 1] {
        set xs {}
        for {set k $par} {$k <= $nf} {incr k 2} {
            set xk [expr {$cx + ($k - $nf / 2.0) * $p}]
            v12 $xk $yy [expr {$hb - 0.06}]
            lappend xs $xk
        }
        set hh [expr {$hb / 2.0 + 0.03}]
        r m2 [expr {$sx - 0.16}] [expr {$yy - $hh}] [expr {[lindex $xs end] + 0.16}] [expr {$yy + $hh}]
        stub $net [expr {$sx - 0.16}] $yy [expr {$hb + 0.06}]
    }
    return $y2
}

# ---------------------------------------------------------------- taps, wells and rings

# tap strip: diffusion, contacts, local interconnect and metal1; kind psd or nsd
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "psd"} {set c psc} else {set c nsc}
    r $kind $x1 $y1 $x2 $y2
    r $c [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    r li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    r mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    r m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# a ring of four tap strips, w wide, around the box
proc ring {kind x1 y1 x2 y2 w} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $kind $x1 [expr {$y2 - $w}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $w}] $y2
    tap $kind [expr {$x2 - $w}] $y1 $x2 $y2
}

# label on the net's track, at its top end; inner nets are labelled too, for probes
proc pin {net {port 1}} {
    global TRK
    set x [dict get $TRK(x) $net]
    set y $TRK(top,$net)
    box [expr {$x - 0.2}]um [expr {$y - 0.4}]um [expr {$x + 0.2}]um ${y}um
    label $net c m3
    if {$port} {
        port make
    }
}

# metal2 from a ring's left side at (x, y) right to the net's track
proc tie {net x y} {
    global TRK
    set tx [track $net]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.17}] [expr {$tx + 0.2}] [expr {$y + 0.17}]
    v12 $x $y
    v23 $tx $y
    dict lappend TRK(y) $net $y
}

# tap strip tied at its right end to the net's track
proc tapto {kind net x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    v12 [expr {$x2 - 0.3}] $ym
    stub $net [expr {$x2 - 0.3}] $ym
}

# Poly resistor row: the kit's vertical resistor turned to lie along x, lower left at (x, y).
# Returns its contact points {xa ya xb yb} (left, right) and its top edge. Its body sits on
# the well below, at vss.
proc res_body {name w l x y} {
    set wn [format %03.0f [expr {$w * 100}]]
    set gen [dict get {035 0p35 069 0p69 141 1p41 285 2p85 573 5p73} $wn]
    place $name sky130_fd_pr__res_high_po_$gen $x $y "w $w l $l guard 0"
    select cell $name
    rotate 90
    move to ${x}um ${y}um
    select clear
    lassign [bounds $name] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$w >= 1.4} {
        set ya [expr {$yc - $w / 2.0 + 0.35}]
        set yb [expr {$yc + $w / 2.0 - 0.35}]
    } else {
        set ya $yc
        set yb [expr {$yc + 0.9}]
        r m1 [expr {$x2 - 1.16}] $yc [expr {$x2 - 0.84}] [expr {$yb + 0.16}]
    }
    set xa [expr {$x1 + 1.0}]
    set xb [expr {$x2 - 1.0}]
    v12 $xa $ya
    v12 $xb $yb
    return [list $xa $ya $xb $yb [expr {max($y2, $yb + 0.2)}]]
}

# one resistor, ends tied to nets a (left) and b (right); returns its top edge
proc res {name w l a b x y} {
    lassign [res_body $name $w $l $x $y] xa ya xb yb top
    stub $a $xa $ya
    stub $b $xb $yb
    return $top
}

# Resistor of n equal rows in series, joined end to end on metal2 at alternate sides, so
# that only its two ends take tracks. n is even, so both ends leave at the left.
proc res_chain {name n w l a b x y gap} {
    for {set k 0} {$k < $n} {incr k} {
        lassign [res_body ${name}_$k $w $l $x $y] xa ya xb yb top
        if {$k == 0} {
            stub $a $xa $ya
        } elseif {$k % 2} {
            r m2 [expr {$xb - 0.16}] $yprev [expr {$xb + 0.16}] $yb
        } else {
            r m2 [expr {$xa - 0.16}] $yprev [expr {$xa + 0.16}] $ya
        }
        set yprev [expr {$k % 2 ? $ya : $yb}]
        set y [expr {$top + $gap}]
    }
    stub $b $xa $ya
    return $top
}

# MIM capacitor row: n kit units of wu x wu side by side from (x, y), bottom plates merged on
# metal3 and tied to net bot, top plates on a metal4 bar above, tied to net top
proc mim {name wu n top bot x y} {
    set pitch [expr {$wu + 1.86 + 1.0}]
    for {set i 0} {$i < $n} {incr i} {
        set bb [place ${name}_$i sky130_fd_pr__cap_mim_m3_1 [expr {$x + $i * $pitch}] $y "w $wu l $wu"]
        lassign $bb x1 y1 x2 y2
        # top plate centre: the unit is drawn about the plate, plus its bottom contact at right
        set tc [expr {$x1 + 0.2 + $wu / 2.0}]
        r m4 [expr {$tc - 0.5}] [expr {$y2 - 1.0}] [expr {$tc + 0.5}] [expr {$y2 + 1.3}]
    }
    # merge the bottom plates
    r m3 $x $y1 $x2 $y2
    # top bar, to a via stack left of the row
    r m4 [expr {$x - 2.0}] [expr {$y2 + 0.4}] [expr {$x2 - 1.0}] [expr {$y2 + 1.3}]
    v34 [expr {$x - 1.5}] [expr {$y2 + 0.85}]
    v23 [expr {$x - 1.5}] [expr {$y2 + 0.85}]
    stub $top [expr {$x - 1.5}] [expr {$y2 + 0.85}]
    r m3 [expr {$x - 1.0}] $y1 $x [expr {$y1 + 1.6}]
    v23 [expr {$x - 0.5}] [expr {$y1 + 0.8}]
    stub $bot [expr {$x - 0.5}] [expr {$y1 + 0.8}]
    return [expr {$y2 + 1.3}]
}

# ---------------------------------------------------------------- block frame

# Starts a block: its tracks, ports first and then inner nets, and a column width wide
# right of the channel.
proc begin {cell width nets inner} {
    global TRK COL
    load $cell -silent
    array unset TRK
    array set TRK {x {} y {} x0 0.0}
    foreach n [concat $nets $inner] { track $n }
    set COL(cell) $cell
    set COL(ports) $nets
    set COL(inner) $inner
    set COL(x1) 3.0
    set COL(x2) [expr {3.0 + $width}]
    # deep n-well edges; rows start at y = 0
    set COL(dl) [expr {[track [lindex [dict keys $TRK(x)] end]] - 3.0}]
    set COL(dr) [expr {$COL(x2) + 2.5}]
    set COL(db) -4.0
}

# n-well across the deep n-well, y1 to y2, merged with the ring at both sides
proc nw {y1 y2} {
    global COL
    r nwell [expr {$COL(dl) - 0.4}] $y1 [expr {$COL(dr) + 0.4}] $y2
}

# Ends a block: deep n-well up to dtop with its n-well ring and n+ ring, p+ ring around all
# up to top (rows above dtop stand outside the deep n-well), ties, tracks, ports.
proc finish {dtop top} {
    global COL TRK
    set dl $COL(dl); set dr $COL(dr); set db $COL(db)
    r dnwell $dl $db $dr $dtop
    # n-well ring over the deep n-well edge, extended round the rows above it
    set ot [expr {max($dtop, $top + 2.0)}]
    r nwell [expr {$dl - 0.4}] [expr {$db - 0.4}] [expr {$dr + 0.4}] [expr {$db + 1.5}]
    r nwell [expr {$dl - 0.4}] [expr {$dtop - 1.5}] [expr {$dr + 0.4}] [expr {$dtop + 0.4}]
    r nwell [expr {$dl - 0.4}] [expr {$db - 0.4}] [expr {$dl + 1.5}] [expr {$ot + 0.4}]
    r nwell [expr {$dr - 1.5}] [expr {$db - 0.4}] [expr {$dr + 0.4}] [expr {$ot + 0.4}]
    if {$ot > $dtop} {
        r nwell [expr {$dl - 0.4}] [expr {$ot - 1.5}] [expr {$dr + 0.4}] [expr {$ot + 0.4}]
        tap nsd [expr {$dl + 0.2}] [expr {$dtop - 0.8}] [expr {$dr - 0.2}] [expr {$dtop - 0.2}]
    }
    ring nsd [expr {$dl + 0.2}] [expr {$db + 0.2}] [expr {$dr - 0.2}] [expr {$ot - 0.2}] 0.6
    ring psd [expr {$dl - 2.0}] [expr {$db - 2.0}] [expr {$dr + 2.0}] [expr {$ot + 2.0}] 0.6
    tie vdd [expr {$dl + 0.5}] [expr {$db + 2.5}]
    tie vss [expr {$dl - 1.7}] [expr {$db + 3.3}]
    draw_tracks
    foreach n $COL(ports) { pin $n }
    foreach n $COL(inner) { pin $n 0 }
    set COL(top) [expr {$ot + 2.0}]
}

# ---------------------------------------------------------------- rgc_input

proc draw_rgc_input {} {
    global COL
    begin rgc_input 95.0 {in sense x boost gate nbias pbias vdd vss} {nloc nf pgate pg sms spn sd}

    set x $COL(x1)
    set gap 1.0

    # Tap strips across the column, so that every diffusion stays within 15 um of a tap
    # (latch-up rule). Each returns the y of the next row.
    set strip {{kind net y} {
        global COL
        tapto $kind $net $COL(x1) $y $COL(x2) [expr {$y + 0.6}]
        return [expr {$y + 1.1}]
    }}

    # pfets over the vdd n-well
    set y 0.0
    foreach part {a b c} {
        set y [expr {[mos xcp_$part pfet 80 18 4 pg vdd vdd $x $y] + 0.5}]
        set y [apply $strip nsd vdd $y]
    }
    set y [expr {[mos xml pfet 38.8 1 8 pbias vdd nloc $x $y] + $gap}]
    set y [expr {[mos xmp_a pfet 170 0.5 34 pg vdd x $x $y] + 0.5}]
    set y [apply $strip nsd vdd $y]
    set y [expr {[mos xmpm pfet 83.2 0.5 16 pgate vdd pgate $x $y] + $gap}]
    set y [expr {[mos xmp_b pfet 170 0.5 34 pg vdd x $x $y] + 0.5}]
    set y [apply $strip nsd vdd $y]

    # M1 and its tap in the in p-well, 1 um further up to keep the well edge away from MP b
    # (well proximity, which MP a does not see)
    set y [expr {$y + 1.0}]
    set pwb $y
    set y [expr {[mos xm1 nfet 130 0.25 26 gate in x $x $y] + 0.5}]
    lassign [bounds xm1] m1x1 m1y1 m1x2 m1y2
    tapto psd in $m1x1 $y $m1x2 [expr {$y + 0.6}]
    set pwt [expr {$y + 0.8}]

    # The in p-well is kept to M1 and its tap, because its junction to the deep n-well
    # loads the input. n-well fills the rest of the band and separates it from vss.
    nw [expr {$COL(db) + 1.0}] $pwb
    r nwell [expr {$COL(dl) - 0.4}] $pwb [expr {$m1x1 - 0.4}] $pwt
    r nwell [expr {$m1x2 + 0.4}] $pwb [expr {$COL(dr) + 0.4}] $pwt
    nw $pwt [expr {$pwt + 2.0}]

    # sink and reference mirrors, common centroid about MD, with taps on both outer sides
    set y [apply $strip psd vss [expr {$pwt + 2.4}]]
    set y [expr {[mos xms_a nfet 105 1 21 nf in sms $x $y] + $gap}]
    set y [expr {[mos xmpn_a nfet 30 1 6 nf spn pgate $x $y] + 0.5}]
    set y [apply $strip psd vss $y]
    set y [expr {[mos xmd nfet 30 1 6 nloc sd nloc $x $y] + 0.5}]
    set y [apply $strip psd vss $y]
    set y [expr {[mos xmpn_b nfet 30 1 6 nf spn pgate $x $y] + $gap}]
    set y [expr {[mos xms_b nfet 105 1 21 nf in sms $x $y] + 0.5}]
    set y [apply $strip psd vss $y]

    # degeneration and filter resistors
    set pitch [expr {9.42 + 4.16 + 1.5}]
    foreach {name net first count} {xrs sms 0 4 xrs sms 4 3 xrpn spn 0 2 xrd sd 0 1} {
        for {set k 0} {$k < $count} {incr k} {
            set unit [expr {$count > 1 ? "$name[expr {$first + $k}]" : $name}]
            set top [res $unit 1.41 9.42 $net vss [expr {$x + $k * $pitch}] $y]
        }
        set y [expr {$top + $gap}]
    }
    set y [expr {[res xrpg 0.35 17.2 pgate pg $x $y] + $gap}]
    set y [expr {[res xrn 0.35 79.4 nloc nf $x $y] + 0.5}]
    set y [apply $strip psd vss $y]

    # booster
    set y [expr {[mos xmb nfet 20 0.15 4 sense vss boost $x $y] + $gap}]
    set y [expr {[res xrb 0.69 14.79 vdd boost $x $y] + $gap}]

    # MIM capacitors
    set xc [expr {$x + 2.5}]
    set y [expr {[mim xcb 25.98 3 boost vss $xc $y] + $gap}]
    set y [expr {[mim xcn_a 28.17 3 nf vss $xc $y] + $gap}]
    set y [expr {[mim xcn_b 28.17 2 nf vss $xc $y] + $gap}]

    finish [expr {$y + 2.0}] $y
}

# ---------------------------------------------------------------- fb_amp

proc draw_fb_amp {} {
    global COL
    begin fb_amp 33.0 {x fb out nbias vdd vss} {n2 n3 g3p g3 gk nc}

    set x $COL(x1)
    set xr [expr {$COL(x2) - 1.0}]

    # CC on vss, then the p-well at vss: M3 bias, RB, CAC, R2
    set y 0.0
    set y [expr {[mim xcc 29 1 nc vss [expr {$x + 2.5}] $y] + 0.6}]
    tapto psd vss $x $y $xr [expr {$y + 0.6}]
    set y [expr {$y + 1.2}]
    set y [expr {[mos xm3n nfet 7 1 1 nbias vss g3 $x $y] + 1.0}]
    set y [expr {[res_chain xrb 4 0.35 27.15 g3 g3p $x $y 0.6] + 1.2}]

    # CAC in three stacked units, n2 on the top plates
    # The bottom plate's metal3 over the substrate would load n2, so it is on g3p, which
    # only follows n2. Top plates join on a metal4 strap at the left, bottom plates on
    # metal3 at the right, and each leaves by one stub above the stack.
    set cx [expr {$x + 2.5}]
    set yc $y
    set bars {}
    foreach unit {a b c} {
        lassign [place xcac_$unit sky130_fd_pr__cap_mim_m3_1 $cx $y "w 28.87 l 28.87"] x1 y1 x2 y2
        set tc [expr {$x1 + 0.2 + 28.87 / 2.0}]
        r m4 [expr {$tc - 0.5}] [expr {$y2 - 1.0}] [expr {$tc + 0.5}] [expr {$y2 + 1.3}]
        r m3 $cx $y1 $x2 $y2
        r m4 [expr {$cx - 2.0}] [expr {$y2 + 0.4}] [expr {$x2 - 1.0}] [expr {$y2 + 1.3}]
        lappend bars [expr {$y2 + 0.85}]
        set y [expr {$y2 + 2.8}]
    }
    r m4 [expr {$cx - 2.0}] [lindex $bars 0] [expr {$cx - 1.0}] [lindex $bars end]
    v34 [expr {$cx - 1.5}] [lindex $bars end]
    v23 [expr {$cx - 1.5}] [lindex $bars end]
    stub n2 [expr {$cx - 1.5}] [lindex $bars end]
    set y [expr {$y2 + 2.1}]
    r m3 [expr {$x2 - 0.5}] $yc $x2 [expr {$y + 0.2}]
    v23 [expr {$x2 - 0.3}] $y
    stub g3p [expr {$x2 - 0.3}] $y
    set y [expr {$y + 1.2}]
    set y [expr {[res xr2 1.41 3.13 n2 vss $x $y] + 1.0}]

    # M2 in its own p-well at n2
    # The p-well's junction to the deep n-well loads n2, so the well is kept to M2 and its
    # tap, with n-well filling the band at both sides.
    nw $y [expr {$y + 1.5}]
    set y [expr {$y + 2.0}]
    set pwb [expr {$y - 0.5}]
    set y [expr {[mos xm2_a nfet 225 0.35 45 x n2 vdd $x $y] + 0.6}]
    lassign [bounds xm2_a] m2x1 - m2x2 -
    tapto psd n2 $m2x1 $y $m2x2 [expr {$y + 0.6}]
    set y [expr {$y + 1.2}]
    set y [expr {[mos xm2_b nfet 225 0.35 45 x n2 vdd $x $y] + 0.5}]
    r nwell [expr {$COL(dl) - 0.4}] $pwb [expr {$m2x1 - 0.4}] $y
    r nwell [expr {$m2x2 + 0.4}] $pwb [expr {$COL(dr) + 0.4}] $y
    nw $y [expr {$y + 1.5}]
    set y [expr {$y + 2.0}]

    # p-well at vss: M3, M3K around M3KD, RZ, R4, RF
    set y [expr {[mos xm3 nfet 80 0.5 16 n2 vss n3 $x $y] + 0.6}]
    tapto psd vss $x $y $xr [expr {$y + 0.6}]
    set y [expr {$y + 1.2}]
    set y [expr {[mos xm3k_a nfet 60 1 12 gk vss n3 $x $y] + 1.0}]
    set y [expr {[mos xm3kd nfet 120 1 24 gk vss gk $x $y] + 1.0}]
    set y [expr {[mos xm3k_b nfet 60 1 12 gk vss n3 $x $y] + 0.6}]
    tapto psd vss $x $y $xr [expr {$y + 0.6}]
    set y [expr {$y + 1.6}]
    set y [expr {[res xrz 5.73 1.8 n3 nc $x $y] + 1.0}]
    set y [expr {[res xr4 2.85 6.63 vdd out $x $y] + 1.0}]
    set y [expr {[res xrf 1.41 1.41 out fb $x $y] + 1.0}]

    # n-well at vdd: M3P and M3Q around M3M
    set wb $y
    set y [expr {$y + 1.0}]
    set y [expr {[mos xm3p_a pfet 150 0.35 30 g3p vdd n3 $x $y] + 0.6}]
    tapto nsd vdd $x $y $xr [expr {$y + 0.6}]
    set y [expr {$y + 1.2}]
    set y [expr {[mos xm3q_a pfet 50 0.35 10 g3 vdd gk $x $y] + 1.0}]
    set y [expr {[mos xm3m pfet 75 0.35 15 g3 vdd g3 $x $y] + 1.0}]
    set y [expr {[mos xm3q_b pfet 55 0.35 11 g3 vdd gk $x $y] + 0.6}]
    tapto nsd vdd $x $y $xr [expr {$y + 0.6}]
    set y [expr {$y + 1.2}]
    set y [expr {[mos xm3p_b pfet 150 0.35 30 g3p vdd n3 $x $y] + 1.0}]
    set dtop [expr {$y + 1.5}]
    nw $wb $dtop

    # M4 in its own n-well at out, above the deep n-well
    # The n-well's junction to the substrate loads out, so it is kept to the rows.
    set y [expr {$dtop + 1.6}]
    tapto psd vss $x $y $xr [expr {$y + 0.6}]
    set wb [expr {$dtop + 4.6}]
    set y [expr {$wb + 0.6}]
    set y [expr {[mos xm4_a pfet 280 0.15 56 n3 out vss $x $y] + 1.0}]
    lassign [bounds xm4_a] m4x1 - m4x2 -
    set y [expr {[mos xm4_b pfet 280 0.15 56 n3 out vss $x $y] + 0.6}]
    tapto nsd out [expr {$m4x1 + 0.3}] $y [expr {$m4x2 - 0.3}] [expr {$y + 0.6}]
    set y [expr {$y + 1.2}]
    set y [expr {[mos xm4_c pfet 280 0.15 56 n3 out vss $x $y] + 1.0}]
    set y [expr {[mos xm4_d pfet 280 0.15 56 n3 out vss $x $y] + 0.6}]
    r nwell $m4x1 $wb $m4x2 $y
    finish $dtop [expr {$y + 1.0}]
}
