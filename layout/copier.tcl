# Copier layout in Magic for IHP SG13G2, written to build/layout/copier.gds

# Devices: name, type, W and L in um, fingers, row, x, drain, gate, source. Each row is
# filled left to right. x is the left edge of the diffusion in um, "-" to follow the
# previous device of the row, or @NAME to line up with an earlier device (the PMOS of each
# inverter and transmission gate stands above its NMOS).
set devices {
    {Xoutfoot    nmos 0.3  12   1 n -         outfoot    outfoot    vss}
    {Xoutreplica nmos 0.5  0.5  1 n -         outbias    outbias    outfoot}
    {Xcasfoot    nmos 2    2    1 n -         casfoot    casfoot    vss}
    {Xcasreplica nmos 1    2    1 n -         casbias    casbias    casfoot}
    {Xreplica    nmos 0.5  8    1 n -         replica    replica    vss}
    {Xcas        nmos 8    2    4 n -         sum        casbias    memdrain}
    {Xinswitch   nmos 0.5  0.5  1 n -         in         hold_late  replica}
    {Xtrack      nmos 0.5  0.5  1 n -         in         track_late sum}
    {Xoutcas     nmos 2    0.5  2 n -         outcas     outbias    sum}
    {Xhtn        nmos 0.3  0.13 1 n -         half       track_late replica}
    {Xhon        nmos 0.3  0.13 1 n -         half       hold_late  sum}
    {Xoutn       nmos 0.5  0.13 1 n -         outcas     hold_late  out}
    {Xi3n        nmos 0.15 0.13 1 n -         track_late hold_late  vss}
    {Xi2n        nmos 0.15 0.5  1 n -         hold_late  sample     vss}
    {Xi1n        nmos 0.3  0.13 1 n -         sample     hold       vss}
    {Xsample     nmos 0.3  0.13 1 n -         sum        sample     g}
    {Xdummy      nmos 0.15 0.13 1 n -         g          hold_late  g}
    {Xmem        nmos 1    4    1 n -         memdrain   g          vss}

    {Xoutunit    pmos 2    8    1 p -         outbias    pb         vdd}
    {Xcasunit    pmos 2    8    1 p -         cassrc     pb         vdd}
    {Xfloor1     pmos 2    8    1 p -         floorsrc   pb         vdd}
    {Xfloor2     pmos 2    8    1 p -         floorsrc   pb         vdd}
    {Xfloor3     pmos 2    8    1 p -         floorsrc   pb         vdd}
    {Xhtp        pmos 0.3  0.13 1 p @Xhtn     half       hold_late  replica}
    {Xhop        pmos 0.3  0.13 1 p @Xhon     half       track_late sum}
    {Xoutp       pmos 0.5  0.13 1 p @Xoutn    outcas     track_late out}
    {Xi3p        pmos 0.3  0.13 1 p @Xi3n     track_late hold_late  vdd}
    {Xi2p        pmos 0.3  0.5  1 p @Xi2n     hold_late  sample     vdd}
    {Xi1p        pmos 0.6  0.13 1 p @Xi1n     sample     hold       vdd}
    {Xfloorcas   pmos 1.5  0.3  3 p -         outcas     pc         floorsrc}
    {Xcasunitcas pmos 4    0.3  1 p -         casbias    pc         cassrc}
}

# Xsample keeps g on its left contact, beside the first inverter. With its contacts
# swapped, g lost most of its 0.03 fF from sample and the held error at tt rose by
# 0.012 LSB at code 0 and 0.026 LSB at code 15.

# hold capacitor, square, right of the NMOS row
set cap_side 12

# Channel tracks on Metal2, bottom to top. NMOS terminals climb to their track on Metal1
# and PMOS terminals drop to theirs on Metal3, so nets with mostly NMOS terminals sit low
# and the rest high. An inverter's gate and drain stubs run side by side, so each inverter
# has one net near the bottom and the other near the top. Every line that switches at hold
# has a steady or empty track on each side, because adjacent tracks of hold, sample and
# hold_late moved the held current by several hundredths of an LSB.
#
# Charge coupled into sum, outcas or out at hold ends on stage 1's input, which settles
# slowly at code 0, so sum takes the lowest track and outcas and out the highest. The
# earlier order, with sum mid-channel and hold_late between the two cascode bias lines,
# gave 0.017 LSB more held error at code 0 and tt.
set tracks {
    sum memdrain in hold casfoot hold_late outfoot replica casbias outbias nb half nc
    track_late cassrc sample floorsrc pb out outcas pc
}

