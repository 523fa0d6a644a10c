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

# Magic writes rppd without EXTBlock, so finish.py adds it to each GDS
# that holds the bias
proc finish_gds {cell} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set gds build/layout/$cell.gds
    puts [exec $python layout/finish.py $gds $gds]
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
    set nstrap  2.6
    set pstrap  18.9

    set first   $load1x
    set starve1 [expr {$first + 3.57}]
    set starve2 [expr {$starve1 + 5.4}]
    set between [expr {($starve1 + $starve2) / 2.0}]
    set second  [expr {$starve2 + 3.3}]
    set third   [expr {$second + 2.5}]
    set fourth  [expr {$third + 2.6}]

    # devices
    set mp1  [mos xmp1  pmos 8  0.13 2 $first [expr {$ptop - 4 / 2.0 - 0.095}] bottom]
    set mps1 [mos xmps1 pmos 24 0.5  4 $starve1 [expr {$ptop - 6 / 2.0 - 0.095}] bottom]
    set mps2 [mos xmps2 pmos 24 0.5  4 $starve2 [expr {$ptop - 6 / 2.0 - 0.095}] bottom]
    set mp2  [mos xmp2  pmos 9  0.13 1 $second [expr {$ptop - 9 / 2.0 - 0.095}] bottom]
    set mp3  [mos xmp3  pmos 9  0.13 1 $third [expr {$ptop - 9 / 2.0 - 0.095}] bottom]
    set mp4  [mos xmp4  pmos 8  0.13 2 $fourth [expr {$ptop - 4 / 2.0 - 0.095}] bottom]

    set mn1  [mos xmn1  nmos 4  0.13 1 [expr {$first + 0.255}] [expr {$nbottom + 2.0 + 0.095}] top]
    set mns1 [mos xmns1 nmos 12 1.0  2 $starve1 [expr {$nbottom + 3.0 + 0.095}] top]
    set mns2 [mos xmns2 nmos 12 1.0  2 $starve2 [expr {$nbottom + 3.0 + 0.095}] top]
    set mn2  [mos xmn2  nmos 6  0.13 1 $second [expr {$nbottom + 3.0 + 0.095}] top]
    set mn3  [mos xmn3  nmos 6  0.13 1 $third [expr {$nbottom + 3.0 + 0.095}] top]
    set mn4  [mos xmn4  nmos 4  0.13 1 [expr {$fourth - 0.255}] [expr {$nbottom + 2.0 + 0.095}] top]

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
    foreach {strapy devices} [list $pstrap [list $mp1 {0 2} $mps1 {0 2 4}] \
                                   $pstrap [list $mps2 {0 2 4} $mp2 {0}] \
                                   $nstrap [list $mn1 {1} $mns1 {0 2}] \
                                   $nstrap [list $mns2 {0 2} $mn2 {0}]] {
        set xs {}
        foreach {device strips} $devices {
            foreach index $strips {
                lappend xs [lindex [stripvia $device $index $strapy] 0]
            }
        }
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $strapy 0.30
    }

    # bias gates
    gatebar $mps1 $starve2
    gatebar $mps2 $starve1
    gatebar $mns1 $starve2
    gatebar $mns2 $starve1
    set vbpx [expr {$between - 0.6}]
    set vbnx [expr {$between + 0.6}]
    set vbpy [expr {[dict get $mps1 gatey] - 0.15}]
    set vbny [expr {[dict get $mns1 gatey] + 0.15}]
    via 1 $vbpx $vbpy
    via 1 $vbnx $vbny
    vwire m2 $vbpx $vbpy 0.5 0.3
    vwire m2 $vbnx $vbny 0.5 0.3
    pad vbp $vbpx 0.5
    pad vbn $vbnx 0.5

    # inverters: gate spine on Metal1, output on Metal2
    set spines {}
    foreach {pdevice ndevice pstrip nstrip spine} [list \
            $mp1 $mn1 1 0 [expr {$first - 0.75}] \
            $mp2 $mn2 1 1 [expr {$second - 0.8}] \
            $mp3 $mn3 1 1 [expr {$third - 0.8}] \
            $mp4 $mn4 1 1 [expr {$fourth - 1.0}]] {
        gatebar $pdevice $spine
        gatebar $ndevice $spine
        vwire m1 $spine [dict get $ndevice gatey] [dict get $pdevice gatey] 0.2
        set top [lindex [stripvia $pdevice $pstrip low] 1]
        set bottom [lindex [stripvia $ndevice $nstrip high] 1]
        set x [strip $pdevice $pstrip]
        vwire m2 $x $bottom $top 0.2
        via 1 $x $io
        lappend spines $spine $x
    }
    lassign $spines spine1 out1 spine2 out2 spine3 out3 spine4 out4

    # load1 and load2 on to their pads
    foreach {x ndevice} [list $out1 $mn1 $out2 $mn2] {
        vwire m2 $x 0.35 [dict get $ndevice top] 0.2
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
# Bias
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Bias geometry helpers
# ---------------------------------------------------------------------------

proc bias_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc bias_rect {layer x0 y0 x1 y1} {
    box values [bias_grid $x0]um [bias_grid $y0]um [bias_grid $x1]um [bias_grid $y1]um
    paint $layer
}

# Via1 landing of 0.3 um on both metals, cut painted at the end
proc bias_via {x y} {
    bias_rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bias_rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lappend ::bias_cuts [list $x $y]
}

proc bias_port {name layer x0 y0 x1 y1} {
    bias_rect $layer $x0 $y0 $x1 $y1
    box values [bias_grid $x0]um [bias_grid $y0]um [bias_grid $x1]um [bias_grid $y1]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Generator cell with its lower-left corner at (x, y); checks where it landed
proc bias_place {device name x y params} {
    box values [bias_grid $x]um [bias_grid $y]um [bias_grid $x]um [bias_grid $y]um
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    set found [select bbox]
    select clear
    if {abs([lindex $found 0] - [bias_grid $x]) > 0.001 || abs([lindex $found 1] - [bias_grid $y]) > 0.001} {
        error "$name placed at $found, expected $x $y"
    }
    return $found
}

# ---------------------------------------------------------------------------
# MOS geometry
# ---------------------------------------------------------------------------

# The kit's generator draws fingers at a pitch of l + 0.38 um with contact
# strips 0.15 um inside the diffusion ends; a PMOS cell carries 0.31 um of
# well beyond its diffusion. Gate contacts are on the channel side only.
proc bias_mos_shape {type width length fingers x0} {
    set pitch [expr {$length + 0.38}]
    set margin [expr {$type eq "p" ? 0.31 : 0.0}]
    set left [expr {$x0 + $margin}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$left + 0.15 + $k * $pitch}]
    }
    set right [expr {$left + $fingers * $pitch + 0.3}]
    return [dict create type $type w $width l $length nf $fingers pitch $pitch \
                x0 $x0 left $left right $right cell_right [expr {$right + $margin}] \
                strips $strips]
}

