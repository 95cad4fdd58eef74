# stage_p layout in Magic for IHP SG13G2, written to build/layout/stage_p.gds

# Devices: name, type, W and L in um, fingers, row, place, drain, gate, source. Each row
# is filled left to right. place is "-" to follow the previous device of the row, "|" to
# start both rows after the longer one, or @NAME to stand over or under an earlier device
# (never left of the row's end). A tie joins the row's rail to a channel track, and a
# stack takes a track up to Metal4 for the compensation capacitor.
set devices {
    {Xmdummy1 pmos 2    4    1 p |        vdd         vdd         vdd}
    {Xmc1     pmos 2    4    1 p -        mc          in          vdd}
    {Xmb1     pmos 2    4    1 p -        mb          in          vdd}
    {Xma      pmos 2    4    1 p -        ma          in          vdd}
    {Xmb2     pmos 2    4    1 p -        mb          in          vdd}
    {Xmc2     pmos 2    4    1 p -        mc          in          vdd}
    {Xmdummy2 pmos 2    4    1 p -        vdd         vdd         vdd}
    {Xmac     pmos 4    0.3  1 p -        in          pc          ma}
    {Xmcc     pmos 8    0.3  2 p -        res         pc          mc}
    {Xsic     nmos 6    1    2 n -        in          nc          si}
    {Xds      nmos 1    4    1 n -        ds          nb          vss}
    {Xdsc     nmos 8    1    2 n -        dump        nc          ds}
    {Xhnc     nmos 8    1    2 n -        rn          nc          hn}
    {Xsrc     nmos 8    1    2 n -        res         nc          sr}

    {Xs5p     pmos 0.3  0.13 1 p |        res         cbar        out}
    {Xs5n     nmos 0.3  0.13 1 n @Xs5p    res         c           out}
    {Xs1p     pmos 0.3  0.13 1 p -        rn          pbar        res}
    {Xs1n     nmos 0.3  0.13 1 n @Xs1p    rn          p           res}
    {Xs6p     pmos 0.3  0.13 1 p -        dump        c           res}
    {Xs6n     nmos 0.3  0.13 1 n @Xs6p    dump        cbar        res}
    {Xs2p     pmos 0.3  0.13 1 p -        rn          p           dump}
    {Xs2n     nmos 0.3  0.13 1 n @Xs2p    rn          pbar        dump}
    {Xda1     pmos 2    4    1 p -        dump        dump        vdd}
    {Xda2     pmos 2    4    1 p -        dump        dump        vdd}
    {Xdl3     nmos 0.3  8    1 n -        dn          nb          vss}
    {Xtl3     nmos 0.3  8    1 n -        tn          nb          vss}

    {Xdl1     pmos 0.3  0.13 1 p |        dl          release_in  vdd}
    {Xdl2     nmos 0.3  0.13 1 n @Xdl1    dl          release_in  dn}
    {Xdl4     nmos 2    1.2  1 n -        vss         dl          vss}
    {Xig1p    pmos 0.3  0.13 1 p -        go          dl          vdd}
    {Xig1n    nmos 0.15 0.13 1 n @Xig1p   go          dl          vss}
    {Xig2p    pmos 0.3  0.13 1 p -        gobar       go          vdd}
    {Xig2n    nmos 0.15 0.13 1 n @Xig2p   gobar       go          vss}
    {Xtl1     pmos 0.3  0.13 1 p -        tl          go          vdd}
    {Xtl2     nmos 0.3  0.13 1 n @Xtl1    tl          go          tn}
    {Xtl4     nmos 2    2    1 n -        vss         tl          vss}
    {Xitp     pmos 0.3  0.13 1 p -        late        tl          vdd}
    {Xitn     nmos 0.15 0.13 1 n @Xitp    late        tl          vss}
    {Xik1p    pmos 0.15 1    1 p -        slow        slowb       vdd}
    {Xik1n    nmos 0.15 1    1 n @Xik1p   slow        slowb       vss}
    {Xik2p    pmos 0.15 1    1 p -        slowb       slow        vdd}
    {Xik2n    nmos 0.15 1    1 n @Xik2p   slowb       slow        vss}
    {Xrs      nmos 0.3  0.13 1 n -        slow        gobar       vss}
    {Xst1     nmos 0.3  0.13 1 n -        slowb       cbar        stm}
    {Xst2     nmos 0.3  0.13 1 n -        stm         late        vss}

    {Xicp     pmos 0.3  0.13 1 p -        c           cbar        vdd}
    {Xicn     nmos 0.15 0.13 1 n @Xicp    c           cbar        vss}
    {Xiop     pmos 0.6  0.13 1 p -        release_out cbar        vdd}
    {Xion     nmos 0.3  0.13 1 n @Xiop    release_out cbar        vss}
    {Xcp1     pmos 0.6  0.13 1 p -        cm          p           vdd}
    {Xcn1     nmos 0.15 0.13 1 n @Xcp1    cbar        p           vss}
    {Xcp2     pmos 0.6  0.13 1 p -        cbar        n           cm}
    {Xcn2     nmos 0.15 0.13 1 n @Xcp2    cbar        n           vss}
    {Xipp     pmos 0.3  0.13 1 p -        p           pbar        vdd}
    {Xipn     nmos 0.15 0.13 1 n @Xipp    p           pbar        vss}
    {Xinp     pmos 0.3  0.13 1 p -        n           nbar        vdd}
    {Xinn     nmos 0.15 0.13 1 n @Xinp    n           nbar        vss}
    {Xpbarp1  pmos 0.3  0.13 1 p -        pbarc       yl          vdd}
    {Xpbarn1  nmos 0.15 0.13 1 n @Xpbarp1 pbar        yl          pbara}
    {Xpbarp2  pmos 0.3  0.13 1 p -        pbar        p           pbarc}
    {Xpbarn2  nmos 0.15 0.13 1 n @Xpbarp2 pbar        p           pbara}
    {Xpbarp3  pmos 0.3  0.13 1 p -        pbar        nbar        vdd}
    {Xpbarn3  nmos 0.15 0.13 1 n @Xpbarp3 pbara       nbar        pbarb}
    {Xpbarp4  pmos 0.3  0.13 1 p -        pbar        go          vdd}
    {Xpbarn4  nmos 0.15 0.13 1 n @Xpbarp4 pbarb       go          vss}
    {Xnbarp1  pmos 0.3  0.13 1 p -        nbarc       yh          vdd}
    {Xnbarn1  nmos 0.15 0.13 1 n @Xnbarp1 nbar        yh          nbara}
    {Xnbarp2  pmos 0.3  0.13 1 p -        nbar        n           nbarc}
    {Xnbarn2  nmos 0.15 0.13 1 n @Xnbarp2 nbar        n           nbara}
    {Xnbarp3  pmos 0.3  0.13 1 p -        nbar        pbar        vdd}
    {Xnbarn3  nmos 0.15 0.13 1 n @Xnbarp3 nbara       pbar        nbarb}
    {Xnbarp4  pmos 0.3  0.13 1 p -        nbar        go          vdd}
    {Xnbarn4  nmos 0.15 0.13 1 n @Xnbarp4 nbarb       go          vss}

    {Xdlp     pmos 0.9  2    1 p -        yl          y           dls}
    {Xdle     pmos 0.6  0.13 1 p -        dls         gobar       vdd}
    {Xdln1    nmos 0.15 2    1 n @Xdlp    yl          y           vss}
    {Xdln2    nmos 0.15 2    1 n -        yl          y           vss}
    {Xdln3    nmos 0.15 2    1 n -        yl          y           vss}
    {Xdln4    nmos 0.15 2    1 n -        yl          y           vss}
    {Xdhp1    pmos 0.9  2    1 p -        yhb         y           vdd}
    {Xdhp2    pmos 0.9  2    1 p -        yhb         y           vdd}
    {Xdhn     nmos 0.15 2    1 n -        yhb         y           dhs}
    {Xdhe     nmos 0.6  0.13 1 n -        dhs         go          vss}
    {Xiyp     pmos 0.3  0.13 1 p -        yh          yhb         vdd}
    {Xiyn     nmos 0.15 0.13 1 n @Xiyp    yh          yhb         vss}

    {Xystack  stack 0   0    0 p |        y           -           -}
    {Xbp      pmos 0.3  0.13 1 p -        x           go          y}
    {Xbn      nmos 0.3  0.13 1 n @Xbp     x           gobar       y}
    {Xap      pmos 0.9  2    1 p -        y           x           vdd}
    {Xan      nmos 0.15 2    1 n @Xap     y           x           vss}
    {Xfp      pmos 0.6  0.5  1 p -        vss         y           x}
    {Xfn      nmos 0.15 4    1 n @Xfp     vdd         y           x}
    {Xvddtie  tie   0   0    0 p -        vdd         -           -}
    {Xvsstie  tie   0   0    0 n @Xvddtie vss         -           -}
    {Xmbc     pmos 8    0.3  2 p -        x           pc          mb}
    {Xxstack  stack 0   0    0 p -        x           -           -}
    {Xsxc     nmos 12   1    3 n @Xmbc    x           nc          sx}
}