# The hold node g runs on Metal2 under the NMOS row, away from the channel. On a channel
# track it was crossed by the dummy's gate stub and took 0.12 fF more from hold_late than
# from sample, about 0.12 LSB of held error.
set below {g}

set ports {vdd vss in out hold half nb nc pb pc}

# spacing between neighbouring wire stubs, gate or contact, and between devices
set stub_pitch 0.45
set device_gap 0.6
set track_pitch 0.45

proc snap {value} {
    set value [expr $value]
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One transistor with vertical gates, its diffusion edge on the channel side at y = edge.
# Contact columns alternate source and drain. Every terminal is recorded for wiring as
# {net x row y0 y1}, the last two being the extent of its contact.
proc transistor {type w l fingers row drain gate source x edge} {
    global stub_pitch pins

    set finger_w [expr {$w / double($fingers)}]
    set half_pitch [expr {max(0.22 + $l / 2.0, $stub_pitch)}]
    set half_pitch [expr {ceil($half_pitch / 0.005 - 1e-6) * 0.005}]
    set first [expr {$x + 0.15}]
    set last [expr {$first + 2 * $fingers * $half_pitch}]

    # the channel side is up for NMOS and down for PMOS
    if {$type eq "nmos"} {
        set dir -1
        set diff ndiff; set contact ndc
    } else {
        set dir 1
        set diff pdiff; set contact pdc
    }
    set far [expr {$edge + $dir * $finger_w}]
    rect $diff $first-0.15 [expr {min($edge, $far)}] $last+0.15 [expr {max($edge, $far)}]

    # contacts need 0.3 um of diffusion, so narrow fingers get a dogbone away from the channel
    set contact_h [expr {max($finger_w, 0.3)}]
    set contact_far [expr {$edge + $dir * $contact_h}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set cx [expr {$first + 2 * $k * $half_pitch}]
        set net [expr {$k % 2 ? $drain : $source}]
        rect $diff $cx-0.15 [expr {min($edge, $contact_far)}] $cx+0.15 [expr {max($edge, $contact_far)}]
        set y0 [expr {$edge + $dir * 0.07}]
        set y1 [expr {$contact_far - $dir * 0.07}]
        rect $contact $cx-0.08 [expr {min($y0, $y1)}] $cx+0.08 [expr {max($y0, $y1)}]
        lappend pins [list $net $cx $row [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
    }

    # gates, each with a poly contact just outside the diffusion on the channel side
    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$first + (2 * $k + 1) * $half_pitch}]
        set gate_far [expr {$far + $dir * 0.18}]
        set pad [expr {$edge - $dir * 0.40}]
        rect poly $gx-$l/2.0 [expr {min($gate_far, $pad)}] $gx+$l/2.0 [expr {max($gate_far, $pad)}]
        set pc_y [expr {$edge - $dir * 0.25}]
        square poly $gx $pc_y 0.15
        square pc $gx $pc_y 0.08
        lappend pins [list $gate $gx $row [expr {$pc_y - 0.08}] [expr {$pc_y + 0.08}]]
    }
    return [expr {$last + 0.15}]
}

load copier
drc off
box values 0 0 0 0

# row heights
set widest(n) 0
set widest(p) 0
foreach device $devices {
    lassign $device name type w l fingers row
    set finger_w [expr {max($w / double($fingers), 0.3)}]
    if {$finger_w > $widest($row)} {set widest($row) $finger_w}
}

