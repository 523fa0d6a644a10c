# ---------------------------------------------------------------------------
# vcdl.tcl    Delay line, band loads and bias in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# One cut from metal n to metal n+1, with pads of side pad on both metals.
# Metal1 under Via1 is kept narrow so that it fits a 0.26 um strip.
proc via {n x y {pad 0.30}} {
    set metals {- m1 m2 m3 m4 m5 m6}
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set lower [lindex $metals $n]
    set upper [lindex $metals [expr {$n + 1}]]
    if {$n == 1} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    } else {
        rect $lower [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
    }
    rect $upper [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
}

# Stacked cuts from metal low to metal high
proc stack {low high x y} {
    for {set n $low} {$n < $high} {incr n} {
        via $n $x $y 0.40
    }
}

# TopVia1 from Metal5 to TopMetal1
proc topvia {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

proc pin {name layer x1 y1 x2 y2 {isport 1}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    if {$isport} {
        port make
    }
}

# Pad of 0.8 um on Metal2 centred at (x, y)
proc pad {name x y {isport 1}} {
    pin $name m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] $isport
}

# Place a kit cell with its own origin at (x, y)
proc place {name x y generator args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $def child 0 0
    identify $name
    select clear
}

proc save_gds {cell} {
    load $cell
    select top cell
    gds write build/layout/$cell.gds
}

# ---------------------------------------------------------------------------
# Transistor with its own geometry
# ---------------------------------------------------------------------------

# The kit's generator takes w per finger and centres the gate on the
# origin; with the gate contacted on one side only, the diffusion moves
# 0.095 um away from the contact. Vias are drawn here, not by the generator.
proc mos {name type w l nf x y gate} {
    set topc [expr {$gate eq "top"}]
    set botc [expr {!$topc}]
    set finger [expr {$w / $nf}]
    place $name $x $y sg13g2::sg13_lv_$type w $finger l $l nf $nf m 1 guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 conn_gates 0

    set pitch [expr {$l + 0.38}]
    set centre [expr {$topc ? $y - 0.095 : $y + 0.095}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [snap [expr {$x + ($i - $nf / 2.0) * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [snap [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]]
    }
    set bottom [snap [expr {$centre - $finger / 2.0}]]
    set top [snap [expr {$centre + $finger / 2.0}]]
    set gatey [snap [expr {$topc ? $top + 0.22 : $bottom - 0.22}]]
    set gatehalf [expr {max(0.13, ($l - 0.04) / 2.0)}]
    return [dict create strips $strips gates $gates bottom $bottom top $top \
        gatey $gatey gatehalf $gatehalf]
}

proc strip {device index} {
    return [lindex [dict get $device strips] $index]
}

# Metal1 bar over every gate contact, stretched to reach x
proc gatebar {device {reach {}}} {
    set gates [dict get $device gates]
    set half [dict get $device gatehalf]
    set left [expr {[lindex $gates 0] - $half}]
    set right [expr {[lindex $gates end] + $half}]
    if {$reach ne ""} {
        set left [expr {min($left, $reach - 0.1)}]
        set right [expr {max($right, $reach + 0.1)}]
    }
    hwire m1 $left $right [dict get $device gatey] 0.16
}

# Metal1 strip of a diffusion contact carried on to y
proc extend {device index y} {
    set x [strip $device $index]
    set edge [expr {$y > [dict get $device top] ? [dict get $device top] - 0.07 : [dict get $device bottom] + 0.07}]
    vwire m1 $x $edge $y 0.26
}

# Via1 on a diffusion strip, near its low or high end or at y
proc stripvia {device index where} {
    set x [strip $device $index]
    switch -- $where {
        low     {set y [expr {[dict get $device bottom] + 0.22}]}
        high    {set y [expr {[dict get $device top] - 0.22}]}
        default {set y $where}
    }
    via 1 $x $y
    return [list $x [snap $y]]
}

# ---------------------------------------------------------------------------
# Rails and taps
# ---------------------------------------------------------------------------

proc vss_rail {width} {
    pin vss m1 0 0 $width 1.0
    rect psc 0.4 0.35 [expr {$width - 0.4}] 0.65
    rect psd 0.33 0.28 [expr {$width - 0.33}] 0.72
}

proc vdd_rail {width y} {
    pin vdd m1 0 $y $width [expr {$y + 1.0}]
    rect nsc 0.4 [expr {$y + 0.35}] [expr {$width - 0.4}] [expr {$y + 0.65}]
    rect nsd 0.33 [expr {$y + 0.28}] [expr {$width - 0.33}] [expr {$y + 0.72}]
}

# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

# Columns from the left: MP1/MN1 (in), MPS1/MNS1, MPS2/MNS2, MP2/MN2,
# MP3/MN3, MP4/MN4. The starving pairs sit side by side so that one gate
# bar serves each bias. Rows: vss, nmos (gates up), channel at the in/out
# height, pmos (gates down), vdd.
proc draw_stage {width load1x load2x} {
    load vcdl_stage
    cellname delete vcdl_stage
    load vcdl_stage

    set nbottom 2.2
    set ptop    19.4
    set io      9.4
    set strapn  2.6
    set strapp  18.9

    set xb $load1x
    set xa [expr {$xb + 3.57}]
    set xd [expr {$xa + 5.4}]
    set xm [expr {($xa + $xd) / 2.0}]
    set xc [expr {$xd + 3.3}]
    set xe [expr {$xc + 2.5}]
    set xf [expr {$xe + 2.6}]

    # devices
    set mp1  [mos xmp1  pmos 8  0.13 2 $xb [expr {$ptop - 4 / 2.0 - 0.095}] bottom]
    set mps1 [mos xmps1 pmos 24 0.5  4 $xa [expr {$ptop - 6 / 2.0 - 0.095}] bottom]
    set mps2 [mos xmps2 pmos 24 0.5  4 $xd [expr {$ptop - 6 / 2.0 - 0.095}] bottom]
    set mp2  [mos xmp2  pmos 9  0.13 1 $xc [expr {$ptop - 9 / 2.0 - 0.095}] bottom]
    set mp3  [mos xmp3  pmos 9  0.13 1 $xe [expr {$ptop - 9 / 2.0 - 0.095}] bottom]
    set mp4  [mos xmp4  pmos 8  0.13 2 $xf [expr {$ptop - 4 / 2.0 - 0.095}] bottom]

    set mn1  [mos xmn1  nmos 4  0.13 1 [expr {$xb + 0.255}] [expr {$nbottom + 2.0 + 0.095}] top]
    set mns1 [mos xmns1 nmos 12 1.0  2 $xa [expr {$nbottom + 3.0 + 0.095}] top]
    set mns2 [mos xmns2 nmos 12 1.0  2 $xd [expr {$nbottom + 3.0 + 0.095}] top]
    set mn2  [mos xmn2  nmos 6  0.13 1 $xc [expr {$nbottom + 3.0 + 0.095}] top]
    set mn3  [mos xmn3  nmos 6  0.13 1 $xe [expr {$nbottom + 3.0 + 0.095}] top]
    set mn4  [mos xmn4  nmos 4  0.13 1 [expr {$xf - 0.255}] [expr {$nbottom + 2.0 + 0.095}] top]

    # wells, taps and rails
    rect nwell 0 9.8 $width 21.7
    vss_rail $width
    vdd_rail $width [expr {$ptop + 1.0}]
    foreach {device strips} [list $mps1 {1 3} $mps2 {1 3} $mp3 {0} $mp4 {0 2}] {
        foreach index $strips {
            extend $device $index [expr {$ptop + 1.0}]
        }
    }
    foreach {device strips} [list $mns1 {1} $mns2 {1} $mn3 {0} $mn4 {0}] {
        foreach index $strips {
            extend $device $index 1.0
        }
    }

    # starved sources
    foreach {strapy devices} [list $strapp [list $mp1 {0 2} $mps1 {0 2 4}] \
                                   $strapp [list $mps2 {0 2 4} $mp2 {0}] \
                                   $strapn [list $mn1 {1} $mns1 {0 2}] \
                                   $strapn [list $mns2 {0 2} $mn2 {0}]] {
        set xs {}
        foreach {device strips} $devices {
            foreach index $strips {
                lappend xs [lindex [stripvia $device $index $strapy] 0]
            }
        }
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $strapy 0.30
    }

    # bias gates
    gatebar $mps1 $xd
    gatebar $mps2 $xa
    gatebar $mns1 $xd
    gatebar $mns2 $xa
    set bpx [expr {$xm - 0.6}]
    set bnx [expr {$xm + 0.6}]
    set bpy [expr {[dict get $mps1 gatey] - 0.15}]
    set bny [expr {[dict get $mns1 gatey] + 0.15}]
    via 1 $bpx $bpy
    via 1 $bnx $bny
    vwire m2 $bpx $bpy 0.5 0.3
    vwire m2 $bnx $bny 0.5 0.3
    pad vbp $bpx 0.5
    pad vbn $bnx 0.5

    # inverters: gate spine on Metal1, output on Metal2
    set spines {}
    foreach {pdev ndev outp outn spine} [list \
            $mp1 $mn1 1 0 [expr {$xb - 0.75}] \
            $mp2 $mn2 1 1 [expr {$xc - 0.8}] \
            $mp3 $mn3 1 1 [expr {$xe - 0.8}] \
            $mp4 $mn4 1 1 [expr {$xf - 1.0}]] {
        gatebar $pdev $spine
        gatebar $ndev $spine
        vwire m1 $spine [dict get $ndev gatey] [dict get $pdev gatey] 0.2
        set top [lindex [stripvia $pdev $outp low] 1]
        set bottom [lindex [stripvia $ndev $outn high] 1]
        set x [strip $pdev $outp]
        vwire m2 $x $bottom $top 0.2
        via 1 $x $io
        lappend spines $spine $x
    }
    lassign $spines spine1 out1 spine2 out2 spine3 out3 spine4 out4

    # load1 and load2 on to their pads
    foreach {x ndev} [list $out1 $mn1 $out2 $mn2] {
        vwire m2 $x 0.35 [dict get $ndev top] 0.2
    }
    hwire m2 [expr {$out2 + 0.1}] $load2x 0.5 0.3
    pad load1 $out1 0.5
    pad load2 $load2x 0.5

    # channel
    hwire m1 0.4 $spine1 $io 0.3
    hwire m1 $out1 $spine2 $io 0.3
    hwire m1 $out2 $spine3 $io 0.3
    hwire m1 $out3 $spine4 $io 0.3
    hwire m1 $out4 [expr {$width - 0.4}] $io 0.3
    via 1 0.4 $io
    via 1 [expr {$width - 0.4}] $io
    pad in 0.4 $io
    pad out [expr {$width - 0.4}] $io
}

# ---------------------------------------------------------------------------
# Band load
# ---------------------------------------------------------------------------

# Capacitors in a row with their bottoms aligned and each switch under its
# own capacitor. Bottom plates reach the switch drains through Metal2 to
# Metal5 stacks. A Metal1 strip from a drain would pass too close to the
# gate contact, so every drain leaves on Metal2. The top plates share one
# TopMetal1 bar along the bottom of the capacitors, and the load stack
# sits over band[1]'s capacitor, whose TopMetal1 is wide enough to carry
# the bar up without a notch.
proc band_load_columns {} {
    set columns {}
    set left 0.4
    foreach {band size switch} {4 6.33 4 3 4.47 2 2 3.16 1 1 2.24 0.5 0 1.59 0.3} {
        set centre [expr {$left + 0.6 + $size / 2.0}]
        lappend columns [dict create band $band size $size switch $switch centre $centre]
        set left [expr {$left + $size + 1.2 + 0.6}]
    }
    return $columns
}

proc band_load_width {} {
    set last [lindex [band_load_columns] end]
    return [snap [expr {[dict get $last centre] + [dict get $last size] / 2.0 + 0.6 + 0.4}]]
}

proc band_load_tap {} {
    foreach column [band_load_columns] {
        if {[dict get $column band] == 1} {
            return [dict get $column centre]
        }
    }
}

proc draw_band_load {} {
    load band_load
    cellname delete band_load
    load band_load

    set width     [band_load_width]
    set switchy   1.8
    set stacky    6.7
    set capbottom 7.1
    set loady     11.2
    set height    [expr {$capbottom + 6.33 + 0.6}]

    vss_rail $width

    set first {}
    set last {}
    foreach column [band_load_columns] {
        set band [dict get $column band]
        set size [dict get $column size]
        set centre [dict get $column centre]
        set w [dict get $column switch]

        # switch
        set device [mos xms$band nmos $w 0.13 1 $centre [expr {$switchy + $w / 2.0 + 0.095}] top]
        extend $device 0 1.0
        set gatex [expr {$centre - 0.905}]
        gatebar $device $gatex
        via 1 $gatex [dict get $device gatey]
        vwire m2 $gatex [dict get $device gatey] 0.5 0.3
        pad band\[$band\] $gatex 0.5

        set drainx [strip $device 1]
        if {$w >= 1} {
            set drainy [lindex [stripvia $device 1 high] 1]
        } else {
            set drainy [snap [expr {([dict get $device bottom] + [dict get $device top]) / 2.0}]]
            rect via1 [expr {$drainx - 0.1}] [expr {$drainy - 0.1}] [expr {$drainx + 0.1}] [expr {$drainy + 0.1}]
            rect m1 [expr {$drainx - 0.15}] [expr {$drainy - 0.25}] [expr {$drainx + 0.15}] [expr {$drainy + 0.105}]
            rect m2 [expr {$drainx - 0.15}] [expr {$drainy - 0.15}] [expr {$drainx + 0.15}] [expr {$drainy + 0.15}]
        }
        vwire m2 $drainx $drainy $stacky 0.3
        stack 2 5 $drainx $stacky
        vwire m5 $drainx [expr {$stacky - 0.2}] $capbottom 0.6

        # capacitor
        set args [list w $size l $size]
        if {$size < 2.0} {
            lappend args wmin 1.14 lmin 1.14
        }
        place xc$band $centre [expr {$capbottom + $size / 2.0}] sg13g2::cap_cmim {*}$args
        if {$first eq ""} {
            set first [expr {$centre - $size / 2.0 + 0.2}]
        }
        set last [expr {$centre + max($size / 2.0 - 0.2, 0.82)}]
    }

    # top plates and the load stack
    rect m6 $first [expr {$capbottom + 0.2}] $last [expr {$capbottom + 1.84}]
    set tapx [band_load_tap]
    vwire m6 $tapx [expr {$capbottom + 0.2}] [expr {$loady + 0.82}] 1.64
    topvia $tapx $loady
    stack 2 5 $tapx $loady
    pin load m2 [expr {$tapx - 0.4}] [expr {$loady - 0.4}] [expr {$tapx + 0.4}] [expr {$height + 1.0}]

    # The schematic's vdd reaches no device; the rail keeps the port.
    pin vdd m1 0 $height $width [expr {$height + 1.0}]
}

# ---------------------------------------------------------------------------
# Line
# ---------------------------------------------------------------------------

proc label_at {name layer x1 y1 x2 y2 {isport 1}} {
    pin $name $layer $x1 $y1 $x2 $y2 $isport
}

proc put {cell name x y {orientation {}}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $name
    select clear
}

# Port position of a placed instance, read from the cell's own label
proc port_box {cell name dx dy {mirror {}}} {
    load $cell
    select top cell
    findlabel $name
    set values [box values]
    select clear
    load vcdl
    select top cell
    lassign $values x1 y1 x2 y2
    if {$mirror ne ""} {
        return [list [expr {$dx - $x2}] [expr {$dy + $y1}] [expr {$dx - $x1}] [expr {$dy + $y2}]]
    }
    return [list [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]]
}

proc box_centre {values} {
    lassign $values x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Rows from the bottom: band buses, band loads, vbp/vbn buses, stages, tap
# labels. The b load of every stage is mirrored so that both load pads fall
# under the stage's load1 and load2 pads.
proc draw_line {origin} {
    load vcdl
    cellname delete vcdl
    load vcdl
    units microns

    set loadwidth [band_load_width]
    set pitch     [expr {2 * $loadwidth}]
    load band_load
    select top cell
    lassign [box values] - - - loadheight
    load vcdl_stage
    select top cell
    lassign [box values] - - - stageheight
    load vcdl

    set busy   {4 0.5 3 1.3 2 2.1 1 2.9 0 3.7}
    set loady  4.6
    set biasy  [list vbp [expr {$loady + $loadheight + 0.8}] vbn [expr {$loady + $loadheight + 1.6}]]
    set stagey [expr {$loady + $loadheight + 2.4}]
    set right  [expr {$origin + 5 * $pitch}]

    # cells
    for {set k 1} {$k <= 5} {incr k} {
        set x [expr {$origin + ($k - 1) * $pitch}]
        put vcdl_stage xs$k $x $stagey
        put band_load xl${k}a $x $loady
        put band_load xl${k}b [expr {$x + $pitch}] $loady h
    }

    # band buses
    foreach {band y} $busy {
        hwire m3 [expr {$origin - 2.0}] $right $y 0.4
        label_at band\[$band\] m3 [expr {$origin - 2.0}] [expr {$y - 0.2}] [expr {$origin - 1.2}] [expr {$y + 0.2}]
    }
    for {set k 1} {$k <= 5} {incr k} {
        set x [expr {$origin + ($k - 1) * $pitch}]
        foreach {side dx mirror} [list a $x {} b [expr {$x + $pitch}] h] {
            foreach column [band_load_columns] {
                set band [dict get $column band]
                set gatex [expr {[dict get $column centre] - 0.905}]
                set px [expr {$mirror eq "" ? $dx + $gatex : $dx - $gatex}]
                set y [dict get $busy $band]
                vwire m2 $px [expr {$loady + 0.5}] $y 0.4
                via 2 $px $y 0.4
            }
        }
    }

    # vbp and vbn buses
    foreach {net y} $biasy {
        hwire m3 [expr {$origin - 2.0}] $right $y 0.4
        for {set k 1} {$k <= 5} {incr k} {
            set x [expr {$origin + ($k - 1) * $pitch}]
            lassign [box_centre [port_box vcdl_stage $net $x $stagey]] px py
            vwire m2 $px $py $y 0.4
            via 2 $px $y 0.4
        }
    }

    # starved nodes down to their loads
    for {set k 1} {$k <= 5} {incr k} {
        set x [expr {$origin + ($k - 1) * $pitch}]
        foreach {pin side dx mirror} [list load1 a $x {} load2 b [expr {$x + $pitch}] h] {
            lassign [box_centre [port_box vcdl_stage $pin $x $stagey]] px py
            lassign [port_box band_load load $dx $loady $mirror] - - - top
            vwire m2 $px [expr {$top - 0.5}] $py 0.4
            set name [expr {$side eq "a" ? "a$k" : "b$k"}]
            label_at $name m2 [expr {$px - 0.2}] [expr {$top + 0.2}] [expr {$px + 0.2}] [expr {$top + 0.6}] 0
        }
    }

    # taps: equal stubs on Metal3 up to the labels over the stages
    set io [lindex [box_centre [port_box vcdl_stage in $origin $stagey]] 1]
    set labely [expr {$stagey + $stageheight + 1.0}]
    set names {in n1 n2 n3 n4}
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$origin + $k * $pitch + ($k == 0 ? 0.4 : -0.4)}]
        via 2 $x $io 0.4
        vwire m3 $x $io $labely 0.4
        label_at [lindex $names $k] m3 [expr {$x - 0.4}] $labely [expr {$x + 0.4}] [expr {$labely + 0.8}]
    }
    set x [expr {$right - 0.4}]
    label_at n5 m2 [expr {$x - 0.4}] [expr {$io - 0.4}] [expr {$x + 0.4}] [expr {$io + 0.4}] 0

    # supplies: band-load vss on the left, band-load vdd on the right
    set stagevss [expr {$stagey + 0.5}]
    set stagevdd [expr {$stagey + $stageheight - 0.8}]
    set loadvdd  [expr {$loady + $loadheight - 0.5}]
    rect m1 [expr {$origin - 1.6}] $loady $origin [expr {$loady + 1.0}]
    rect m1 [expr {$origin - 1.6}] $stagey $origin [expr {$stagey + 1.0}]
    rect m1 [expr {$origin - 1.6}] $loady [expr {$origin - 0.6}] [expr {$stagey + 1.0}]
    rect m1 $right [expr {$loadvdd - 0.5}] [expr {$right + 1.6}] [expr {$loadvdd + 0.5}]
    rect m1 $right [expr {$stagevdd - 0.5}] [expr {$right + 1.6}] [expr {$stagevdd + 0.5}]
    rect m1 [expr {$right + 0.6}] [expr {$loadvdd - 0.5}] [expr {$right + 1.6}] [expr {$stagevdd + 0.5}]
    label_at vss m1 [expr {$origin - 1.6}] $stagey [expr {$origin - 0.6}] [expr {$stagey + 1.0}]
    label_at vdd m1 [expr {$right + 0.6}] [expr {$stagevdd - 0.5}] [expr {$right + 1.6}] [expr {$stagevdd + 0.5}]

    return [dict create biasy $biasy stagey $stagey]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

set stage_width [expr {2 * [band_load_width]}]
set load1x      [band_load_tap]

file mkdir build/layout
draw_band_load
save_gds band_load
draw_stage $stage_width $load1x [expr {$stage_width - $load1x}]
save_gds vcdl_stage
set line [draw_line 40.0]
foreach {net y} [dict get $line biasy] {
    label_at $net m3 38.0 [expr {$y - 0.2}] 38.8 [expr {$y + 0.2}]
}
save_gds vcdl
quit -noprompt
