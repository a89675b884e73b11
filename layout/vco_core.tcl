# VCO core layout

snap internal
set out [lindex $argv end]

# Units and shapes
proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack from metal1 up to metal4
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Device kinds
# Every device is the kit's own generator output with its gate contacts
# below the channel only, so the source and drain straps can leave upwards.
proc kind {model w l nf args} {
    global kinds current
    set key "$model/$w/$l/$nf/$args"
    if {![info exists kinds($key)]} {
        load scratch -silent
        box 0 0 0 0
        magic::gencell sky130::$model tmp w $w l $l nf $nf guard 0 topc 0 botc 1 {*}$args
        select cell tmp
        set kinds($key) [instance list celldef tmp]
        delete
        load $current -silent
    }
    return $kinds($key)
}

# Place a device with its diffusion bottom at db
# A device named in detached is only recorded, with its wiring drawn here,
# and the level above places it.
proc dev {name model w l nf x db} {
    global devs detached placed
    set def [kind $model $w $l $nf]
    if {[string match *pfet* $model]} {
        set off 0.18
        set gap 0.205
    } else {
        set off 0.155
        set gap 0.16
    }
    set y [expr {$db - $off + $w / 2.0}]
    if {[info exists detached] && [lsearch $detached $name] >= 0} {
        lappend placed [list $def $x $y]
    } else {
        box [u $x] [u $y] [u $x] [u $y]
        getcell $def child 0 0 parent [u $x] [u $y]
    }
    set devs($name) [list $x $db $w $l $nf [expr {$db - $gap}]]
}

proc pitch {l} { return [expr {$l + 0.29}] }

proc width {l nf} { return [expr {$nf * [pitch $l] + 0.29}] }

# Row of devices placed left to right
proc row {db x0 gap items} {
    set x $x0
    foreach item $items {
        lassign $item name model w l nf
        set half [expr {[width $l $nf] / 2.0}]
        set x [expr {$x + $half}]
        dev $name $model $w $l $nf $x $db
        set x [expr {$x + $half + $gap}]
    }
    return $x
}

# Channels of horizontal metal3 tracks
proc channel {name y0 nets} {
    global tracks
    set y [expr {$y0 + 0.18}]
    foreach item $nets {
        lassign [split $item :] nets width
        if {$width eq ""} { set width 0.34 }
        set y [expr {$y + $width / 2.0}]
        # Nets joined by | share one level, one on each side of the cell's axis
        foreach net [split $nets |] {
            set tracks($name/$net) [list $y 1e9 -1e9 $width]
        }
        set y [expr {$y + $width / 2.0 + 0.36}]
    }
    return [expr {$y - 0.18}]
}

proc track_y {ch net} {
    global tracks
    if {![info exists tracks($ch/$net)]} { error "no track $net in channel $ch" }
    return [lindex $tracks($ch/$net) 0]
}

proc reach {ch net x} {
    global tracks
    lassign $tracks($ch/$net) y lo hi width
    set tracks($ch/$net) [list $y [expr {min($lo, $x)}] [expr {max($hi, $x)}] $width]
}

# Give the tracks of a differential pair the same extent
proc balance {ch a b} {
    global tracks
    foreach net [list $a $b] {
        lassign $tracks($ch/$net) y lo hi
        if {$lo > $hi} { continue }
        reach $ch $a $lo
        reach $ch $a $hi
        reach $ch $b $lo
        reach $ch $b $hi
    }
}

# Stretch a ground track over the extent of a signal track
proc cover {ch ground net} {
    global tracks
    lassign $tracks($ch/$net) y lo hi
    if {$lo <= $hi} {
        reach $ch $ground $lo
        reach $ch $ground $hi
    }
}

# Vertical metal2 stub from a pin to its track
proc stub {ch net x y} {
    global stubs
    set ty [track_y $ch $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via2 $x $ty
    reach $ch $net $x
    lappend stubs($ch) [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
}

# Source or drain strap i of a device, up to a track or a rail
proc sd {name i ch net} {
    global devs rails
    lassign $devs($name) x db w l nf
    set sx [expr {$x + ($i - $nf / 2.0) * [pitch $l]}]
    set top [expr {$db + $w}]
    if {[info exists rails($ch/$net)]} {
        rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.1}] [expr {$sx + 0.115}] [expr {$rails($ch/$net) + 0.2}]
        return
    }
    via1 $sx [expr {$top - 0.16}]
    stub $ch $net $sx [expr {$top - 0.16}]
}