# x ranges where the drain and gate risers can leave the device
proc bias_mos_ranges {shape} {
    set strips [dict get $shape strips]
    set fingers [dict get $shape nf]
    set first [lindex $strips 0]
    if {$fingers == 1} {
        set gate [expr {$first + [dict get $shape pitch] / 2.0}]
        return [list [list $first $first] [list $gate $gate]]
    }
    set last_drain [lindex $strips [expr {$fingers % 2 ? $fingers - 1 : $fingers}]]
    return [list [list $first $last_drain] [list $first [lindex $strips end]]]
}

# ---------------------------------------------------------------------------
# Riser placement
# ---------------------------------------------------------------------------

# Risers run in Metal2 from a terminal to its Metal1 track in the channel.
# No two risers share an x (0.6 um apart at least), so the channel needs
# no doglegs and rows above and below never meet.
proc bias_pick {range preferred} {
    lassign $range low high
    set candidates [list [bias_grid $low] [bias_grid $high]]
    for {set x [expr {$low + 0.05}]} {$x < $high} {set x [expr {$x + 0.05}]} {
        lappend candidates [bias_grid $x]
    }
    set candidates [lsort -command [list apply {{preferred a b} {
        expr {abs($a - $preferred) < abs($b - $preferred) ? -1 : 1}
    }} $preferred] $candidates]
    foreach x $candidates {
        set free 1
        foreach taken $::bias_taken {
            if {abs($taken - $x) < 0.6 - 1e-6} { set free 0; break }
        }
        if {$free} {
            lappend ::bias_taken $x
            return $x
        }
    }
    error "no riser position in $range"
}

# ---------------------------------------------------------------------------
# Cell vcdl_bias
# ---------------------------------------------------------------------------