# Unit sinks on nb, left to right: 1u/24u, gates horizontal on one shared poly strip,
# drains up. The dummies have their own gate strip, tied to vss.
set sinks {
    {Xsdummy1 vss} {Xhn1 hn} {Xsr1 sr} {Xsx1 sx} {Xsi1 si} {Xsx2 sx} {Xhn2 hn} {Xsr2 sr}
    {Xsx3 sx} {Xsi2 si} {Xsx4 sx} {Xsr3 sr} {Xhn3 hn} {Xsx5 sx} {Xsi3 si} {Xsx6 sx}
    {Xsr4 sr} {Xhn4 hn} {Xsdummy2 vss}
}
set sink_w 1.0
set sink_l 24
set sink_pitch 1.6

# Channel tracks on Metal2, bottom to top, several nets to a track where they do not
# overlap. Tracks even two apart couple by some 60 aF/um, so the long analog lines (nb, sx,
# nc, pc, mb) lie together, an empty track away from the logic. With go two tracks from mb,
# the release edge reached x through the cascode and made one sign 40 ns slower.
#
# Each terminal has its own stub, and a gate and a drain whose tracks lie on the same side
# run side by side across the channel. Each inverter on the release path therefore has its
# input and output on opposite sides (dl and tl at the top), as do x (top) and go, gobar and
# y (bottom). This took dl from 8.5 to 5 fF of wiring.
#
# The residue node res has the NMOS switch gate lines (c, p) below it and the PMOS ones
# (cbar, pbar) above it, so that only the switches' own stubs cross it.
set tracks {
    {hn c y} {sr p vdd} {si ds rn release_in yh} {res go} {dump gobar} {cbar} {pbar}
    {pb out dn late pbarc nbarc pbara nbara} {tn slowb pbarb nbarb} {slow stm}
    {release_out} {cm nbar} {n} {yhb} {yl} {dls dhs} {} {nb} {sx} {nc} {pc} {mb} {mc} {ma vss}
    {in dl tl x}
}

