# ht_comparator layout

# trim capacitor unit and its switch, of one length so that the two share a pitch
set cap_w 0.84
set switch_w 0.42
set trim_l 0.15

# Devices. w is the width of one finger (um), nf the fingers of one instance and count
# the instances, so the schematic width is w * nf * count.
#   name   model    w          l          nf  count  drain     gate      source  body
set devices [subst {
    MCKP   pfet     1          0.15       2   1      clkb      clk_comp  vdd     vdd
    MCKQ   pfet     0.5        0.15       2   2      clkb      rdyb      vdd     vdd
    MCKN   nfet     0.5        0.15       2   1      clkb      clk_comp  ck1     vss
    MCKM   nfet     0.5        0.15       2   2      ck1       rdyb      vss     vss
    MTAIL  pfet     0.5        1          2   1      tail      clkb      vdd     vdd
    MINP   pfet_lvt 2          0.5        4   2      dip       inp       tail    tail
    MINN   pfet_lvt 2          0.5        4   2      din       inn       tail    tail
    MDUM   pfet_lvt 2          0.5        1   4      tail      tail      tail    tail
    MRSP   nfet     1          0.15       1   1      dip       clkb      vss     vss
    MRSN   nfet     1          0.15       1   1      din       clkb      vss     vss
    MCDP   pfet_hvt 6          1.2        1   1      vdd       dip       vdd     vdd
    MCDN   pfet_hvt 6          1.2        1   1      vdd       din       vdd     vdd
    MRXP   pfet     0.5        0.15       1   1      xp        clk_comp  vdd     vdd
    MRXN   pfet     0.5        0.15       1   1      xn        clk_comp  vdd     vdd
    MXPP   pfet     0.5        0.15       1   1      xp        xn        vdd     vdd
    MXPN   pfet     0.5        0.15       1   1      xn        xp        vdd     vdd
    MXNP   nfet     1          0.15       1   1      xp        xn        sp      vss
    MXNN   nfet     1          0.15       1   1      xn        xp        sn      vss
    MLIP   nfet     2          0.3        1   1      sp        din       vss     vss
    MLIN   nfet     2          0.3        1   1      sn        dip       vss     vss
    MOPP   pfet     1          0.15       1   1      outp      xp        vdd     vdd
    MOPN   nfet     0.5        0.15       1   1      outp      xp        vss     vss
    MONP   pfet     1          0.15       1   1      outn      xn        vdd     vdd
    MONN   nfet     0.5        0.15       1   1      outn      xn        vss     vss
    MNOP1  pfet     0.84       0.15       1   1      nor1      outp      vdd     vdd
    MNOP2  pfet     0.84       0.15       1   1      rdyb      outn      nor1    vdd
    MNON1  nfet     0.42       0.15       1   1      rdyb      outp      vss     vss
    MNON2  nfet     0.42       0.15       1   1      rdyb      outn      vss     vss
    MD1P   pfet     0.42       0.3          1   1      rd1       rdyb      vdd     vdd
    MD1N   nfet     0.42       0.3          1   1      rd1       rdyb      vss     vss
    MD2P   pfet     0.42       0.3          1   1      rd2       rd1       vdd     vdd
    MD2N   nfet     0.42       0.3          1   1      rd2       rd1       vss     vss
    MRDP   pfet     1          0.15       1   1      ready     rd2       vdd     vdd
    MRDN   nfet     0.5        0.15       1   1      ready     rd2       vss     vss
    MTIP4  pfet     0.42       0.15       1   1      trimb4    trim4     vdd     vdd
    MTIN4  nfet     0.42       0.15       1   1      trimb4    trim4     vss     vss
    MTIP3  pfet     0.42       0.15       1   1      trimb3    trim3     vdd     vdd
    MTIN3  nfet     0.42       0.15       1   1      trimb3    trim3     vss     vss
    MTIP2  pfet     0.42       0.15       1   1      trimb2    trim2     vdd     vdd
    MTIN2  nfet     0.42       0.15       1   1      trimb2    trim2     vss     vss
    MTIP1  pfet     0.42       0.15       1   1      trimb1    trim1     vdd     vdd
    MTIN1  nfet     0.42       0.15       1   1      trimb1    trim1     vss     vss
    MTIP0  pfet     0.42       0.15       1   1      trimb0    trim0     vdd     vdd
    MTIN0  nfet     0.42       0.15       1   1      trimb0    trim0     vss     vss
    MCP4   pfet     $cap_w     $trim_l    1   16     tp4       din       tp4     vdd
    MSP4   pfet     $switch_w  $trim_l    1   16     tp4       trimb4    vdd     vdd
    MCP3   pfet     $cap_w     $trim_l    1   8      tp3       din       tp3     vdd
    MSP3   pfet     $switch_w  $trim_l    1   8      tp3       trimb3    vdd     vdd
    MCP2   pfet     $cap_w     $trim_l    1   4      tp2       din       tp2     vdd
    MSP2   pfet     $switch_w  $trim_l    1   4      tp2       trimb2    vdd     vdd
    MCP1   pfet     $cap_w     $trim_l    1   2      tp1       din       tp1     vdd
    MSP1   pfet     $switch_w  $trim_l    1   2      tp1       trimb1    vdd     vdd
    MCP0   pfet     $cap_w     $trim_l    1   1      tp0       din       tp0     vdd
    MSP0   pfet     $switch_w  $trim_l    1   1      tp0       trimb0    vdd     vdd
    MCN4   pfet     $cap_w     $trim_l    1   16     tn4       dip       tn4     vdd
    MSN4   pfet     $switch_w  $trim_l    1   16     tn4       trim4     vdd     vdd
    MCN3   pfet     $cap_w     $trim_l    1   8      tn3       dip       tn3     vdd
    MSN3   pfet     $switch_w  $trim_l    1   8      tn3       trim3     vdd     vdd
    MCN2   pfet     $cap_w     $trim_l    1   4      tn2       dip       tn2     vdd
    MSN2   pfet     $switch_w  $trim_l    1   4      tn2       trim2     vdd     vdd
    MCN1   pfet     $cap_w     $trim_l    1   2      tn1       dip       tn1     vdd
    MSN1   pfet     $switch_w  $trim_l    1   2      tn1       trim1     vdd     vdd
    MCN0   pfet     $cap_w     $trim_l    1   1      tn0       dip       tn0     vdd
    MSN0   pfet     $switch_w  $trim_l    1   1      tn0       trim0     vdd     vdd
    MDP4   nfet     0.42       0.15       1   1      tp4       trimb4    vss     vss
    MDP3   nfet     0.42       0.15       1   1      tp3       trimb3    vss     vss
    MDP2   nfet     0.42       0.15       1   1      tp2       trimb2    vss     vss
    MDP1   nfet     0.42       0.15       1   1      tp1       trimb1    vss     vss
    MDP0   nfet     0.42       0.15       1   1      tp0       trimb0    vss     vss
    MDN4   nfet     0.42       0.15       1   1      tn4       trim4     vss     vss
    MDN3   nfet     0.42       0.15       1   1      tn3       trim3     vss     vss
    MDN2   nfet     0.42       0.15       1   1      tn2       trim2     vss     vss
    MDN1   nfet     0.42       0.15       1   1      tn1       trim1     vss     vss
    MDN0   nfet     0.42       0.15       1   1      tn0       trim0     vss     vss
}]