# NMOS row on the vss rail with the rppd block over its short devices,
# channel, PMOS row under the vdd rail
proc draw_bias {} {
    load vcdl_bias
    set ::bias_cuts {}
    set ::bias_taken {}

    # Devices: name, type, finger width, length, fingers, drain, gate, source.
    # The generator takes w per finger. MPS is 53.9 um in 9 fingers, drawn
    # as 5.99 um on the grid (0.02% wide).
    set pmos_row {
        {MD1 p 5    0.5 12 d1  vctrl_p s1}
        {MD2 p 5    0.5 12 d2  vctrl_n s2}
        {MT1 p 8    2   8  s1  pb      vdd}
        {MT2 p 8    2   8  s2  pb      vdd}
        {MP0 p 8    2   8  pb  pb      vdd}
        {MPC p 8    2   8  gc  pb      vdd}
        {MQ1 p 8    2   2  q1  q1      vdd}
        {MQ2 p 8    2   2  q2  q2      vdd}
        {MP1 p 8    2   2  g1  q1      vdd}
        {MP2 p 8    2   2  g2  q2      vdd}
        {MK1 p 8    2   2  gb  q1      vdd}
        {MK2 p 8    2   2  gn  q2      vdd}
        {MPS p 5.99 0.5 9  sq  sq      vdd}
        {MPM p 6    0.5 8  vbn sq      vdd}
        {MPB p 6    0.5 4  vbp vbp     vdd}
    }
    set nmos_row {
        {MN0 n 4    2   1  pb  nref    vss}
        {MOF n 5.79 2   1  gb  nref    vss}
        {MA1 n 8    2   2  d1  d1      vss}
        {MA2 n 8    2   2  d2  d2      vss}
        {MF1 n 8    2   2  q1  d1      vss}
        {MF2 n 8    2   2  q2  d2      vss}
        {RES}
        {MB  n 2    1   38 gn  gn      vss}
        {MS  n 2    1   6  sq  g1      vss}
        {M2  n 2    1   12 sq  gb      vss}
        {MC  n 2    1   1  sq  gc      vss}
        {MNB n 6    1   2  vbn vbn     vss}
        {MNP n 6    1   2  vbp vbn     vss}
    }

    # Resistors: name, length, row, offset in the block, left and right nets
    set resistors {
        {RDEG 50.97 0 0.0  s1 s2}
        {RC   49.22 1 0.9  gc gn}
        {RB   34.30 2 1.8  gb gn}
        {RL1  15.52 2 38.0 g1 gn}
        {RL2  15.52 3 38.9 g2 gn}
    }
    set resistor_pitch 1.4
    set resistor_base  4.7

    # Fixed heights
    set rail      1.0
    set nmos_foot 1.5
    set edge      2.0

    # ---------------------------------------------------------------
    # Horizontal placement
    # ---------------------------------------------------------------

    # MD1 and MD2 sit in wells of their own, 1.8 um from any other well
    # (NW.b1), with room on their left for the source riser
    set x $edge
    set pmos {}
    foreach device $pmos_row {
        lassign $device name type width length fingers drain gate source
        if {$name in {MD1 MD2}} {
            set x [expr {$x + 0.75}]
        }
        set shape [bias_mos_shape $type $width $length $fingers $x]
        dict set shape name $name
        dict set shape nets [list $drain $gate $source]
        lappend pmos $shape
        set x [dict get $shape cell_right]
        set x [expr {$x + ($name in {MD1 MD2} ? 1.8 : 0.6)}]
    }
    set pmos_end $x

    # NMOS row starts clear of the MD1 source riser
    set x [expr {$edge + 1.2}]
    set nmos {}
    foreach device $nmos_row {
        lassign $device name type width length fingers drain gate source
        if {$name eq "RES"} {
            set block_left $x
            continue
        }
        set shape [bias_mos_shape $type $width $length $fingers $x]
        dict set shape name $name
        dict set shape nets [list $drain $gate $source]
        lappend nmos $shape
        set x [expr {[dict get $shape cell_right] + 1.0}]
    }
    set nmos_end $x

    set width [bias_grid [expr {max($pmos_end, $nmos_end) + $edge - 0.6}]]

    # ---------------------------------------------------------------
    # Risers
    # ---------------------------------------------------------------

    # Each riser is net, x, kind and owner. Resistor ends come first
    # because they cannot move.
    set risers {}
    foreach resistor $resistors {
        lassign $resistor rname rlength row offset left_net right_net
        set start [expr {$block_left + $offset}]
        set ends [list [expr {$start + 0.15}] [expr {$start + $rlength + 0.86 - 0.15}]]
        foreach end $ends net [list $left_net $right_net] {
            lappend ::bias_taken [bias_grid $end]
            lappend risers [list $net [bias_grid $end] res [list $row]]
        }
    }

    # MD sources leave on their left side, outside the drain strap
    foreach shape $pmos {
        if {[dict get $shape name] in {MD1 MD2}} {
            set x [bias_grid [expr {[dict get $shape left] - 0.6}]]
            lappend ::bias_taken $x
            lappend risers [list [lindex [dict get $shape nets] 2] $x source [dict get $shape name]]
        }
    }

    # Single-finger devices pick first, as each has one place only
    set ordered {}
    foreach shape [concat $nmos $pmos] {
        if {[dict get $shape nf] == 1} { set ordered [linsert $ordered 0 $shape] } else { lappend ordered $shape }
    }
    foreach shape $ordered {
        lassign [bias_mos_ranges $shape] drain_range gate_range
        lassign [dict get $shape nets] drain gate
        set middle [expr {([dict get $shape left] + [dict get $shape right]) / 2.0}]
        set x [bias_pick $drain_range [expr {$middle - 0.3}]]
        lappend risers [list $drain $x drain [dict get $shape name]]
        set x [bias_pick $gate_range [expr {$middle + 0.3}]]
        lappend risers [list $gate $x gate [dict get $shape name]]
    }

    # ---------------------------------------------------------------
    # Channel tracks
    # ---------------------------------------------------------------

    set left_ports  {nref vctrl_p vctrl_n}
    set right_ports {vbn vbp}
    set spans [dict create]
    foreach riser $risers {
        lassign $riser net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net $left_ports {
        dict set spans $net [list 0.4 [lindex [dict get $spans $net] 1]]
    }
    foreach net $right_ports {
        dict set spans $net [list [lindex [dict get $spans $net] 0] [expr {$width - 0.4}]]
    }

    # Left-edge packing. Port nets take even tracks, which keeps their
    # 0.8 um pads on one edge apart.
    set tracks [dict create]
    set used {}
    set others {}
    foreach net [lsort [dict keys $spans]] {
        if {$net ni [concat $left_ports $right_ports]} { lappend others $net }
    }
    set others [lsort -command [list apply {{spans a b} {
        expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}
    }} $spans] $others]
    foreach net [concat $left_ports $right_ports $others] {
        lassign [dict get $spans $net] low high
        set port_side [expr {$net in $left_ports ? "left" : ($net in $right_ports ? "right" : "")}]
        for {set track 0} {1} {incr track} {
            if {$port_side ne "" && $track % 2} continue
            set free 1
            foreach entry $used {
                lassign $entry other_track other_low other_high other_side
                if {$other_track == $track && $low < $other_high + 0.6 && $high > $other_low - 0.6} {
                    set free 0
                }
                if {$port_side ne "" && $other_side eq $port_side && abs($other_track - $track) < 2} {
                    set free 0
                }
            }
            if {$free} break
        }
        dict set tracks $net $track
        lappend used [list $track $low $high $port_side]
    }
    set track_count 0
    foreach net [dict keys $tracks] {
        set track_count [expr {max($track_count, [dict get $tracks $net] + 1)}]
    }

    # ---------------------------------------------------------------
    # Vertical placement
    # ---------------------------------------------------------------

    set nmos_top 0.0
    foreach shape $nmos {
        set nmos_top [expr {max($nmos_top, $nmos_foot + [dict get $shape w] + 0.44)}]
    }
    set resistor_top [expr {$resistor_base + 3 * $resistor_pitch + 0.45}]
    set nmos_top [expr {max($nmos_top, $resistor_top)}]
    set channel [expr {$nmos_top + 0.3}]
    set track_y {}
    for {set track 0} {$track < $track_count} {incr track} {
        lappend track_y [bias_grid [expr {$channel + 0.15 + $track * 0.55}]]
    }
    set channel_top [expr {[lindex $track_y end] + 0.15}]

    # PMOS diffusions hang 1.5 um under the top edge, MD1 and MD2 2.1 um
    # to leave room for their own well taps
    set pmos_depth 0.0
    foreach shape $pmos {
        set drop [expr {[dict get $shape name] in {MD1 MD2} ? 2.1 : 1.5}]
        set pmos_depth [expr {max($pmos_depth, $drop + [dict get $shape w] + 0.44)}]
    }
    set height [bias_grid [expr {$channel_top + 0.3 + $pmos_depth}]]

    # ---------------------------------------------------------------
    # Rails and taps
    # ---------------------------------------------------------------

    bias_rect psd 0.3 0.25 [expr {$width - 0.3}] 0.75
    bias_rect m1  0 0 $width $rail
    bias_rect psc 0.4 0.42 [expr {$width - 0.4}] 0.58

    # vdd well starts 1.8 um after the MD2 well
    set md2 [lindex $pmos 1]
    set well_left [expr {[dict get $md2 right] + 0.31 + 1.8}]
    set well_bottom [expr {$height - $pmos_depth + 0.44 - 0.31}]
    bias_rect nwell $well_left $well_bottom [expr {$width - 0.6}] $height
    bias_rect nsd [expr {$well_left + 0.3}] [expr {$height - 0.75}] [expr {$width - 0.9}] [expr {$height - 0.25}]
    bias_rect m1  0 [expr {$height - $rail}] $width $height
    bias_rect nsc [expr {$well_left + 0.4}] [expr {$height - 0.58}] [expr {$width - 1.0}] [expr {$height - 0.42}]

    # ---------------------------------------------------------------
    # Transistors
    # ---------------------------------------------------------------

    set starts [dict create]
    foreach shape [concat $nmos $pmos] {
        set name [dict get $shape name]
        set type [dict get $shape type]
        set strips [dict get $shape strips]
        set fingers [dict get $shape nf]
        set finger_width [dict get $shape w]
        set source [lindex [dict get $shape nets] 2]
        if {$type eq "n"} {
            set bottom $nmos_foot
            set cell_y [expr {$bottom - 0.18}]
            set contacts {topc 1 botc 0}
            set gate_y [expr {$bottom + $finger_width + 0.29}]
        } else {
            set drop [expr {$name in {MD1 MD2} ? 2.1 : 1.5}]
            set bottom [expr {$height - $drop - $finger_width}]
            set cell_y [expr {$bottom - 0.37}]
            set contacts {topc 0 botc 1}
            set gate_y [expr {$bottom - 0.29}]
        }
        set top [expr {$bottom + $finger_width}]
        set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        bias_place $device $name [dict get $shape x0] $cell_y [concat \
            [list w $finger_width l [dict get $shape l] nf $fingers m 1] \
            {guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0} $contacts]

        # Drain strap across the drain strips
        set strap_y [expr {($bottom + $top) / 2.0}]
        set drains {}
        for {set k 0} {$k <= $fingers} {incr k 2} { lappend drains [lindex $strips $k] }
        bias_rect m2 [expr {[lindex $drains 0] - 0.15}] [expr {$strap_y - 0.15}] \
            [expr {[lindex $drains end] + 0.15}] [expr {$strap_y + 0.15}]
        foreach x $drains { bias_via $x $strap_y }
        dict set starts $name drain $strap_y
        dict set starts $name gate $gate_y

        # Sources to their rail, or to the well tap of MD1 and MD2
        set sources {}
        for {set k 1} {$k <= $fingers} {incr k 2} { lappend sources [lindex $strips $k] }
        foreach x $sources {
            if {$source eq "vss"} {
                bias_rect m1 [expr {$x - 0.13}] $rail [expr {$x + 0.13}] [expr {$bottom + 0.2}]
            } elseif {$source eq "vdd"} {
                bias_rect m1 [expr {$x - 0.13}] [expr {$top - 0.2}] [expr {$x + 0.13}] [expr {$height - $rail}]
            } else {
                bias_rect m1 [expr {$x - 0.13}] [expr {$top - 0.2}] [expr {$x + 0.13}] [expr {$top + 0.5}]
            }
        }
        if {$source ni {vss vdd}} {
            set riser_x [expr {[dict get $shape left] - 0.6}]
            set tap_y [expr {$top + 0.6}]
            set well_right [expr {[dict get $shape right] + 0.31}]
            bias_rect nwell [expr {[dict get $shape left] - 0.31}] [expr {$bottom - 0.31}] $well_right [expr {$top + 1.1}]
            bias_rect nsd [lindex $sources 0] [expr {$top + 0.4}] [lindex $sources end] [expr {$top + 0.8}]
            bias_rect m1 [expr {$riser_x - 0.15}] [expr {$top + 0.45}] [expr {[lindex $sources end] + 0.13}] [expr {$top + 0.75}]
            bias_rect nsc [expr {[lindex $sources 0] + 0.07}] [expr {$tap_y - 0.08}] [expr {[lindex $sources end] - 0.07}] [expr {$tap_y + 0.08}]
            bias_via $riser_x $tap_y
            dict set starts $name source $tap_y
        }
    }

    # ---------------------------------------------------------------
    # Resistors
    # ---------------------------------------------------------------

    # Drawn upright by the generator, turned to lie along the row
    foreach resistor $resistors {
        lassign $resistor rname rlength row offset
        set center_y [expr {$resistor_base + $row * $resistor_pitch}]
        set x0 [expr {$block_left + $offset}]
        box values 0 0 0 0
        magic::gencell sg13g2::rppd $rname w 0.5 l $rlength m 1 bar 0 guard 0 vias 0 doports 0
        select cell $rname
        rotate 90
        set found [select bbox]
        move e [bias_grid [expr {$x0 - [lindex $found 0]}]]um
        move n [bias_grid [expr {$center_y - 0.25 - [lindex $found 1]}]]um
        select clear
    }

    # ---------------------------------------------------------------
    # Risers and tracks
    # ---------------------------------------------------------------

    foreach riser $risers {
        lassign $riser net x kind owner
        set y_track [lindex $track_y [dict get $tracks $net]]
        switch $kind {
            res     { set y_start [expr {$resistor_base + $owner * $resistor_pitch}] }
            default { set y_start [dict get $starts $owner $kind] }
        }
        if {$kind in {res gate}} { bias_via $x $y_start }
        bias_rect m2 [expr {$x - 0.15}] [expr {min($y_start, $y_track) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($y_start, $y_track) + 0.15}]
        bias_via $x $y_track
    }
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] low high
        set y [lindex $track_y [dict get $tracks $net]]
        bias_rect m1 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    }

    # ---------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------

    bias_port vdd m1 0 [expr {$height - $rail}] $width $height
    bias_port vss m1 0 0 $width $rail
    foreach net {vctrl_p vctrl_n nref} {
        set y [lindex $track_y [dict get $tracks $net]]
        bias_via 0.4 $y
        bias_port $net m2 0 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]
    }
    foreach net {vbp vbn} {
        set y [lindex $track_y [dict get $tracks $net]]
        bias_via [expr {$width - 0.4}] $y
        bias_port $net m2 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]
    }

    # Via cuts last, so no later paint lands on them
    foreach cut $::bias_cuts {
        lassign $cut x y
        bias_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    select clear
    puts "vcdl_bias: $width x $height um, $track_count tracks"
}