set ports {vdd vss in out dump p n slow release_in release_out nb nc pb pc}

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
    set x [expr $x]
    set y [expr $y]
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

load stage_p
drc off
box values 0 0 0 0

# sink block plan, from the vss rail up
set vss_y 0.25
set sink_x0 0.95
set sink_count [llength $sinks]
set sink_bottom 0.9
set sink_gate0 [expr {$sink_bottom + 0.4}]
set sink_gate1 [expr {$sink_gate0 + $sink_l}]
set sink_top [expr {$sink_gate1 + 0.4}]
set sink_right [expr {$sink_x0 + ($sink_count - 1) * $sink_pitch + $sink_w}]
set sink_ptap [expr {$sink_top + 0.45}]
set bar_left 0.35
set bar_right [expr {$sink_right + 0.6}]
set main_x0 [expr {$bar_right + 1.4}]

# row heights
set widest(n) 0
set widest(p) 0
foreach device $devices {
    lassign $device name type w l fingers row
    if {$type in {tie stack}} continue
    set finger_w [expr {max($w / double($fingers), 0.3)}]
    if {$finger_w > $widest($row)} {set widest($row) $finger_w}
}

# vertical plan of the rows and the channel, from the vss rail up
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
    foreach net [lindex $tracks $i] {
        set track_y($net) [expr {$track_y0 + $i * $track_pitch}]
    }
}

# devices
set pins {}
set x(n) $main_x0
set x(p) $main_x0
foreach device $devices {
    lassign $device name type w l fingers row position drain gate source
    if {$position eq "-"} {
        set left $x($row)
    } elseif {$position eq "|"} {
        set left [expr {max($x(n), $x(p))}]
        set x(n) $left
        set x(p) $left
    } else {
        set left [expr {max($x($row), $left_of([string range $position 1 end]))}]
    }
    set left_of($name) $left
    if {$type in {tie stack}} {
        lappend pins [list $drain [expr {$left + 0.3}] $row $type $type]
        set x($row) [expr {$left + 0.9}]
        continue
    }
    set edge [expr {$row eq "n" ? $n_edge : $p_edge}]
    set x($row) [expr {[transistor $type $w $l $fingers $row $drain $gate $source $left $edge] + $device_gap - 0.3}]
}
set n_right [expr {$x(n) - $device_gap + 0.3}]
set p_right [expr {$x(p) - $device_gap + 0.3}]
set right [expr {max($n_right, $p_right) + 0.5}]

