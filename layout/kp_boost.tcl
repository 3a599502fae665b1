load kp_boost -force
box 0 0 0 0
set verticals {}

proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# met2 from y1 down or up to the net's track at y2, with a via1 onto the track
proc drop {net x y1 y2} {
    global verticals
    via1 $x $y2
    rect metal2 [expr {$x-0.2}] [expr {min($y1,$y2)-0.2}] [expr {$x+0.2}] [expr {max($y1,$y2)+0.2}]
    lappend verticals [list $net [expr {$x-0.2}] [expr {$x+0.2}] [expr {min($y1,$y2)-0.2}] [expr {max($y1,$y2)+0.2}]]
}

proc via1 {x y} { rect via1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }

proc place {name device x y orient args} {
    box 0 0 0 0
    eval magic::gencell sky130::$device ${name}_tmp $args
    select cell ${name}_tmp
    set def [instance list celldef ${name}_tmp]
    delete
    getcell $def $orient child 0 0 parent [fmt $x]um [fmt $y]um
    identify $name
    select clear
}

# CHANNEL
# one metal1 track a net below the transistor row, each as long as its drops need; the ground track
# parts a1 from a2, which swing against each other
set nets {a1 vss a2 vin q1 q2 q1n q2n q1d q2d t1 t2 b1 b2 x1 x2 y1 y2 s1 s2}
set xmin -110.0
set xmax 110.0
set i 0
foreach net $nets {
    set track($net) [expr {-3.0 - 1.2*$i}]
    incr i
}
set channel_bottom [expr {$track(s2) - 0.25}]

# TRANSISTOR ROW
# phase 1 to the left of the axis and phase 2 its mirror image; source to the left, drain to the right
# name device w l left gate right body, for phase 1 then phase 2
set row {
    p1  pfet 2  1    x1  s1  vin x1      p3  pfet 2  1    x2  s2  vin x2
    p2  pfet 2  1    y1  a1  vin y1      p4  pfet 2  1    y2  a2  vin y2
    p9  pfet 2  1    y1  q1n a1  y1      p11 pfet 2  1    y2  q2n a2  y2
    p10 nfet 20 0.15 vss q1n a1  vss     p12 nfet 20 0.15 vss q2n a2  vss
    p5  pfet 2  1    x1  q1n s1  x1      p7  pfet 2  1    x2  q2n s2  x2
    p6  nfet 2  0.5  vss q1n s1  vss     p8  nfet 2  0.5  vss q2n s2  vss
    m12 nfet 10 0.15 vss q1n b1  vss     m14 nfet 10 0.15 vss q2n b2  vss
    m11 pfet 2  1    t1  q1n b1  t1      m13 pfet 2  1    t2  q2n b2  t2
    m9  pfet 1  1    vin b1  t1  t1      m10 pfet 1  1    vin b2  t2  t2
    m6  nfet 16 0.5  vss q1n q1d vss     m8  nfet 16 0.5  vss q2n q2d vss
    m5  pfet 4  0.5  vin q1n q1d vin     m7  pfet 4  0.5  vin q2n q2d vin
    m2  nfet 16 0.5  vss q1  q1n vss     m4  nfet 16 0.5  vss q2  q2n vss
    m1  pfet 4  0.5  vin q1  q1n vin     m3  pfet 4  0.5  vin q2  q2n vin
}
set rail 23.0
rect metal1 $xmin $rail $xmax [expr {$rail+0.6}]
set slot 0
foreach {name1 type1 w1 l1 left1 gate1 right1 body1 name2 type2 w2 l2 left2 gate2 right2 body2} $row {
    foreach side {-1 1} name [list $name1 $name2] type [list $type1 $type2] w [list $w1 $w2] l [list $l1 $l2] \
            left [list $left1 $left2] gate [list $gate1 $gate2] right [list $right1 $right2] body [list $body1 $body2] {
        set x [expr {$side*(4.0 + 8.0*$slot)}]
        if {$type eq "nfet"} {
            set halfw [expr {$l < 0.3 ? 1.0 : 1.175}]
            set yc [expr {$w/2.0 + 0.84}]
            set strip [expr {$yc - $w/2.0 + 0.155}]
            set ring [expr {$yc + $w/2.0 + 0.515}]
        } else {
            set halfw 1.155
            set yc [expr {$w/2.0 + 0.92}]
            set strip [expr {$yc - $w/2.0 + 0.18}]
            set ring [expr {$yc + $w/2.0 + 0.54}]
        }
        # the mirror image swaps the source and drain sides
        if {$side > 0} { lassign [list $right $left] left right }
        place $name sky130_fd_pr__${type}_01v8_lvt $x $yc 0 w $w l $l nf 1 guard 1 topc 0 botc 1 viagt 100
        set sd [expr {$l/2.0 + 0.145}]

        # gate, through an extended pad
        set gy [expr {$yc - $w/2.0 - 0.6}]
        rect metal1 [expr {$x-0.2}] [expr {$yc - $w/2.0 - 0.835}] [expr {$x+0.2}] [expr {$yc - $w/2.0 - 0.005}]
        via1 $x $gy
        drop $gate $x $gy $track($gate)

        # source and drain stubs over the guard ring
        foreach dir {-1 1} net [list $left $right] {
            set xv [expr {$x + $dir*($halfw + 0.8)}]
            set inner [expr {$x + $dir*($sd - 0.1)}]
            rect metal1 [expr {min($inner, $xv-0.2)}] $strip [expr {max($inner, $xv+0.2)}] [expr {$strip+0.4}]
            via1 $xv [expr {$strip+0.2}]
            drop $net $xv [expr {$strip+0.2}] $track($net)
        }

        # body: the nfet rings join the ground rail, each pfet well drops to its own net
        if {$type eq "nfet"} {
            rect metal1 [expr {$x-0.2}] $ring [expr {$x+0.2}] $rail
        } else {
            set xb [expr {$x + 1.15}]
            rect metal1 [expr {$x+0.5}] $ring [expr {$xb+0.2}] [expr {$ring+0.23}]
            rect metal1 [expr {$xb-0.2}] $ring [expr {$xb+0.2}] [expr {$ring+0.4}]
            via1 $xb [expr {$ring+0.2}]
            drop $body $xb [expr {$ring+0.2}] $track($body)
        }
    }
    incr slot
}