array set device {}
foreach {name model w l nf count drain gate source body} $devices {
    set device($name) [list $model $w $l $nf $count $drain $gate $source $body]
}

# Rows from the top. Each row lists its left side from the centre line outwards, then
# the devices centred on it, then its right side. The left side is the mirror image of
# the right. A flipped row faces its gates down and its sources and drains up. The trim
# banks are drawn as unit cells, so that each bit's wiring grows with its weight.
proc all {name} {
    global device
    return [lrepeat [lindex $device($name) 4] $name]
}

set rows [list \
    [list plate_drivers 0 {MDN0 MDN1 MDN2 MDN3 MDN4} {} {MDP0 MDP1 MDP2 MDP3 MDP4}] \
    [list switches_msb 0 [all MSN4] {} [all MSP4]] \
    [list caps_msb 1 [all MCN4] {} [all MCP4]] \
    [list caps_lsb 0 [concat [all MCN0] [all MCN1] [all MCN2] [all MCN3]] {} \
        [concat [all MCP0] [all MCP1] [all MCP2] [all MCP3]]] \
    [list switches_lsb 1 [concat [all MSN0] [all MSN1] [all MSN2] [all MSN3]] {} \
        [concat [all MSP0] [all MSP1] [all MSP2] [all MSP3]]] \
    [list preamp 0 {MCDP} {MTAIL} {MCDN}] \
    [list pair_a 1 {MINP MDUM} {} {MINN MDUM}] \
    [list pair_b 0 {MINN MDUM} {} {MINP MDUM}] \
    [list latch_p 0 {MXPP MRXP MONP} {MCKQ MCKP MCKQ} {MXPN MRXN MOPP}] \
    [list latch_n 1 {MXNP MLIP MRSP MONN} {MCKM MCKN MCKM} {MXNN MLIN MRSN MOPN}] \
    [list logic_p 0 {MNOP1 MNOP2} {} {MD1P MD2P MRDP MTIP0 MTIP1 MTIP2 MTIP3 MTIP4}] \
    [list logic_n 1 {MNON1 MNON2} {} {MD1N MD2N MRDN MTIN0 MTIN1 MTIN2 MTIN3 MTIN4}] \
]

# Each trim capacitor row takes its plates straight from the switch row that it faces,
# one wire a unit, and a bar across each bit's switches joins them. Only the switch
# nearest the centre line takes its bit's plate to a track, on to the plate driver.
set links {caps_msb switches_msb caps_lsb switches_lsb}

# ports in the schematic's order
set ports {inp inn clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd vss}

# nets drawn as mirror images of each other, and nets drawn symmetric about the centre line
set mirrored {dip din xp xn sp sn inp inn outp outn tn0 tp0 tn1 tp1 tn2 tp2 tn3 tp3 tn4 tp4}
set centred {tail clkb clk_comp vdd vss}

# clkb swings every decision, so it takes one spine where the other centred nets take two
set single {clkb}