# sink units: source contact at the bottom, drain contact at the top
set sink_source_y [expr {$sink_bottom + 0.2}]
set sink_drain_y [expr {$sink_top - 0.2}]
for {set i 0} {$i < $sink_count} {incr i} {
    lassign [lindex $sinks $i] name drain
    set ux [expr {$sink_x0 + $i * $sink_pitch}]
    set cx [expr {$ux + $sink_w / 2.0}]
    rect ndiff $ux $sink_bottom $ux+$sink_w $sink_top
    foreach cy [list $sink_source_y $sink_drain_y] {
        rect ndc $ux+0.1 $cy-0.08 $ux+$sink_w-0.1 $cy+0.08
        rect m1 $ux+0.05 $cy-0.13 $ux+$sink_w-0.05 $cy+0.13
    }
    rect m1 $cx-0.105 $vss_y $cx+0.105 $sink_source_y
    if {$drain eq "vss"} {
        rect m1 $cx-0.15 $sink_drain_y $cx+0.15 $sink_ptap+0.18
    } else {
        lappend sink_pins [list $drain $cx]
    }
}

# shared gate strip over the active units, contacted in the two gaps beside the centre unit
set first_unit [expr {$sink_x0 + $sink_pitch}]
set last_unit [expr {$sink_x0 + ($sink_count - 2) * $sink_pitch + $sink_w}]
rect poly $first_unit-0.18 $sink_gate0 $last_unit+0.18 $sink_gate1
set centre [expr {$sink_x0 + ($sink_count - 1) / 2 * $sink_pitch + $sink_w / 2.0}]
set gate_contacts [list [expr {$centre - $sink_pitch / 2.0}] [expr {$centre + $sink_pitch / 2.0}]]

# dummy gates, each with a tab out to its vss bar
foreach {ux bar} [list $sink_x0 $bar_left [expr {$sink_right - $sink_w}] $bar_right] {
    rect poly $ux-0.18 $sink_gate0 $ux+$sink_w+0.18 $sink_gate1
    set mid [expr {($sink_gate0 + $sink_gate1) / 2.0}]
    rect poly [expr {min($ux, $bar) - 0.15}] $mid-0.15 [expr {max($ux + $sink_w, $bar) + 0.15}] $mid+0.15
    square pc $bar $mid 0.08
}

# vss bars on both sides of the block, and a tap strip over it against latch-up
foreach bar [list $bar_left $bar_right] {
    rect m1 $bar-0.15 0 $bar+0.15 $sink_ptap+0.25
}
rect ptap $bar_left-0.15 $sink_ptap-0.18 $bar_right+0.15 $sink_ptap+0.18
rect ptapc $bar_left-0.08 $sink_ptap-0.11 $bar_right+0.08 $sink_ptap+0.11
rect m1 $bar_left-0.15 $sink_ptap-0.25 $bar_right+0.15 $sink_ptap+0.25

# wells, taps and rails
rect ptap 0 0.07 $right 0.43
rect ptapc 0.07 0.14 $right-0.07 0.36
rect m1 0 0 $right 0.5

set p_left [expr {$main_x0 - 0.2}]
rect ntap $p_left $ntap_bottom $p_right+0.3 $ntap_bottom+0.36
rect ntapc $p_left+0.07 $ntap_bottom+0.07 $p_right+0.23 $ntap_bottom+0.29
rect m1 $p_left $vdd_y-0.25 $p_right+0.5 $vdd_y+0.25
rect nwell $p_left-0.3 [expr {$p_edge - 0.6}] $p_right+0.6 $ntap_bottom+0.66