# vertical plan, from the vss rail up
set vss_y 0.25
set below_y 1.0
set n_edge [expr {0.43 + 0.45 + $widest(n) + 0.18}]
set track_y0 [expr {$n_edge + 0.7}]
set track_count [llength $tracks]
set channel_top [expr {$track_y0 + ($track_count - 1) * $track_pitch + 0.1}]
set pad_bottom [expr {$channel_top + 0.25}]
set pad_top [expr {$pad_bottom + 0.75}]
set p_edge [expr {$pad_top + 0.45}]
set ntap_bottom [expr {$p_edge + $widest(p) + 0.18 + 0.45}]
set vdd_y [expr {$ntap_bottom + 0.18}]

for {set i 0} {$i < $track_count} {incr i} {
    set track_y([lindex $tracks $i]) [expr {$track_y0 + $i * $track_pitch}]
}

# devices
set pins {}
set x(n) 0.5
set x(p) 0.5
foreach device $devices {
    lassign $device name type w l fingers row position drain gate source
    if {$position eq "-"} {
        set left $x($row)
    } elseif {[string index $position 0] eq "@"} {
        set left $left_of([string range $position 1 end])
    } else {
        set left $position
    }
    if {$left < $x($row) - 1e-6} {
        error "$name at x = $left overlaps its neighbour, which ends at [expr {$x($row) - $device_gap + 0.3}]"
    }
    set left_of($name) $left
    set edge [expr {$row eq "n" ? $n_edge : $p_edge}]
    set x($row) [expr {[transistor $type $w $l $fingers $row $drain $gate $source $left $edge] + $device_gap - 0.3}]
}
set n_right [expr {$x(n) - $device_gap + 0.3}]
set p_right [expr {$x(p) - $device_gap + 0.3}]

# capacitor position, with its top-plate via stack between it and Xmem
set stack_x [expr {$n_right + 0.85}]
set cap_x0 [expr {$stack_x + 1.51}]
set cap_y0 1.5
set cap_x1 [expr {$cap_x0 + $cap_side}]
set cap_y1 [expr {$cap_y0 + $cap_side}]
set right [expr {$cap_x1 + 0.6 + 0.3}]

# wells, taps and rails
rect ptap 0 0.07 $right 0.43
rect ptapc 0.07 0.14 $right-0.07 0.36
rect m1 0 0 $right 0.5

set p_left 0.3
rect ntap $p_left $ntap_bottom $p_right+0.3 $ntap_bottom+0.36
rect ntapc $p_left+0.07 $ntap_bottom+0.07 $p_right+0.23 $ntap_bottom+0.29
rect m1 0 $vdd_y-0.25 $p_right+0.5 $vdd_y+0.25
rect nwell 0 [expr {$p_edge - 0.6}] $p_right+0.6 $ntap_bottom+0.66

# wire every terminal: supply terminals straight to their rail, the rest to their track
set rail(n) vss
set rail(p) vdd
foreach pin $pins {
    lassign $pin net px row y0 y1
    lappend span($net) $px
    if {$net eq $rail($row)} {
        if {$row eq "n"} {
            rect m1 $px-0.105 $vss_y $px+0.105 $y1+0.05
        } else {
            rect m1 $px-0.105 $y0-0.05 $px+0.105 $vdd_y
        }
        continue
    }
    if {$net in $below} {
        if {$row ne "n"} {error "$net runs under the NMOS row only"}
        rect m1 $px-0.105 $below_y-0.15 $px+0.105 $y1+0.05
        square via1 $px $below_y 0.1
        continue
    }
    if {![info exists track_y($net)]} {
        error "net $net has no track"
    }
    set ty $track_y($net)
    if {$row eq "n"} {
        # Metal1 up to the track
        rect m1 $px-0.105 $y0-0.05 $px+0.105 $ty+0.15
        square via1 $px $ty 0.1
    } else {
        # Metal1 down to a pad below the row, then Metal3 down to the track
        rect m1 $px-0.105 [expr {$pad_top - 0.3}] $px+0.105 $y1+0.05
        rect m2 $px-0.1 $pad_bottom $px+0.1 $pad_top
        square via1 $px [expr {$pad_top - 0.15}] 0.1
        square via2 $px [expr {$pad_bottom + 0.15}] 0.1
        rect m3 $px-0.1 $ty-0.15 $px+0.1 $pad_bottom+0.3
        square via2 $px $ty 0.1
    }
}