# The ready chain switches only after the decision. Its stage nets therefore take spines
# beside their own devices, even across outp and outn, and tracks next to the rows.
set local {rd1 rd2 ready}

# rdyb leaves its outer spine at this sub-channel and drops to the ready chain on a spine
# beside the NOR, so that its logic-row tracks stay short.
set handover {rdyb 19}

# routing pitches (um)
set track_pitch 0.7
set spine_pitch 0.8
set margin 0.7

set models {
    pfet     sky130_fd_pr__pfet_01v8
    pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    pfet_hvt sky130_fd_pr__pfet_01v8_hvt
    nfet     sky130_fd_pr__nfet_01v8
}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# contacts with their one-sided metal overlaps
proc via1 {x y {horizontal 0}} {
    if {$horizontal} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Geometry of the kit generator's device, taken from the rules of sky130::mos_device and
# sky130::mos_draw: the guard ring's centre lines (gx by gy), the source and drain strips,
# the gate contact rows at +-yt from the device centre and the half width of a gate pad.
# A device with its gate contacts on one side only sits shift off the ring's centre,
# away from them; interleaved fingers keep contacts on both sides.
proc geometry {model w l nf} {
    set gate_to_polycont [expr {[string match p* $model] ? 0.32 : 0.275}]
    set half [expr {$nf == 1 ? $l / 2.0 : max($l / 2.0, 0.0925)}]
    set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    set dx [expr {2 * ($half + 0.145)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k - $nf / 2.0) * $dx}]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [expr {($i - ($nf - 1) / 2.0) * $dx}]
    }
    set yt [expr {$w / 2.0 + $gate_to_polycont}]
    set alternating [expr {$nf > 1 && $l < 0.26}]
    if {$alternating} {
        set gy [expr {2 * ($yt + 0.165) + 0.69}]
        set shift 0.0
    } else {
        set gy [expr {2 * ceil(($yt + 0.165 + $w / 2.0 + 0.13 + 0.69) / 0.01 - 1e-6) * 0.005}]
        set shift [expr {ceil(($yt + 0.035 - $w / 2.0) / 0.01 - 1e-6) * 0.005}]
    }
    return [dict create gx [expr {($nf - 1) * $dx + $dx + 0.29 + 0.85}] gy $gy shift $shift \
        strips $strips fingers $fingers hw [expr {$w / 2.0}] yt $yt \
        pad [expr {max(0.145, $l / 2.0 - 0.02)}] alternating $alternating]
}

# start the cell
load ht_comparator -force
snap internal
box values 0 0 0 0
puts "ht_comparator: drawing [expr {[llength $devices] / 10}] devices"

# instance counts
foreach name [array names device] {set used($name) 0}
foreach row $rows {
    foreach name [concat [lindex $row 2] [lindex $row 3] [lindex $row 4]] {
        if {![info exists device($name)]} {error "row [lindex $row 0] names unknown device $name"}
        incr used($name)
    }
}
foreach name [array names device] {
    if {$used($name) != [lindex $device($name) 4]} {
        error "$name is placed $used($name) times, its count is [lindex $device($name) 4]"
    }
}

# generate one cell for each size and facing
proc device_cell {model w l nf flipped} {
    global models cells
    set key [list $model $w $l $nf $flipped]
    if {[info exists cells($key)]} {return $cells($key)}
    set side [expr {$flipped ? "viagt" : "viagb"}]
    set contacts [list topc [expr {!$flipped}] botc $flipped]
    if {$nf > 1 && $l < 0.26} {set contacts {topc 1 botc 1}}
    # Stop the ring line's contact row 0.02 um short of each end, because contacts of two
    # abutted rings can otherwise meet 0.17 um apart at the shared side.
    set ring [dict get [geometry $model $w $l $nf] gx]
    set cover [expr {int(floor(100.0 * ($ring - 0.21) / ($ring - 0.17)))}]
    box values 0 0 0 0
    magic::gencell sky130::[dict get $models $model] gen_device w $w l $l nf $nf guard 1 glc 0 grc 0 \
        $side $cover {*}$contacts
    set cells($key) [instance list celldef gen_device]
    select cell gen_device
    delete
    return $cells($key)
}

# Place each row's instances on x, abutted on shared guard ring sides, and collect its
# pins as {net x dy gy horizontal}: dy from the instance centre, which sits gy/2 off the rail.
proc row_width {names} {
    global device
    set width 0
    foreach name $names {
        lassign $device($name) model w l nf
        set width [expr {$width + [dict get [geometry $model $w $l $nf] gx]}]
    }
    return $width
}