# Gate of a device, down to a track
proc gate {name ch net} {
    global devs
    lassign $devs($name) x db w l nf padtop
    set p [pitch $l]
    set first [expr {$x + (0.5 - $nf / 2.0) * $p}]
    set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $p}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$nf > 1} {
        rect metal1 [expr {$first - $half}] [expr {$padtop - 0.23}] [expr {$last + $half}] $padtop
    }
    set gx [expr {$x + (floor($nf / 2) + 0.5 - $nf / 2.0) * $p}]
    if {$nf > 1 && $nf % 2 == 0} { set gx [expr {$gx - $p}] }
    rect metal1 [expr {$gx - $half}] [expr {$padtop - 0.32}] [expr {$gx + $half}] $padtop
    via1 $gx [expr {$padtop - 0.16}]
    stub $ch $net $gx [expr {$padtop - 0.16}]
}

# Tap rail on metal1 over a substrate or well tap
proc rail {ch net kind x1 x2 y} {
    global rails
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    set a [expr {$x1 + 0.3}]
    set b [expr {$x2 - 0.3}]
    rect $diff $a $y $b [expr {$y + 0.53}]
    rect locali $a [expr {$y + 0.1}] $b [expr {$y + 0.43}]
    rect $cont [expr {$a + 0.1}] [expr {$y + 0.18}] [expr {$b - 0.1}] [expr {$y + 0.35}]
    rect viali [expr {$a + 0.1}] [expr {$y + 0.18}] [expr {$b - 0.1}] [expr {$y + 0.35}]
    rect metal1 $x1 [expr {$y + 0.12}] $x2 [expr {$y + 0.41}]
    set rails($ch/$net) $y
}

# Tie a rail up to a track of the same net
proc tie {ch net x {to ""} {track ""}} {
    global rails
    if {$to eq ""} { set to $ch }
    if {$track eq ""} { set track $net }
    set y [expr {$rails($ch/$net) + 0.265}]
    via1 $x $y
    stub $to $track $x $y
}