# tracks span their terminals
foreach net $tracks {
    if {[info exists span($net)]} {
        set x0 [expr {min([tcl::mathfunc::min {*}$span($net)] - 0.15, [tcl::mathfunc::max {*}$span($net)] - 0.6)}]
        set x1 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.15}]
    } else {
        set x0 0
        set x1 1.0
    }
    set ty $track_y($net)
    rect m2 $x0 $ty-0.1 $x1 $ty+0.1
    set track_left($net) $x0
}

# g under the row, then up to the via stack beside the capacitor
set x0 [expr {[tcl::mathfunc::min {*}$span(g)] - 0.15}]
rect m2 $x0 $below_y-0.1 $stack_x+0.1 $below_y+0.1
set gy [expr {$cap_y0 + 1.1}]
rect m2 $stack_x-0.1 $below_y-0.1 $stack_x+0.1 $gy+0.15

# top plate: Metal5 island, TopVia1 and a TopMetal1 tab into the plate
square via2 $stack_x $gy 0.1
square m3 $stack_x $gy 0.25
square via3 $stack_x $gy 0.1
square m4 $stack_x $gy 0.25
square via4 $stack_x $gy 0.1
square m5 $stack_x $gy 0.31
square via5 $stack_x $gy 0.31
rect m6 $stack_x-0.63 $gy-0.82 $cap_x0+1 $gy+0.82

# capacitor: Metal5 bottom plate with 0.6 um margin, Vmim inset 0.2 um under TopMetal1
rect m5 $cap_x0-0.6 $cap_y0-0.6 $cap_x1+0.6 $cap_y1+0.6
rect mimcap $cap_x0 $cap_y0 $cap_x1 $cap_y1
rect mimcc $cap_x0+0.2 $cap_y0+0.2 $cap_x1-0.2 $cap_y1-0.2
rect m6 $cap_x0+0.2 $cap_y0+0.2 $cap_x1-0.2 $cap_y1-0.2

# bottom plate to vss: a Metal5 tab down to the rail, with via stacks kept 0.81 um
# from the MIM edge (MIM.i)
rect m5 $cap_x0 -0.05 $cap_x1 $cap_y0
for {set sx [expr {$cap_x0 + 1}]} {$sx < $cap_x1 - 0.5} {set sx [expr {$sx + 2}]} {
    square via1 $sx $vss_y 0.1
    square m2 $sx $vss_y 0.25
    square via2 $sx $vss_y 0.1
    square m3 $sx $vss_y 0.25
    square via3 $sx $vss_y 0.1
    square m4 $sx $vss_y 0.25
    square via4 $sx $vss_y 0.1
}

# port labels: supplies on their Metal1 rails, the rest on the left end of their tracks
set index 0
foreach net $ports {
    incr index
    if {$net eq "vss"} {
        box values 0.1um 0.1um 0.4um 0.4um
        label vss c metal1
    } elseif {$net eq "vdd"} {
        box values 0.1um [snap [expr {$vdd_y - 0.15}]]um 0.4um [snap [expr {$vdd_y + 0.15}]]um
        label vdd c metal1
    } else {
        set ty $track_y($net)
        box values [snap [expr {$track_left($net) + 0.05}]]um [snap [expr {$ty - 0.05}]]um \
            [snap [expr {$track_left($net) + 0.35}]]um [snap [expr {$ty + 0.05}]]um
        label $net c metal2
    }
    port make $index
}

# Magic's own rule check, a quick guard before the kit's deck
drc on
select top cell
drc check
drc catchup
set errors [drc list count total]
if {$errors eq ""} {set errors 0}
lassign [box values] x0 y0 x1 y1
puts "copier: [snap [expr {$x1 - $x0}]] x [snap [expr {$y1 - $y0}]] um, Magic DRC errors: $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  $rule: $boxes"
    }
    exit 1
}

file mkdir build/layout
gds write build/layout/copier.gds
quit -noprompt