# ground rail to its track at the left end
via1 [expr {$xmin+0.3}] [expr {$rail+0.3}]
drop vss [expr {$xmin+0.3}] [expr {$rail+0.3}] $track(vss)

# CAPACITORS
# top row m3_1 units, bottom row m3_2 units; each capacitor has one unit in each row, placed point
# symmetric about the array centre, so every capacitor shares the centroid and each phase mirrors the other
# name top bottom size column: the output stack in the centre columns, the lift units outside; the columns
# sit on multiples of 8 um, so every drop of a plate falls between two transistors of the row
set upper {
    stack2a y1 s1 14 -16     stack4a y2 s2 14 16
    stack1a x1 b1 14 -40     stack3a x2 b2 14 40
    lift1a t1 q1d 15.7 -64   lift2a t2 q2d 15.7 64
}
set lower {
    stack4b y2 s2 14 -16     stack2b y1 s1 14 16
    stack3b x2 b2 14 -40     stack1b x1 b1 14 40
    lift2b t2 q2d 15.7 -64   lift1b t1 q1d 15.7 64
}
set upper_y [expr {$channel_bottom - 13.0}]
set lower_y [expr {$upper_y - 24.0}]

foreach {name top bottom size cx} $upper {
    set cy $upper_y
    set edge [expr {$cy + $size/2.0}]
    place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy 0 w $size l $size

    # top plate: metal4 over the edge, down to metal2 clear of the plate's own metal3
    rect metal4 [expr {$cx-7.2}] [expr {$edge-1.0}] [expr {$cx-5.2}] [expr {$edge+2.5}]
    rect metal3 [expr {$cx-7.7}] [expr {$edge+1.7}] [expr {$cx-5.2}] [expr {$edge+2.5}]
    rect via3 [expr {$cx-5.8}] [expr {$edge+1.8}] [expr {$cx-5.2}] [expr {$edge+2.4}]
    rect via2 [expr {$cx-7.6}] [expr {$edge+1.8}] [expr {$cx-7.0}] [expr {$edge+2.4}]
    drop $top [expr {$cx-7.3}] [expr {$edge+2.1}] $track($top)

    # bottom plate: metal3 tab
    rect metal3 [expr {$cx-0.3}] [expr {$edge-0.5}] [expr {$cx+1.7}] [expr {$edge+1.9}]
    rect via2 [expr {$cx+0.4}] [expr {$edge+1.2}] [expr {$cx+1.0}] [expr {$edge+1.8}]
    drop $bottom [expr {$cx+0.7}] [expr {$edge+1.5}] $track($bottom)
}