# Vertical metal4 spine through the tracks of one net
proc spine {net x chs {from ""} {to ""}} {
    set ys {}
    foreach ch $chs {
        set y [track_y $ch $net]
        via3 $x $y
        reach $ch $net $x
        lappend ys $y
    }
    if {$from ne ""} { lappend ys $from }
    if {$to ne ""} { lappend ys $to }
    rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# Port label on metal
proc pin {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# Draw the tracks and check that no two tracks or stubs of different nets touch
proc finish {{full {}} {x1 0} {x2 0}} {
    global tracks stubs
    foreach key [array names tracks] {
        lassign $tracks($key) y lo hi width
        if {[lsearch $full $key] >= 0} {
            set lo $x1
            set hi $x2
        }
        if {$lo > $hi} { error "track $key has no pins" }
        if {$hi - $lo < 0.6} {
            set mid [expr {($lo + $hi) / 2.0}]
            set lo [expr {$mid - 0.3}]
            set hi [expr {$mid + 0.3}]
        }
        set tracks($key) [list $y $lo $hi $width]
    }
    foreach a [array names tracks] {
        foreach b [array names tracks] {
            lassign $tracks($a) ya loa hia
            lassign $tracks($b) yb lob hib
            if {$a < $b && [lindex [split $a /] 0] eq [lindex [split $b /] 0] && $ya == $yb
                && $loa < $hib + 0.7 && $lob < $hia + 0.7} {
                error "tracks $a and $b overlap"
            }
        }
    }
    foreach key [array names tracks] {
        lassign $tracks($key) y lo hi width
        set half [expr {$width / 2.0}]
        rect metal3 [expr {$lo - 0.2}] [expr {$y - $half}] [expr {$hi + 0.2}] [expr {$y + $half}]
    }
    foreach ch [array names stubs] {
        set list $stubs($ch)
        for {set i 0} {$i < [llength $list]} {incr i} {
            lassign [lindex $list $i] xa loa hia neta
            for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
                lassign [lindex $list $j] xb lob hib netb
                set neta [lindex [split $neta .] 0]
                set netb [lindex [split $netb .] 0]
                if {$neta ne $netb && abs($xa - $xb) < 0.42 && $loa < $hib + 0.4 && $lob < $hia + 0.4} {
                    error "stubs of $neta and $netb collide in $ch at x $xa and $xb"
                }
            }
        }
    }
    array unset tracks
    array unset stubs
    global rails
    array unset rails
}

# Ring stage
proc open_cell {name} {
    global current
    set current $name
    load $name -silent
}

proc ring_stage {} {
    open_cell ring_stage
    set n nfet_01v8_lvt

    # Gate channel
    set top [channel ch0 0 {kickp inp vss inn kickn}]

    # Pair between dummies, kick devices at the ends
    set db 4.7
    row $db 14.13 0.4 [list \
        {kp sky130_fd_pr__nfet_01v8 0.42 0.15 1} \
        "dl sky130_fd_pr__$n 4 2 1" "a1 sky130_fd_pr__$n 4 2 1" "b1 sky130_fd_pr__$n 4 2 1" \
        "b2 sky130_fd_pr__$n 4 2 1" "a2 sky130_fd_pr__$n 4 2 1" "dr sky130_fd_pr__$n 4 2 1" \
        {kn sky130_fd_pr__nfet_01v8 0.42 0.15 1}]
    rail ch1 vss p -1 49 9.05
    set top [channel ch1 9.9 {outp vss:0.8 outn}]

    # Cross-coupled loads
    set dbp 13.1
    row $dbp 22.535 1.07 {
        {m3 sky130_fd_pr__pfet_01v8_lvt 1 0.35 1}
        {m4 sky130_fd_pr__pfet_01v8_lvt 1 0.35 1}}
    rect nwell -1 12.3 49 15.3
    rail ch2 vring n -1 49 14.45
    channel ch2 15.4 {outp vring:0.8 outn}

    # Output loads
    # The left capacitor is mirrored, so both bottom-plate contacts sit at the outer edges.
    set cap [kind sky130_fd_pr__cap_mim_m3_1 15.6 15.6 1]
    box [u 14.6] [u 27.0] [u 14.6] [u 27.0]
    getcell $cap h child 0 0 parent [u 14.6] [u 27.0]
    box [u 33.4] [u 27.0] [u 33.4] [u 27.0]
    getcell $cap child 0 0 parent [u 33.4] [u 27.0]

    # Pair and kick devices
    foreach {name net} {kp outp kn outn} {
        gate $name ch0 [expr {$name eq "kp" ? "kickp" : "kickn"}]
    }
    sd kp 0 ch1 vss
    sd kp 1 ch1 outp
    sd kn 0 ch1 outn
    sd kn 1 ch1 vss
    foreach {name left right g} {dl vss vss vss a1 vss outp inp b1 vss outn inn
                                 b2 outn vss inn a2 outp vss inp dr vss vss vss} {
        sd $name 0 ch1 $left
        sd $name 1 ch1 $right
        gate $name ch0 $g
    }

    # Loads
    sd m3 0 ch2 vring
    sd m3 1 ch2 outn
    gate m3 ch1 outp
    sd m4 0 ch2 outp
    sd m4 1 ch2 vring
    gate m4 ch1 outn

    # Spines to the capacitors and the pins below
    # Rails and their wide tracks run the full width, so abutted stages share them.
    foreach x {1.0 5.0 43.0 47.0} {
        tie ch1 vss $x
        tie ch2 vring $x
    }
    spine outp 22.0 {ch1 ch2} 0 27.0
    spine outn 26.0 {ch1 ch2} 0 27.0
    spine inp 21.0 {ch0} 0
    spine inn 27.0 {ch0} 0
    spine kickp 20.0 {ch0} 0
    spine kickn 28.0 {ch0} 0
    spine vss 6.13 {ch0 ch1} "" 19.7
    spine vss 41.87 {ch0 ch1} "" 19.7
    balance ch0 inp inn
    balance ch1 outp outn
    balance ch2 outp outn
    finish {ch1/vss ch2/vring} -1 49

    # Pins
    foreach {name x} {kickp 20.0 inp 21.0 outp 22.0 outn 26.0 inn 27.0 kickn 28.0} {
        pin $name metal4 $x 0.2
    }
    pin vss metal1 -0.95 9.315
    pin vring metal1 -0.95 14.715
}

# Sampler with its clock branch
# The StrongARM and its latch are mirrored about x = 43, devices, tracks and
# spines alike, because a fraction of a femtofarad between its two halves is
# worth millivolts of offset. Every track level near the core holds either a
# common net or a left and right pair of mirror nets, so the cross-coupled
# nets change sides only on the crossing levels at the foot of the cell, and
# ground tracks sit between the levels.
# The clock branch inverter is wired here but placed by the core, which holds
# it in the schematic, so this cell alone matches the sampler's schematic.
proc sampler {} {
    global sampler_geometry tracks detached placed
    set detached {mbn mbp}
    set placed {}
    open_cell sampler
    set p sky130_fd_pr__pfet_01v8
    set n sky130_fd_pr__nfet_01v8

    # Crossing levels and the gate channel of the NMOS row
    # The clock chain's nets are grouped by the direction of their edges, so
    # that no net's neighbour swings against it.
    set top [channel ch0 0 {g0a outp.x g0b q.x g0c qb.x g0d outn.x g0e clkc clkd1 clkd3 late1 lateb clkb
                             g0j clk clkd2 clkd4 late2 g0f outp.a|outn.a g0g outn.b|outp.b g0h q|qb g0i}]

    # NMOS row, the clock chain first and then the mirrored core
    set db [expr {$top + 1.1}]
    # The buffer sits right after the delay inverters, because their long
    # channels cannot drive wire.
    row $db 1.0 0.4 [list \
        "m24 $n 0.42 1.5 1" "m26 $n 0.42 1.5 1" "m36 $n 0.42 0.15 1" "m38 $n 0.84 0.15 1" \
        "m14 $n 0.84 0.15 1" "m34 $n 0.84 0.15 1" "m28 $n 0.42 0.15 1" "m30 $n 0.42 4 1" \
        "m32 $n 0.42 4 1" "mbn $n 0.42 0.15 1"]
    row $db 37.15 0.4 [list \
        "m22 $n 0.42 0.15 1" "m21 $n 0.42 0.15 1" "m8 $n 0.42 0.15 1" \
        "m11 $n 0.84 0.3 1" "m9 $n 0.84 0.3 1"]
    row $db 43.3 0.4 [list \
        "m10 $n 0.84 0.3 1" "m12 $n 0.84 0.3 1" "m7 $n 0.42 0.15 1" \
        "m17 $n 0.42 0.15 1" "m18 $n 0.42 0.15 1"]
    set vss_y [expr {$db + 1.19}]
    rail ch1 vss p 0 50 $vss_y
    set top [channel ch1 [expr {$vss_y + 0.81}] {stack xp|xn g1a clkb late1 lateb clkd1 g1f clkd4 late2 clk g1k clkd3 g1l clkd2
                                                 g1b qb.a|q.a g1c outp|outn g1d q.b|qb.b g1e clkc pbias inp|inn}]

    # PMOS row, the input pair in its own well at the axis
    set db [expr {$top + 1.2}]
    row $db 1.0 0.4 [list \
        "m23 $p 0.84 1.5 1" "m25 $p 0.84 1.5 1" "m35 $p 0.84 0.15 1" "m37 $p 1.68 0.15 1" \
        "m13 $p 0.84 0.15 1" "m33 $p 0.84 0.15 1" "m27 $p 0.84 0.15 1" "m29 $p 0.84 4 1" \
        "m31 $p 0.84 4 1" "mbp $p 0.84 0.15 1" "m1 $p 4 1 4" "m2a $p 2 0.15 1" \
        "m2b $p 2 0.15 1" "m2c $p 2 0.15 1" "m2d $p 2 0.15 1"]
    row $db 36.475 0.4 [list "m20 $p 0.84 0.15 1" "m19 $p 0.84 0.15 1" "m5 $p 0.42 0.15 1"]
    row $db 41.4 0.84 [list "m3 $p 1.6 0.6 1" "m4 $p 1.6 0.6 1"]
    row $db 46.535 0.4 [list "m6 $p 0.42 0.15 1" "m15 $p 0.84 0.15 1" "m16 $p 0.84 0.15 1"]
    set vdd_y [expr {$db + 4.35}]
    foreach {x1 x2} {0 39.7 41.0 45.0 46.3 50} {
        rect nwell $x1 [expr {$db - 1.0}] $x2 [expr {$vdd_y + 0.85}]
    }
    rail ch2 vdd n 0 39.7 $vdd_y
    rail ch2 vdd n 46.3 50 $vdd_y
    rail island tail n 41.0 45.0 $vdd_y
    set top [channel ch2 [expr {$vdd_y + 0.95}] {vdd tail source g2a xp|xn g2b stackqb|stackq g2c qb|q g2d
                                                 outn|outp g2e clk clkd2 clkd4 late2 g2f clkd1 clkd3 late1 lateb clkb}]
    set top [expr {$top + 0.1}]

    # Clock chain straps and gates
    foreach {name right g} {m24 clkd1 clk m26 clkd2 clkd1 m36 clkd3 clkd2 m38 clkd4 clkd3
                           m28 late1 clkd4 m30 late2 late1 m32 lateb late2 mbn clk clkc} {
        sd $name 0 ch1 vss
        sd $name 1 ch1 $right
        gate $name ch0 $g
    }
    sd m14 0 ch1 clkb
    sd m14 1 ch1 stack
    gate m14 ch0 clkd4
    sd m34 0 ch1 stack
    sd m34 1 ch1 vss
    gate m34 ch0 lateb
    foreach {name left right g} {m23 vdd clkd1 clk m25 vdd clkd2 clkd1 m35 vdd clkd3 clkd2
                                m37 vdd clkd4 clkd3 m27 vdd late1 clkd4 m29 vdd late2 late1
                                m31 vdd lateb late2 m13 vdd clkb clkd4 m33 clkb vdd lateb
                                mbp vdd clk clkc} {
        sd $name 0 ch2 $left
        sd $name 1 ch2 $right
        gate $name ch1 $g
    }

    # Tail source and switch
    for {set i 0} {$i <= 4} {incr i} {
        sd m1 $i ch2 [expr {$i % 2 ? "source" : "vdd"}]
    }
    gate m1 ch1 pbias
    # The switch is four single fingers, because the generator staggers the
    # gate contacts of a multi-finger device at minimum length.
    foreach name {m2a m2b m2c m2d} {
        sd $name 0 ch2 source
        sd $name 1 ch2 tail
        gate $name ch1 clkb
    }

    # Mirrored core, each device beside its mirror image
    foreach {name left right g ch chg} {
        m22 vss qb.a q ch1 ch0  m21 vss qb.a outp.a ch1 ch0  m8 vss outp outn.b ch1 ch0
        m11 vss outp clkb ch1 ch0  m9 vss xp clkb ch1 ch0
        m10 xn vss clkb ch1 ch0  m12 outn vss clkb ch1 ch0  m7 outn vss outp.b ch1 ch0
        m17 q.a vss outn.a ch1 ch0  m18 q.a vss qb ch1 ch0
        m20 qb stackqb q.b ch2 ch1  m19 stackqb vdd outp ch2 ch1  m5 outn xp outp ch2 ch1
        m6 xn outp outn ch2 ch1  m15 vdd stackq outn ch2 ch1  m16 stackq q qb.b ch2 ch1} {
        sd $name 0 $ch $left
        sd $name 1 $ch $right
        gate $name $chg $g
    }
    sd m3 0 island tail
    sd m3 1 ch2 xp
    gate m3 ch1 inp
    sd m4 0 ch2 xn
    sd m4 1 island tail
    gate m4 ch1 inn

    # Rail ties and the clock chain's spines
    tie ch2 vdd 0.9
    tie ch2 vdd 49.85
    tie island tail 43.0 ch2
    # Spines of opposite edges stay 2 um or more apart.
    foreach {net x} {clk 1.5 clkd1 3.5 clkd2 5.5 clkd3 7.5 clkd4 9.5 late1 12.0 late2 14.5
                     lateb 17.0 clkb 21.5} {
        spine $net $x {ch0 ch1 ch2}
    }
    spine clkc 19.0 {ch0 ch1} -1.0
    spine pbias 24.0 {ch1} -1.0

    # Mirrored spines of the core, each left one at 43 - d and its image at 43 + d,
    # on a pitch of 0.7 um with a ground spine beside every output spine.
    # Spines are 0.3 um wide between their via pads, which keeps the StrongARM's
    # outputs near the load they had before the ground spines came in.
    foreach {x net levels} {
        42.5 xp {ch1/xp ch2/xp}                       43.5 xn {ch1/xn ch2/xn}
        41.8 outp {ch0/outp.a ch0/outp.x ch1/outp}     44.2 outn {ch0/outn.a ch0/outn.x ch1/outn}
        40.4 outn {ch0/outn.b ch0/outn.x ch2/outn}     45.6 outp {ch0/outp.b ch0/outp.x ch2/outp}
        39.0 q {ch0/q ch0/q.x ch1/q.b}                 47.0 qb {ch0/qb ch0/qb.x ch1/qb.b}
        38.3 qb {ch1/qb.a ch2/qb ch0/qb.x}             47.7 q {ch1/q.a ch2/q ch0/q.x}} {
        set ys {}
        foreach level $levels {
            lassign [split $level /] ch track
            set y [track_y $ch $track]
            via3 $x $y
            reach $ch $track $x
            lappend ys $y
        }
        # Run every crossing spine down to the cell's foot, so the mirror
        # images have the same length and q reaches its pin.
        if {$net ni {xp xn}} { lappend ys -1.0 }
        rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    }
    # The inputs keep a ground spine between them and the latch outputs.
    spine inp 36.9 {ch1} "" $top
    spine inn 49.1 {ch1} "" $top

    # Kickback capacitors from the inputs to clkb
    # The generator stops at 2 um, twice the minimum of rule capm.1, so its limit
    # is lowered for these small plates. Each plate lies 0.73 um left of its
    # cell's origin, and the right one is flipped, so both sit under their input
    # spines with the bottom-plate contacts facing the axis. The plates hang from
    # the clkb track, 1.34 um or more from the ground track below (capm.11).
    set cap [kind sky130_fd_pr__cap_mim_m3_1 1.3 1.3 1 wmin 1.0 lmin 1.0]
    set cap_y [expr {[track_y ch2 clkb] - 1.02}]
    foreach {x flip} {37.63 {} 48.37 h} {
        box [u $x] [u $cap_y] [u $x] [u $cap_y]
        getcell $cap {*}$flip child 0 0 parent [u $x] [u $cap_y]
    }
    reach ch2 clkb 49.75
    reach ch1 xp 41.8
    reach ch1 xn 44.2

    # Ground tracks over the whole core, on two spines and tied to the rail
    reach ch2 tail 46.9
    reach ch0 clkb 49.7
    set grounds {}
    foreach key [array names tracks] {
        if {[regexp {^(ch[012])/(g[0-9][a-z])$} $key -> ch g]} {
            lappend grounds $ch $g
            reach $ch $g 36.3
            reach $ch $g 49.7
        }
    }
    foreach {ch g} {ch0 g0j ch1 g1f ch1 g1k ch1 g1l ch2 g2f} {
        foreach net {clk clkd1 clkd2 clkd3 clkd4 late1 late2 lateb clkb} {
            if {[info exists tracks($ch/$net)]} { cover $ch $g $net }
        }
    }
    # The spines at 39.7 and 46.3 shield q and qb from outn and outp down to the
    # foot. Without them each pair shared 4.5 fF, and the latch's last state
    # made the sampler alternate over 1.5 mV.
    foreach x {37.6 39.7 41.1 44.9 46.3 48.4} {
        set ys {}
        foreach {ch g} $grounds {
            set y [track_y $ch $g]
            via3 $x $y
            lappend ys $y
        }
        if {$x in {39.7 46.3}} { lappend ys -1.0 }
        rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    }
    tie ch1 vss 30.0 ch1 g1a

    # Ground spine at the cell's edge, between one sampler's input and the
    # next one's clock
    stack 0.5 [expr {$vss_y + 0.265}]
    rect metal4 0.3 [expr {$vss_y + 0.265}] 0.7 $top
    set vdd_track [track_y ch2 vdd]
    set clock_track [track_y ch1 clk]
    finish ch2/vdd 0 50
    set detached {}

    # Pins
    foreach {name x y} [list clk 1.5 $clock_track pbias 24.0 -0.8 q 47.7 -0.8 \
                            inp 36.9 [expr {$top - 0.2}] inn 49.1 [expr {$top - 0.2}]] {
        pin $name metal4 $x $y
    }
    pin vss metal1 0.05 [expr {$vss_y + 0.265}]
    pin vdd metal3 0.05 $vdd_track
    set sampler_geometry [list $top [expr {$vss_y + 0.265}] $vdd_track $placed]
}

# Shared clock inverter
proc clock_buffer {} {
    open_cell clock_buffer
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    channel cb0 0 {clk}
    row 1.8 1.0 0.4 [list "mn1 $n 0.84 0.15 1" "mn2 $n 0.84 0.15 1"]
    rail cb1 vss p 0 6 3.0
    channel cb1 3.8 {clkb clk}
    row 6.33 1.0 0.4 [list "mp1 $p 1.68 0.15 1" "mp2 $p 1.68 0.15 1"]
    rect nwell 0 5.6 6 9.2
    rail cb2 vdd n 0 6 8.36
    channel cb2 9.3 {clkb}
    foreach {name ch rail} {mn1 cb1 vss mn2 cb1 vss mp1 cb2 vdd mp2 cb2 vdd} {
        sd $name [expr {[string index $name end] == 1 ? 0 : 1}] $ch $rail
        sd $name [expr {[string index $name end] == 1 ? 1 : 0}] $ch clkb
    }
    gate mn1 cb0 clk
    gate mn2 cb0 clk
    gate mp1 cb1 clk
    gate mp2 cb1 clk
    spine clk 4.0 {cb0 cb1} -1.0
    spine clkb 5.0 {cb1 cb2} "" 10.5
    finish
    pin clk metal4 4.0 -0.8
    pin clkb metal4 5.0 10.3
    pin vss metal1 0.05 3.265
    pin vdd metal1 5.95 8.625
}

# Core: four stages over their samplers, the node channel between them
proc vco_core {} {
    global devs
    open_cell vco_core
    set pitch 50.0
    set width [expr {4 * $pitch}]
    global sampler_geometry
    lassign $sampler_geometry sampler_top sampler_vss sampler_vdd branch
    set channel_y [expr {$sampler_top + 0.5}]
    set stage_y [expr {$channel_y + 13.3}]

    # Cells
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $pitch}]
        box [u $x] [u $stage_y] [u $x] [u $stage_y]
        getcell ring_stage child 0 0 parent [u $x] [u $stage_y]
        box [u $x] 0 [u $x] 0
        getcell sampler child 0 0 parent [u $x] 0
        foreach device $branch {
            lassign $device def dx dy
            box [u [expr {$x + $dx}]] [u $dy] [u [expr {$x + $dx}]] [u $dy]
            getcell $def child 0 0 parent [u [expr {$x + $dx}]] [u $dy]
        }
    }
    set clock_x [expr {94.0 - 5.0}]
    set clock_y -14.5
    box [u $clock_x] [u $clock_y] [u $clock_x] [u $clock_y]
    getcell clock_buffer child 0 0 parent [u $clock_x] [u $clock_y]

    # Node channel
    # Every node has one full-width track between two ground tracks, and three
    # risers that each span the whole channel, so the eight ring nodes carry
    # the same wiring and no node couples to its complement.
    set nodes {vss0 p1 vss1 n1 vss2 p2 vss3 n2 vss4 p3 vss5 n3 vss6 p4 vss7 n4 vss8 kick}
    set grounds {vss0 vss1 vss2 vss3 vss4 vss5 vss6 vss7 vss8}
    set top [channel nc $channel_y $nodes]
    set low [expr {[track_y nc vss0] - 0.2}]
    set high [expr {[track_y nc kick] + 0.2}]
    set inputs {{n4 p4} {p1 n1} {p2 n2} {p3 n3}}
    set kicks {kick kick vss8 vss8}
    set sampled {{p1 n1} {n2 p2} {p3 n3} {n4 p4}}
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $pitch}]
        set stage [expr {$k + 1}]
        lassign [lindex $inputs $k] inp inn
        foreach {pinx net} [list 20 vss8 21 $inp 22 p$stage 26 n$stage 27 $inn 28 [lindex $kicks $k]] {
            if {$net eq "kick"} {
                # End the kick riser at its track and ground the rest, because the
                # kick line reaches no diffusion inside the core.
                set ky [track_y nc kick]
                spine kick [expr {$x + $pinx}] {nc} "" [expr {$stage_y + 0.2}]
                spine vss8 [expr {$x + $pinx}] {nc} $low [expr {$ky - 0.5}]
            } else {
                spine $net [expr {$x + $pinx}] {nc} $low [expr {$stage_y + 0.2}]
            }
        }
        lassign [lindex $sampled $k] inp inn
        spine $inp [expr {$x + 36.9}] {nc} [expr {$sampler_top - 0.2}] $high
        spine $inn [expr {$x + 49.1}] {nc} [expr {$sampler_top - 0.2}] $high
    }

    # Clock tree and bias line under the samplers
    # The tree has two levels, so every sampler sees the same wire from the inverter.
    global tracks
    # A ground track keeps the bias line clear of the clock.
    channel cc -4.15 {clka clkl vssc pbias}
    set tracks(cc/clkr) $tracks(cc/clkl)
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $pitch}]
        spine [expr {$k < 2 ? "clkl" : "clkr"}] [expr {$x + 19.0}] {cc} -0.8
        spine pbias [expr {$x + 24.0}] {cc} -0.8
        rect metal4 [expr {$x + 47.5}] -4.8 [expr {$x + 47.9}] -1.0
        pin q$k metal4 [expr {$x + 47.7}] -4.6
    }
    spine clka 94.0 {cc} [expr {$clock_y + 10.3}]
    set ya [track_y cc clka]
    set yb [track_y cc clkl]
    foreach x {44.0 144.0} net {clkl clkr} {
        via3 $x $ya
        reach cc clka $x
        spine $net $x {cc} $ya
    }
    rect metal4 92.8 [expr {$clock_y - 1.6}] 93.2 [expr {$clock_y - 0.6}]
    pin clk metal4 93.0 [expr {$clock_y - 1.4}]

    # Power straps at the sides
    set left -3.0
    set right [expr {$width + 3.0}]
    foreach y [list [expr {$stage_y + 9.315}] $sampler_vss [expr {$clock_y + 3.265}]] end [list 0 0 $clock_x] {
        rect metal1 [expr {$left - 0.2}] [expr {$y - 0.145}] $end [expr {$y + 0.145}]
        stack $left $y
    }
    rect metal1 [expr {$clock_x + 6}] [expr {$clock_y + 8.48}] [expr {$right + 0.2}] [expr {$clock_y + 8.77}]
    stack $right [expr {$clock_y + 8.625}]
    rect metal3 $width [expr {$sampler_vdd - 0.17}] [expr {$right + 0.2}] [expr {$sampler_vdd + 0.17}]
    via3 $right $sampler_vdd
    foreach net $grounds {
        set y [track_y nc $net]
        via3 $left $y
        reach nc $net $left
    }
    via3 $left [track_y cc vssc]
    rect metal4 [expr {$left - 0.2}] [expr {$clock_y + 3.0}] [expr {$left + 0.2}] [expr {$stage_y + 9.6}]
    rect metal4 [expr {$right - 0.2}] [expr {$clock_y + 8.4}] [expr {$right + 0.2}] [expr {$sampler_vdd + 0.25}]
    set full {cc/pbias cc/vssc}
    foreach net $nodes { lappend full nc/$net }
    set labels {}
    foreach net {p1 n1 p2 n2 p3 n3 p4 n4 kick} {
        lappend labels $net [track_y nc $net]
    }
    lappend labels pbias [track_y cc pbias]
    finish $full $left $width

    # Pins
    foreach {net y} $labels {
        pin $net metal3 [expr {$width - 0.3}] $y
    }
    rect metal1 -1.0 [expr {$stage_y + 14.57}] -0.5 [expr {$stage_y + 14.86}]
    pin vring metal1 -0.95 [expr {$stage_y + 14.715}]
    pin vss metal4 $left [expr {$clock_y + 3.5}]
    pin vdd metal4 $right [expr {$clock_y + 9.0}]
}

load scratch -silent
ring_stage
sampler
clock_buffer
vco_core
select top cell
gds write $out
quit -noprompt