set rowdata {}
foreach row $rows {
    lassign $row rowname flipped left centre right
    set placed {}
    set tallest 0
    set half [expr {[row_width $centre] / 2.0}]
    foreach names [list $centre $right $left] start [list -$half $half -$half] \
            direction {1 1 -1} mirror {0 0 1} {
        set edge $start
        foreach name $names {
            lassign $device($name) model w l nf
            set g [geometry $model $w $l $nf]
            set gx [dict get $g gx]
            lappend placed [list $name [expr {$edge + $direction * $gx / 2.0}] $mirror]
            set edge [expr {$edge + $direction * $gx}]
            set tallest [expr {max($tallest, [dict get $g gy])}]
        }
        set reached($direction) $edge
    }
    set leftmost [expr {min($reached(-1), -$half)}]
    set rightmost [expr {max($reached(1), $half)}]

    set up {}
    set down {}
    set bodies {}
    foreach item $placed {
        lassign $item name xc mirror
        lassign $device($name) model w l nf count drain gate source body
        lappend bodies $body
        set g [geometry $model $w $l $nf]
        set sign [expr {$mirror ? -1 : 1}]
        set gy [dict get $g gy]
        set hw [dict get $g hw]
        set strips [dict get $g strips]
        set shift [expr {$flipped ? [dict get $g shift] : -[dict get $g shift]}]

        # gate pin on a finger with a contact on the gate side
        if {[dict get $g alternating]} {
            set finger [expr {$flipped ? 0 : 1}]
        } else {
            set finger [expr {$nf / 2}]
        }
        set x [expr {$xc + $sign * [lindex [dict get $g fingers] $finger]}]
        if {$flipped} {
            lappend down [list $gate $x [expr {$shift - [dict get $g yt]}] $gy 1]
        } else {
            lappend up [list $gate $x [expr {$shift + [dict get $g yt]}] $gy 1]
        }

        # Source and drain pins, one a strip, or one for a shorted device. Sources take the
        # outer strips, so a centred device of two fingers is symmetric, and a strip on the
        # body net joins the ring line instead.
        set dy [expr {$shift + ($flipped ? $hw - 0.16 : -$hw + 0.16)}]
        if {[dict exists $links $rowname]} continue
        set plates [expr {$rowname in [dict values $links]}]
        set first [expr {!([info exists seen($rowname,$name)])}]
        set seen($rowname,$name) 1
        set k 0
        foreach strip $strips {
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set joined [expr {$net eq $body && ![dict get $g alternating]}]
            if {$plates && $net eq $drain && !$first} {set joined 1}
            if {!$joined && ($k == 0 || $drain ne $source)} {
                set pin [list $net [expr {$xc + $sign * $strip}] $dy $gy 0]
                if {$flipped} {lappend up $pin} else {lappend down $pin}
            }
            incr k
        }
    }
    set bodies [lsort -unique $bodies]
    if {[llength $bodies] != 1} {error "row $rowname has bodies $bodies"}

    # body pins at both ends of the ring line
    foreach x [list $leftmost $rightmost] {
        set pin [list [lindex $bodies 0] $x 0 0 0]
        if {$flipped} {lappend up $pin} else {lappend down $pin}
    }
    lappend rowdata [dict create name $rowname flipped $flipped placed $placed tallest $tallest \
        left $leftmost right $rightmost up $up down $down]
}

# Pins by sub-channel: sub-channel 2r lies above row r and 2r + 1 below it.
set segments {}
set index 0
foreach data $rowdata {
    foreach side {up down} offset {0 1} {
        foreach pin [dict get $data $side] {
            dict lappend segments [lindex $pin 0] [list [expr {2 * $index + $offset}] [lindex $pin 1]]
        }
    }
    incr index
}