# wire every terminal: supply terminals straight to their rail, the rest to their track
set rail(n) vss
set rail(p) vdd
foreach pin $pins {
    lassign $pin net px row y0 y1
    if {$y0 eq "tie"} {
        if {$row eq "n"} {
            rect m1 $px-0.105 $vss_y $px+0.105 $track_y($net)+0.15
            square via1 $px $track_y($net) 0.1
        } else {
            rect m1 $px-0.105 [expr {$pad_top - 0.3}] $px+0.105 $vdd_y
            rect m2 $px-0.1 $pad_bottom $px+0.1 $pad_top
            square via1 $px [expr {$pad_top - 0.15}] 0.1
            square via2 $px [expr {$pad_bottom + 0.15}] 0.1
            rect m3 $px-0.1 $track_y($net)-0.15 $px+0.1 $pad_bottom+0.3
            square via2 $px $track_y($net) 0.1
        }
        lappend span($net) $px
        continue
    }
    if {$y0 eq "stack"} {
        set ty $track_y($net)
        square via2 $px $ty 0.1
        square m3 $px $ty 0.25
        square via3 $px $ty 0.1
        square m4 $px $ty 0.25
        set stack_x($net) $px
        lappend span($net) $px
        continue
    }
    if {$net eq $rail($row)} {
        if {$row eq "n"} {
            rect m1 $px-0.105 $vss_y $px+0.105 $y1+0.05
        } else {
            rect m1 $px-0.105 $y0-0.05 $px+0.105 $vdd_y
        }
        continue
    }
    if {![info exists track_y($net)]} {
        error "net $net has no track"
    }
    lappend span($net) $px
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

# sink drains down to their tracks over the gate, and the gate up from between the units
foreach pin $sink_pins {
    lassign $pin net px
    set ty $track_y($net)
    rect m1 $px-0.105 $ty-0.15 $px+0.105 $sink_drain_y
    square via1 $px $ty 0.1
    lappend span($net) $px
}
foreach px $gate_contacts {
    set ty $track_y(nb)
    square pc $px $ty-0.45 0.08
    rect m1 $px-0.13 $ty-0.58 $px+0.13 $ty+0.15
    square via1 $px $ty 0.1
    lappend span(nb) $px
}

# Compensation capacitor over the comparator's PMOS, 3 um square, between the stacks of y
# (left, to the Metal5 bottom plate) and x (right, to the top plate).
set cap_side 3
set cap_y0 [expr {$p_edge + 0.6}]
set cap_y1 [expr {$cap_y0 + $cap_side}]
set gy [expr {($cap_y0 + $cap_y1) / 2.0}]
set top_x $stack_x(x)
set cap_x1 [expr {$top_x - 1.51}]
set cap_x0 [expr {$cap_x1 - $cap_side}]
set bottom_x $stack_x(y)
if {$bottom_x > $cap_x0 - 1.3} {
    error "the y stack at $bottom_x is too close to the capacitor at $cap_x0"
}
rect m5 $cap_x0-0.6 $cap_y0-0.6 $cap_x1+0.6 $cap_y1+0.6
rect mimcap $cap_x0 $cap_y0 $cap_x1 $cap_y1
rect mimcc $cap_x0+0.2 $cap_y0+0.2 $cap_x1-0.2 $cap_y1-0.2
rect m6 $cap_x0+0.2 $cap_y0+0.2 $cap_x1-0.2 $cap_y1-0.2

# y: Metal4 up from its track, Via4 on a Metal5 tab of the bottom plate
rect m4 $bottom_x-0.1 $track_y(y) $bottom_x+0.1 $gy+0.15
square via4 $bottom_x $gy 0.1
rect m5 $bottom_x-0.25 $gy-0.25 $cap_x0 $gy+0.25

# x: Metal4 up from its track to a Metal5 island, TopVia1 and a TopMetal1 tab into the plate
rect m4 $top_x-0.1 $track_y(x) $top_x+0.1 $gy+0.15
square via4 $top_x $gy 0.1
square m5 $top_x $gy 0.31
square via5 $top_x $gy 0.31
rect m6 $cap_x1-1 $gy-0.82 $top_x+0.63 $gy+0.82

# tracks span their terminals; nets that share a track must leave a gap
foreach line $tracks {
    set end -1
    foreach net $line {
        if {[info exists span($net)]} {
            set x0 [expr {min([tcl::mathfunc::min {*}$span($net)] - 0.15, [tcl::mathfunc::max {*}$span($net)] - 0.6)}]
            set x1 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.15}]
        } else {
            set x0 [expr {max($end + 0.3, $main_x0)}]
            set x1 [expr {$x0 + 1.0}]
        }
        if {$x0 < $end + 0.25} {
            error "$net overlaps its neighbour on track $line"
        }
        set end $x1
        set ty $track_y($net)
        rect m2 $x0 $ty-0.1 $x1 $ty+0.1
        set track_left($net) $x0
    }
}

# port labels: supplies on their Metal1 rails, the rest on the left end of their tracks
set index 0
foreach net $ports {
    incr index
    if {$net eq "vss"} {
        box values 0.1um 0.1um 0.4um 0.4um
        label vss c metal1
    } elseif {$net eq "vdd"} {
        box values [snap $p_left+0.1]um [snap [expr {$vdd_y - 0.15}]]um [snap $p_left+0.4]um [snap [expr {$vdd_y + 0.15}]]um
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
puts "stage_p: [snap [expr {$x1 - $x0}]] x [snap [expr {$y1 - $y0}]] um, Magic DRC errors: $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  $rule: $boxes"
    }
    exit 1
}

file mkdir build/layout
gds write build/layout/stage_p.gds
quit -noprompt