# ---------------------------------------------------------------------------
# Line
# ---------------------------------------------------------------------------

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
# labels, with the bias at the left on the stages' rails. The b load of
# every stage is mirrored so that both load pads fall under the stage's
# load1 and load2 pads.
proc draw_line {} {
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
    load vcdl_bias
    select top cell
    lassign [box values] - - biaswidth biasheight
    load vcdl

    set origin [expr {$biaswidth + 1.6}]
    set busy   {4 0.5 3 1.3 2 2.1 1 2.9 0 3.7}
    set loady  4.6
    set biasy  [list vbp [expr {$loady + $loadheight + 0.8}] vbn [expr {$loady + $loadheight + 1.6}]]
    set stagey [expr {$loady + $loadheight + 2.4}]
    set right  [expr {$origin + 5 * $pitch}]

    # cells
    put vcdl_bias xbias 0 $stagey
    for {set k 1} {$k <= 5} {incr k} {
        set x [expr {$origin + ($k - 1) * $pitch}]
        put vcdl_stage xs$k $x $stagey
        put band_load xl${k}a $x $loady
        put band_load xl${k}b [expr {$x + $pitch}] $loady h
    }

    # band buses
    foreach {band y} $busy {
        hwire m3 [expr {$origin - 2.0}] $right $y 0.4
        pin band\[$band\] m3 [expr {$origin - 2.0}] [expr {$y - 0.2}] [expr {$origin - 1.2}] [expr {$y + 0.2}]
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

    # vbp and vbn buses, fed from the bias pads on separate Metal3 drops
    set drops [list vbp [expr {$origin - 1.2}] vbn [expr {$origin - 0.4}]]
    foreach {net y} $biasy {
        set drop [dict get $drops $net]
        lassign [box_centre [port_box vcdl_bias $net 0 $stagey]] px py
        hwire m2 $px $drop $py 0.4
        via 2 $drop $py 0.4
        vwire m3 $drop $py $y 0.4
        hwire m3 [expr {$drop - 0.2}] $right $y 0.4
        pin $net m3 $drop [expr {$y - 0.2}] [expr {$drop + 0.8}] [expr {$y + 0.2}] 0
        for {set k 1} {$k <= 5} {incr k} {
            set x [expr {$origin + ($k - 1) * $pitch}]
            lassign [box_centre [port_box vcdl_stage $net $x $stagey]] px py
            vwire m2 $px $py $y 0.4
            via 2 $px $y 0.4
        }
    }

    # bias inputs
    foreach net {nref vctrl_p vctrl_n} {
        pin $net m2 {*}[port_box vcdl_bias $net 0 $stagey]
    }

    # starved nodes down to their loads
    for {set k 1} {$k <= 5} {incr k} {
        set x [expr {$origin + ($k - 1) * $pitch}]
        foreach {port side dx mirror} [list load1 a $x {} load2 b [expr {$x + $pitch}] h] {
            lassign [box_centre [port_box vcdl_stage $port $x $stagey]] px py
            lassign [port_box band_load load $dx $loady $mirror] - - - top
            vwire m2 $px [expr {$top - 0.5}] $py 0.4
            set name [expr {$side eq "a" ? "a$k" : "b$k"}]
            pin $name m2 [expr {$px - 0.2}] [expr {$top + 0.2}] [expr {$px + 0.2}] [expr {$top + 0.6}] 0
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
        pin [lindex $names $k] m3 [expr {$x - 0.4}] $labely [expr {$x + 0.4}] [expr {$labely + 0.8}]
    }
    set x [expr {$right - 0.4}]
    pin n5 m2 [expr {$x - 0.4}] [expr {$io - 0.4}] [expr {$x + 0.4}] [expr {$io + 0.4}] 0

    # supplies: band-load vss and the bias rails on the left, band-load
    # vdd on the right
    set stagevdd [expr {$stagey + $stageheight - 0.8}]
    set loadvdd  [expr {$loady + $loadheight - 0.5}]
    set strap    [expr {$origin - 1.6}]
    rect m1 $strap $loady $origin [expr {$loady + 1.0}]
    rect m1 $strap $stagey $origin [expr {$stagey + 1.0}]
    rect m1 $strap $loady [expr {$strap + 1.0}] [expr {$stagey + 1.0}]
    rect m1 $strap [expr {$stagevdd - 0.5}] $origin [expr {$stagevdd + 0.5}]
    rect m1 $strap [expr {$stagevdd - 0.5}] [expr {$strap + 1.0}] [expr {$stagey + $biasheight}]
    rect m1 $right [expr {$loadvdd - 0.5}] [expr {$right + 1.6}] [expr {$loadvdd + 0.5}]
    rect m1 $right [expr {$stagevdd - 0.5}] [expr {$right + 1.6}] [expr {$stagevdd + 0.5}]
    rect m1 [expr {$right + 0.6}] [expr {$loadvdd - 0.5}] [expr {$right + 1.6}] [expr {$stagevdd + 0.5}]
    pin vss m1 $strap $stagey [expr {$strap + 1.0}] [expr {$stagey + 1.0}]
    pin vdd m1 [expr {$right + 0.6}] [expr {$stagevdd - 0.5}] [expr {$right + 1.6}] [expr {$stagevdd + 0.5}]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

set stage_width [expr {2 * [band_load_width]}]
set load1x      [band_load_tap]

# Only the line is written: a second GDS write of the same rppd cells
# comes out without their pSD
file mkdir build/layout
draw_band_load
draw_stage $stage_width $load1x [expr {$stage_width - $load1x}]
draw_bias
draw_line
save_gds vcdl
finish_gds vcdl
quit -noprompt