# Spines on metal 4 join a net's tracks across sub-channels. A mirror pair gets mirrored
# spines, each on its own side of the centre line, and a centred net gets one on each
# side, or one on the right if it is single. The other nets keep their spines out beyond
# the tracks of these, so that every spine beside a latch-side net has its mirror image
# beside the other side.
proc net_span {net} {
    global segments
    set channels {}
    set xs {}
    foreach segment [dict get $segments $net] {
        lappend channels [lindex $segment 0]
        lappend xs [lindex $segment 1]
    }
    set channels [lsort -integer -unique $channels]
    return [list [llength $channels] [lindex $channels 0] [lindex $channels end] \
        [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
}

proc spine_free {x first last} {
    global spines spine_pitch
    foreach net [dict keys $spines] {
        foreach spine [dict get $spines $net] {
            lassign $spine sx sfirst slast
            if {$last < $sfirst || $first > $slast} continue
            if {abs($x - $sx) < $spine_pitch} {return 0}
        }
    }
    return 1
}

# nearest free x from a start, moving outwards when asked to
proc spine_place {start first last {pair 0} {outwards 0}} {
    global spine_pitch
    for {set step 0} {$step < 4000} {incr step} {
        if {$outwards} {
            set x [grid [expr {$start + ($start < 0 ? -1 : 1) * $step * 0.1}]]
        } else {
            set x [grid [expr {$start + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.1}]]
            if {$pair && ($x * $start <= 0 || abs($x) < 0.75 * $spine_pitch)} continue
        }
        if {[spine_free $x $first $last] && (!$pair || [spine_free [expr {-$x}] $first $last])} {
            return $x
        }
    }
    error "no room for a spine near $start"
}

# side of a net's pins in a sub-channel: L, R or both
proc pin_side {net channel} {
    global segments
    set sides {}
    foreach segment [dict get $segments $net] {
        if {[lindex $segment 0] == $channel} {lappend sides [expr {[lindex $segment 1] < 0 ? "L" : "R"}]}
    }
    set sides [lsort -unique $sides]
    return [expr {[llength $sides] == 1 ? $sides : "both"}]
}

# A mirror pair whose nets lie on one side of each sub-channel but on both sides of the
# centre line overall gets a spine on each side, joined by a crossover track pair that
# carries no pins. Every other sub-channel then holds the pair on one shared track.
set spines {}
set crossovers {}
foreach {net partner} $mirrored {
    if {![dict exists $segments $net] || ![dict exists $segments $partner]} continue
    lassign [net_span $net] count first last middle
    lassign [net_span $partner] pcount pfirst plast
    if {$count < 2 && $pcount < 2} continue
    set first [expr {min($first, $pfirst)}]
    set last [expr {max($last, $plast)}]
    set sides {}
    foreach name [list $net $partner] {
        set channels {}
        set own {}
        foreach segment [dict get $segments $name] {lappend channels [lindex $segment 0]}
        foreach channel [lsort -integer -unique $channels] {lappend own [pin_side $name $channel]}
        lappend sides [lsort -unique $own]
    }
    if {[lindex $sides 0] eq {L R} && [lindex $sides 1] eq {L R}} {
        set left [spine_place [expr {-0.75 * $spine_pitch}] $first $last 1]
        dict set spines $net [list [list $left $first $last L]]
        dict set spines $partner [list [list [expr {-$left}] $first $last R]]
        set right [spine_place [expr {abs($left) + 2 * $spine_pitch}] $first $last 1]
        dict lappend spines $net [list $right $first $last R]
        dict lappend spines $partner [list [expr {-$right}] $first $last L]
        set channels {}
        foreach segment [dict get $segments $net] {lappend channels [lindex $segment 0]}
        set channels [lsort -integer -unique $channels]
        dict set crossovers $net [lindex $channels [expr {[llength $channels] / 2}]]
        dict set crossovers $partner [dict get $crossovers $net]
    } else {
        set side [expr {$middle < 0 ? -1 : 1}]
        set x [spine_place [expr {0.75 * $side * $spine_pitch}] $first $last 1]
        dict set spines $net [list [list $x $first $last both]]
        dict set spines $partner [list [list [expr {-$x}] $first $last both]]
    }
}
foreach net $centred {
    if {![dict exists $segments $net]} continue
    lassign [net_span $net] count first last
    if {$count < 2} continue
    set x [spine_place [expr {$spine_pitch / 2.0}] $first $last 1]
    dict set spines $net [list [list $x $first $last both] [list [expr {-$x}] $first $last both]]
}

# Move each single net's spine out to two free slots beyond the latch-side spines. It
# takes its pair's slots first, so that the other centred spines, and the trim bank
# tracks that run beside them, keep their places.
set edge 0.0
foreach net [dict keys $spines] {
    if {$net in $single} continue
    foreach spine [dict get $spines $net] {set edge [expr {max($edge, abs([lindex $spine 0]))}]}
}
foreach net $single {
    if {![dict exists $segments $net]} continue
    lassign [net_span $net] count first last
    if {$count < 2} continue
    set x [spine_place [expr {$edge + 3 * $spine_pitch}] $first $last 0 1]
    dict set spines $net [list [list $x $first $last both]]
}

# extent of a net's track in a sub-channel, reaching the spines on its side
proc track_extent {net channel points} {
    global spines single centred mirrored segments
    set side [pin_side $net $channel]
    if {[dict exists $spines $net]} {
        foreach spine [dict get $spines $net] {
            lassign $spine x first last
            if {$channel < $first || $channel > $last} continue
            if {[lindex $spine 3] eq "both" || [lindex $spine 3] eq $side} {lappend points $x}
        }
    }

    # Where a one-spine net is the only centred net, the mirror pairs' shared track lies
    # next to it. Draw it then 1 um past the pairs' tracks on both sides, so that it
    # loads the two sides alike.
    if {$net in $single} {
        set alone 1
        foreach other $centred {
            if {$other ne $net && [dict exists $segments $other] && [dict exists [net_points $other] $channel]} {
                set alone 0
            }
        }
        set far 0.0
        if {$alone} {
            foreach other $mirrored {
                if {![dict exists $segments $other]} continue
                set xs [net_points $other]
                if {![dict exists $xs $channel]} continue
                foreach end [track_extent $other $channel [dict get $xs $channel]] {
                    set far [expr {max($far, abs($end) + 1.0)}]
                }
            }
        }
        lappend points -$far $far
    }
    set low [expr {[tcl::mathfunc::min {*}$points] - 0.25}]
    return [list $low [expr {max([tcl::mathfunc::max {*}$points] + 0.25, $low + 1.0)}]]
}

proc net_points {net} {
    global segments
    set xs {}
    foreach segment [dict get $segments $net] {
        dict lappend xs [lindex $segment 0] [lindex $segment 1]
    }
    return $xs
}

# The other nets keep their spines out beyond the tracks of the sensitive nets in the
# sub-channels that they pass, so that nothing crosses one side of a mirror pair alone.
set sensitive {}
foreach net [concat $mirrored $centred] {
    if {!($net in {vdd vss})} {lappend sensitive $net}
}
set reach {}
set taken {}
foreach net $sensitive {
    if {![dict exists $segments $net]} continue
    set xs [net_points $net]
    foreach channel [dict keys $xs] {
        lassign [track_extent $net $channel [dict get $xs $channel]] low high
        set far [expr {max(abs($low), abs($high))}]
        if {![dict exists $reach $channel] || [dict get $reach $channel] < $far} {dict set reach $channel $far}
        dict lappend taken $channel [list $low $high]
    }
}
set core 0.0
foreach net [dict keys $spines] {
    if {$net in $single} continue
    foreach spine [dict get $spines $net] {set core [expr {max($core, abs([lindex $spine 0]))}]}
}
set core [expr {$core + 2 * $spine_pitch}]
foreach net [dict keys $segments] {
    if {$net in $mirrored || $net in $centred} continue
    lassign [net_span $net] count first last middle
    if {$count < 2} continue

    # lower spine of a handed-over net, clear of the sensitive tracks below the hand-over
    set lower {}
    if {[dict exists $handover $net]} {
        set split [dict get $handover $net]
        set xs {}
        foreach segment [dict get $segments $net] {
            if {[lindex $segment 0] > $split} {lappend xs [lindex $segment 1]}
        }
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        for {set step 0} {$step < 400} {incr step} {
            set x [grid [expr {$centre + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.1}]]
            set clean [spine_free $x [expr {$split + 1}] $last]
            for {set channel [expr {$split + 1}]} {$channel <= $last} {incr channel} {
                if {![dict exists $taken $channel]} continue
                foreach span [dict get $taken $channel] {
                    if {$x > [lindex $span 0] - 0.2 && $x < [lindex $span 1] + 0.2} {set clean 0}
                }
            }
            if {$clean} break
        }
        if {!$clean} {error "no room for the lower spine of $net"}
        set lower [list $x $split $last both]
        set last $split
    }
    set clear $core
    for {set channel $first} {$channel <= $last} {incr channel} {
        if {[dict exists $reach $channel]} {set clear [expr {max($clear, [dict get $reach $channel] + 0.5)}]}
    }
    set side [expr {$middle < 0 ? -1 : 1}]
    if {$net in $local} {
        set x [spine_place $middle $first $last]
    } elseif {abs($middle) < $clear} {
        set x [spine_place [expr {$side * $clear}] $first $last 0 1]
    } else {
        set x [spine_place $middle $first $last]
        if {abs($x) < $clear} {set x [spine_place [expr {$side * $clear}] $first $last 0 1]}
    }
    dict set spines $net [list [list $x $first $last both]]
    if {[llength $lower]} {dict lappend spines $net $lower}
}
puts "ht_comparator: [dict size $spines] nets on spines, [expr {[dict size $crossovers] / 2}] crossovers"

# extents of every track, crossovers included
set extents {}
foreach net [dict keys $segments] {
    set xs [net_points $net]
    foreach channel [dict keys $xs] {
        dict set extents $channel $net [track_extent $net $channel [dict get $xs $channel]]
    }
}
set pairs $mirrored
foreach {net partner} $mirrored {
    if {![dict exists $crossovers $net]} continue
    set xs {}
    foreach spine [dict get $spines $net] {lappend xs [lindex $spine 0]}
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    dict set extents [dict get $crossovers $net] $net/cross [list $low $high]
    dict set extents [dict get $crossovers $net] $partner/cross [list [expr {-$high}] [expr {-$low}]]
    lappend pairs $net/cross $partner/cross
}

# Pack each sub-channel's tracks in three groups, two free tracks apart. The symmetric
# tracks come first: centred nets, and mirror pairs that share one track where the two do
# not overlap. Pairs that cross follow, nested (a b b' a'), so that each net has its
# mirror image's neighbours at the same distances. The other nets fill tracks from the left.
set tracks {}
foreach channel [lsort -integer [dict keys $extents]] {
    set nets [dict get $extents $channel]
    set symmetric {}
    set outer {}
    set inner {}
    set done {}
    foreach net $centred {
        if {[dict exists $nets $net]} {
            lappend symmetric [list $net]
            lappend done $net
        }
    }
    foreach {net partner} $pairs {
        if {![dict exists $nets $net]} continue
        lappend done $net
        if {[dict exists $nets $partner]} {
            lappend done $partner
            lassign [dict get $nets $net] alow ahigh
            lassign [dict get $nets $partner] blow bhigh
            if {$ahigh + 0.4 < $blow || $bhigh + 0.4 < $alow} {
                lappend symmetric [list $net $partner]
            } else {
                lappend outer [list $net]
                set inner [concat [list [list $partner]] $inner]
            }
        } else {
            lappend symmetric [list $net]
        }
    }
    set rest {}
    foreach net [dict keys $nets] {
        if {!($net in $done)} {lappend rest [list $net {*}[dict get $nets $net]]}
    }

    # fill from the row outwards, local nets first, each in the first line with room
    set ahead {}
    set behind {}
    foreach item [lsort -real -index 1 $rest] {
        if {[lindex $item 0] in $local} {lappend ahead $item} else {lappend behind $item}
    }
    set packed {}
    foreach item [concat $ahead $behind] {
        lassign $item net low high
        set placed 0
        for {set k 0} {$k < [llength $packed] && !$placed} {incr k} {
            set room 1
            foreach held [lindex $packed $k] {
                if {[lindex $held 2] + 0.6 >= $low && $high + 0.6 >= [lindex $held 1]} {set room 0}
            }
            if {$room} {
                lset packed $k [concat [lindex $packed $k] [list $item]]
                set placed 1
            }
        }
        if {!$placed} {lappend packed [list $item]}
    }
    set others {}
    foreach line $packed {
        set names {}
        foreach held $line {lappend names [lindex $held 0]}
        lappend others $names
    }
    set lines {}
    foreach group [list $symmetric [concat $outer $inner] $others] {
        if {[llength $group] == 0} continue
        if {[llength $lines] > 0} {lappend lines {} {}}
        set lines [concat $lines $group]
    }

    # keep a sensitive outermost track away from the next sub-channel's tracks
    foreach net [lindex $lines end] {
        if {[lindex [split $net /] 0] in $sensitive} {
            lappend lines {} {}
            break
        }
    }
    dict set tracks $channel $lines
}

# Stack the rows from the top: up sub-channel, devices, down sub-channel.
set cursor 0.0
set index 0
set track_y {}
foreach data $rowdata {
    set up [expr {[dict exists $tracks [expr {2 * $index}]] ? [dict get $tracks [expr {2 * $index}]] : {}}]
    set down [expr {[dict exists $tracks [expr {2 * $index + 1}]] ? [dict get $tracks [expr {2 * $index + 1}]] : {}}]
    set top [expr {$cursor - 2 * $margin - max(0, [llength $up] - 1) * $track_pitch}]
    set bottom [expr {$top - [dict get $data tallest] - 0.6}]
    set cursor [expr {$bottom - 2 * $margin - max(0, [llength $down] - 1) * $track_pitch}]
    dict set data rail [expr {[dict get $data flipped] ? $top - 0.3 : $bottom + 0.3}]
    foreach lines [list $up $down] channel [list [expr {2 * $index}] [expr {2 * $index + 1}]] \
            y0 [list [expr {$top + $margin}] [expr {$bottom - $margin}]] \
            step [list $track_pitch -$track_pitch] {
        set k 0
        foreach line $lines {
            foreach net $line {dict set track_y $channel $net [expr {$y0 + $k * $step}]}
            incr k
        }
    }
    lset rowdata $index $data
    incr index
}
puts "ht_comparator: [llength $rows] rows, [format %.2f [expr {-$cursor}]] um tall"

# instances
array set serials {}
foreach data $rowdata {
    set flipped [dict get $data flipped]
    set rail [dict get $data rail]
    foreach item [dict get $data placed] {
        lassign $item name xc mirror
        lassign $device($name) model w l nf count
        set g [geometry $model $w $l $nf]
        set yc [expr {$flipped ? $rail - [dict get $g gy] / 2.0 : $rail + [dict get $g gy] / 2.0}]
        set cell [device_cell $model $w $l $nf $flipped]
        set orientation [expr {$mirror ? "h" : "0"}]
        getcell $cell $orientation child 0 0 parent [grid $xc]um [grid $yc]um
        if {$count > 1} {
            incr serials($name)
            identify ${name}_$serials($name)
        } else {
            identify $name
        }
        select clear
        lappend centres [list $name $xc $yc $mirror $flipped]
    }
}

# ring lines
foreach data $rowdata {
    set rail [dict get $data rail]
    rect m1 [expr {[dict get $data left] - 0.085}] [expr {$rail - 0.115}] \
        [expr {[dict get $data right] + 0.085}] [expr {$rail + 0.115}]
}

# Local wiring: a bar across shorted sources and drains, and gate contact rows joined.
# Fingers shorter than 0.26 um have their gate contacts on alternate sides, so both rows
# are joined through metal 2 just inside the guard ring.
foreach item $centres {
    lassign $item name xc yc mirror flipped
    lassign $device($name) model w l nf count drain gate source
    set g [geometry $model $w $l $nf]
    set sign [expr {$mirror ? -1 : 1}]
    set hw [dict get $g hw]
    set yt [dict get $g yt]
    set strips [dict get $g strips]
    set fingers [dict get $g fingers]
    set pad [dict get $g pad]
    set body [lindex $device($name) 8]
    set facing [expr {$flipped ? -1 : 1}]
    set yd [expr {$yc - $facing * [dict get $g shift]}]

    # strips on the body net down to the ring line
    if {![dict get $g alternating]} {
        set k 0
        foreach strip $strips {
            if {[expr {$k % 2 == 0 ? $source : $drain}] eq $body} {
                set x [expr {$xc + $sign * $strip}]
                rect m1 [expr {$x - 0.115}] [expr {$yd - $facing * $hw}] [expr {$x + 0.115}] \
                    [expr {$yc - $facing * [dict get $g gy] / 2.0}]
            }
            incr k
        }
    }

    if {$drain eq $source && $drain ne $body} {
        set y1 [expr {$flipped ? $yd + $hw - 0.26 : $yd - $hw}]
        rect m1 [expr {$xc + [lindex $strips 0] - 0.115}] $y1 \
            [expr {$xc + [lindex $strips end] + 0.115}] [expr {$y1 + 0.26}]
    }

    if {[dict get $g alternating]} {
        set link [expr {$xc + $sign * ([lindex $strips 0] - 0.5)}]
        foreach {first side} {1 1 0 -1} {
            set last [expr {($nf - 1 - $first) % 2 == 0 ? $nf - 1 : $nf - 2}]
            set y [expr {$yc + $side * $yt}]
            rect m1 $link [expr {$y - 0.115}] [expr {$xc + $sign * ([lindex $fingers $last] + $pad)}] \
                [expr {$y + 0.115}]
            via1 $link $y 1
        }
        rect m2 [expr {$link - 0.14}] [expr {$yc - $yt}] [expr {$link + 0.14}] [expr {$yc + $yt}]
    } elseif {$nf > 1} {
        set y [expr {$yd + $facing * $yt}]
        rect m1 [expr {$xc + [lindex $fingers 0] - $pad}] [expr {$y - 0.115}] \
            [expr {$xc + [lindex $fingers end] + $pad}] [expr {$y + 0.115}]
    }
}

# stubs from each pin to its net's track
set index 0
foreach data $rowdata {
    set rail [dict get $data rail]
    set sign [expr {[dict get $data flipped] ? -1 : 1}]
    foreach side {up down} offset {0 1} {
        set channel [expr {2 * $index + $offset}]
        foreach pin [dict get $data $side] {
            lassign $pin net x dy gy horizontal
            set y [expr {$rail + $sign * $gy / 2.0 + $dy}]
            set ty [dict get $track_y $channel $net]
            via1 $x $y $horizontal
            rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $ty
            via2 $x $ty
        }
    }
    incr index
}

# plate links between facing capacitor and switch units
proc pin_y {data name dy} {
    global device
    lassign $device($name) model w l nf
    set gy [dict get [geometry $model $w $l $nf] gy]
    set sign [expr {[dict get $data flipped] ? -1 : 1}]
    set shift [dict get [geometry $model $w $l $nf] shift]
    return [expr {[dict get $data rail] + $sign * ($gy / 2.0 + $dy - $shift)}]
}
set bars {}
foreach {caprow switchrow} $links {
    foreach data $rowdata {
        if {[dict get $data name] eq $caprow} {set caps $data}
        if {[dict get $data name] eq $switchrow} {set switches $data}
    }
    foreach cap [dict get $caps placed] switch [dict get $switches placed] {
        lassign $cap capname xc mirror
        lassign $switch switchname xs
        lassign $device($switchname) model w l nf count drain
        if {$xc != $xs || [lindex $device($capname) 5] ne $drain} {
            error "$capname does not face a switch of its plate"
        }
        set capw [lindex $device($capname) 1]
        set x [expr {$xc + ($mirror ? -1 : 1) * [lindex [dict get [geometry $model $w $l $nf] strips] 1]}]
        set y1 [pin_y $caps $capname [expr {-$capw / 2.0 + 0.16}]]
        set y2 [pin_y $switches $switchname [expr {-$w / 2.0 + 0.16}]]
        via1 $x $y1
        via1 $x $y2
        rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
        dict lappend bars $switchname [list $x $y2]
    }
    dict for {name ends} $bars {
        set xs {}
        foreach end $ends {lappend xs [lindex $end 0]}
        set y [lindex $ends 0 1]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] [expr {$y + 0.16}]
    }
    set bars {}
}

# tracks
foreach channel [dict keys $extents] {
    foreach net [dict keys [dict get $extents $channel]] {
        lassign [dict get $extents $channel $net] low high
        set y [dict get $track_y $channel $net]
        rect m3 $low [expr {$y - 0.17}] $high [expr {$y + 0.17}]
    }
}

# spines, each with a via on every track of its side
foreach net [dict keys $spines] {
    foreach spine [dict get $spines $net] {
        lassign $spine x first last side
        set ys {}
        foreach channel [dict keys $extents] {
            if {$channel < $first || $channel > $last} continue
            if {[dict exists $extents $channel $net] && ($side eq "both" || [pin_side $net $channel] eq $side)} {
                lappend ys [dict get $track_y $channel $net]
            }
            if {[dict exists $extents $channel $net/cross]} {lappend ys [dict get $track_y $channel $net/cross]}
        }
        set ys [lsort -real $ys]
        if {[llength $ys] < 2} {error "spine of $net at $x reaches [llength $ys] track"}
        rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
        foreach y $ys {via3 $x $y}
    }
}

# port labels on each port's first track
set number 1
foreach port $ports {
    set channel ""
    foreach candidate [lsort -integer [dict keys $extents]] {
        if {[dict exists $extents $candidate $port]} {set channel $candidate; break}
    }
    if {$channel eq ""} {error "port $port has no track"}
    set low [lindex [dict get $extents $channel $port] 0]
    set y [dict get $track_y $channel $port]
    box values [grid [expr {$low + 0.1}]]um [grid [expr {$y - 0.17}]]um [grid [expr {$low + 0.6}]]um [grid [expr {$y + 0.17}]]um
    label $port c m3
    port $port make $number
    incr number
}

# write the cell
select top cell
set bbox [box values]
puts "ht_comparator: [format %.2f [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]] um by [format %.2f [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]] um"
gds write ht_comparator
puts "ht_comparator: wrote [pwd]/ht_comparator.gds"
quit -noprompt