foreach {name top bottom size cx} $lower {
    set cy $lower_y
    set edge [expr {$cy + $size/2.0}]
    place $name sky130_fd_pr__cap_mim_m3_2 $cx $cy 0 w $size l $size

    # top plate: metal5 over the edge, then down the via stack
    rect metal5 [expr {$cx-8.0}] [expr {$edge-1.5}] [expr {$cx-6.0}] [expr {$edge+3.9}]
    rect via4 [expr {$cx-8.0}] [expr {$edge+1.9}] [expr {$cx-6.0}] [expr {$edge+3.9}]
    rect metal4 [expr {$cx-8.0}] [expr {$edge+1.9}] [expr {$cx-3.0}] [expr {$edge+3.9}]
    rect via3 [expr {$cx-3.8}] [expr {$edge+2.6}] [expr {$cx-3.2}] [expr {$edge+3.2}]
    rect metal3 [expr {$cx-9.1}] [expr {$edge+2.5}] [expr {$cx-3.1}] [expr {$edge+3.3}]
    rect via2 [expr {$cx-9.0}] [expr {$edge+2.6}] [expr {$cx-8.4}] [expr {$edge+3.2}]
    drop $top [expr {$cx-8.7}] [expr {$edge+2.9}] $track($top)

    # bottom plate: metal4 tab
    rect metal4 [expr {$cx-1.5}] [expr {$edge-0.5}] [expr {$cx+0.5}] [expr {$edge+1.9}]
    rect metal3 [expr {$cx-1.5}] [expr {$edge+1.1}] [expr {$cx+0.5}] [expr {$edge+1.9}]
    rect via3 [expr {$cx-0.1}] [expr {$edge+1.2}] [expr {$cx+0.5}] [expr {$edge+1.8}]
    rect via2 [expr {$cx-1.0}] [expr {$edge+1.2}] [expr {$cx-0.4}] [expr {$edge+1.8}]
    drop $bottom [expr {$cx-0.7}] [expr {$edge+1.5}] $track($bottom)
}

# CHECK
# two nets' metal2 drops must never overlap
set count [llength $verticals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] na ax1 ax2 ay1 ay2
    for {set j [expr {$i+1}]} {$j < $count} {incr j} {
        lassign [lindex $verticals $j] nb bx1 bx2 by1 by2
        if {$na ne $nb && $ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
            puts stderr "kp_boost: metal2 of $na and $nb overlap near x = $ax1"
            exit 1
        }
    }
}

# TRACKS
foreach net $nets {
    set left $xmax
    set track_end($net) $xmin
    foreach v $verticals {
        lassign $v name x1 x2
        if {$name eq $net} {
            set left [expr {min($left, $x1)}]
            set track_end($net) [expr {max($track_end($net), $x2)}]
        }
    }
    rect metal1 $left [expr {$track($net)-0.25}] $track_end($net) [expr {$track($net)+0.25}]
}

# PORTS
set index 1
foreach net {vin q1 q2 a1 a2 vss} {
    box [fmt [expr {$track_end($net)-1.0}]]um [fmt [expr {$track($net)-0.2}]]um [fmt $track_end($net)]um [fmt [expr {$track($net)+0.2}]]um
    label $net e metal1
    port make $index
    incr index
}

select top cell
gds write kp_boost.gds
quit -noprompt
