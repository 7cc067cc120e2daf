# error_amp layout: kit device generators in rows, wired on fixed M3 tracks and M4 spines

file mkdir build/gds build/mag
load error_amp
tech unlock *
box values 0 0 0 0
select clear

# The wiring follows gain_stage.tcl. Source and drain stripes drop on M2 to the M3 tracks
# of the channel below their row, gates rise to the channel above, and nets that leave a
# channel climb through an M4 spine. Matched devices of one finger width share a generator
# cell, with the net of every stripe and gate listed, so LVS sees parallel fingers.

set pitch 0.56
set track_width 0.28
set stub_width 0.28

proc um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Channels and rows

set y 0.0
array set track {}
array set extent {}
array set slots {}

# one M3 track for each slot, bottom up; nets in one slot share it side by side
proc channel {name nets} {
    global y track slots pitch
    set slots($name) {}
    set y [expr {$y + 0.45}]
    foreach slot $nets {
        foreach net $slot {
            set track($name,$net) $y
        }
        lappend slots($name) $slot
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y - $pitch + 0.45}]
}

proc row {name} {
    global y row_name row_base row_top
    set row_name $name
    set row_base $y
    set row_top $y
}

proc end_row {} {
    global y row_top
    set y $row_top
}

proc skip {height} {
    global y
    set y [expr {$y + $height}]
}

# Devices

array set device {}

proc mos {name type w l nf x} {
    global row_name row_base row_top device
    set parameters [sg13g2::sg13_hv_${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters topc 1
    dict set parameters botc 0
    box [um $x] [um $row_base] [um $x] [um $row_base]
    magic::gencell sg13g2::sg13_hv_$type $name {*}$parameters
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    if {$type eq "pmos"} {
        set edge 0.77
        set margin 0.62
    } else {
        set edge 0.15
        set margin 0.18
    }
    set middle [expr {$y0 + $margin + $w / 2.0}]
    set device($name) [dict create type $type w $w l $l nf $nf x0 $x0 y0 $y0 x1 $x1 y1 $y1 \
        row $row_name edge $edge pitch [expr {$l + 0.38}] middle $middle \
        pad [expr {$middle + $w / 2.0 + 0.22}]]
    if {$y1 > $row_top} {
        set row_top $y1
    }

    # the first stripe must sit where its label does, or every wire below misses it
    set label [expr {$nf == 1 ? "S" : "D0"}]
    findlabel $name/$label
    lassign [box values] lx ly
    set expected [stripe_x $name 0]
    set other [stripe_x $name 1]
    if {abs($lx - $expected) > 0.01 && abs($lx - $other) > 0.01} {
        error "$name: stripe at $lx, expected $expected"
    }
    return $x1
}

proc stripe_x {name k} {
    global device
    set d $device($name)
    expr {[dict get $d x0] + [dict get $d edge] + $k * [dict get $d pitch]}
}

proc gate_x {name f} {
    global device
    expr {[stripe_x $name $f] + [dict get $device($name) pitch] / 2.0}
}

# Wiring

proc reach {channel net x} {
    global track extent
    if {![info exists track($channel,$net)]} {
        error "no track for $net in channel $channel"
    }
    if {[info exists extent($channel,$net)]} {
        lassign $extent($channel,$net) low high
        set extent($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set extent($channel,$net) [list $x $x]
    }
    return $track($channel,$net)
}

proc drop {x from channel net} {
    global stub_width
    set y [reach $channel $net $x]
    set half [expr {$stub_width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] $from
    via via2 $x $y
}

proc rise {x from channel net} {
    global stub_width
    set y [reach $channel $net $x]
    set half [expr {$stub_width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$from - 0.1}] [expr {$x + $half}] [expr {$y + 0.15}]
    via via2 $x $y
}

# A stripe can climb to its net's track in the gate channel on Metal3, straight up over the
# gate pads, where Metal2 has no room. The net must be in the channel's first slot, or the
# climb would cross the tracks below its own.
proc climb {x from channel net} {
    global slots track_width
    if {[lsearch -exact [lindex $slots($channel) 0] $net] < 0} {
        error "$net climbs to channel $channel but is not in its first slot"
    }
    set y [reach $channel $net $x]
    set half [expr {$track_width / 2.0}]
    via via2 $x $from
    rect m3 [expr {$x - $half}] [expr {$from - 0.15}] [expr {$x + $half}] $y
}

# source and drain nets by stripe; a net written ^NET climbs to the gate channel instead,
# and a stripe written - only joins two fingers in series
proc sd {name nets} {
    global device
    set d $device($name)
    if {[llength $nets] != [dict get $d nf] + 1} {
        error "$name: [llength $nets] stripe nets for [dict get $d nf] fingers"
    }
    set k 0
    foreach net $nets {
        set x [stripe_x $name $k]
        if {[string index $net 0] eq "^"} {
            climb $x [dict get $d middle] "[dict get $d row].gate" [string range $net 1 end]
        } elseif {$net ne "-"} {
            drop $x [dict get $d middle] "[dict get $d row].sd" $net
        }
        incr k
    }
}

# gate nets by finger, or one net for every finger; the generator's joined gates break
# the M2 spacing to the drain stripes, so each finger gets its own rise
proc gates {name nets} {
    global device
    set d $device($name)
    if {[llength $nets] == 1} {
        set nets [lrepeat [dict get $d nf] [lindex $nets 0]]
    }
    if {[llength $nets] != [dict get $d nf]} {
        error "$name: [llength $nets] gate nets for [dict get $d nf] fingers"
    }
    set f 0
    foreach net $nets {
        rise [gate_x $name $f] [dict get $d pad] "[dict get $d row].gate" $net
        incr f
    }
}

# Fingers in pairs around a shared drain, sources between the pairs and a dummy at each
# end shorted to the source. Each unit is {drain gate}.
proc paired {name source list} {
    set stripes [list $source $source]
    set fingers [list $source]
    foreach unit $list {
        lassign $unit drain gate
        lappend stripes $drain $source
        lappend fingers $gate $gate
    }
    lappend stripes $source
    lappend fingers $source
    sd $name $stripes
    gates $name $fingers
}

# Taps

# a tap is a short vertical bar of contacts with one M2 drop at its middle
array set well_taps {}
proc tap {kind x net} {
    global row_name row_base row_top well_taps
    set height 1.2
    set y0 [expr {$row_base + ($kind eq "n" ? 0.62 : 0.18)}]
    set y1 [expr {$y0 + $height}]
    rect hv${kind}sd $x $y0 [expr {$x + 0.36}] $y1
    rect hv${kind}sc [expr {$x + 0.1}] [expr {$y0 + 0.1}] [expr {$x + 0.26}] [expr {$y1 - 0.1}]
    rect m1 [expr {$x + 0.03}] [expr {$y0 + 0.05}] [expr {$x + 0.33}] [expr {$y1 - 0.05}]
    set middle [expr {($y0 + $y1) / 2.0}]
    via via1 [expr {$x + 0.18}] $middle
    rect m2 [expr {$x + 0.04}] [expr {$middle - 0.15}] [expr {$x + 0.32}] [expr {$middle + 0.15}]
    drop [expr {$x + 0.18}] $middle "$row_name.sd" $net
    if {$kind eq "n" && $net eq "VIN"} {
        lappend well_taps($row_name) [expr {$x + 0.18}]
    }
    set top [expr {$y1 + ($kind eq "n" ? 0.62 : 0.18)}]
    if {$top > $row_top} {
        set row_top $top
    }
    return [expr {$x + 0.36}]
}

# A substrate strip under an NMOS row runs the full width and joins the guard ring on
# Metal1, so every N+ area of the row is a few um from a tie.
set strips {}
proc strip {} {
    global y strips
    lappend strips $y
    skip 1.2
}

proc bar {x0 y0 x1 y1 {kind p}} {
    rect hv${kind}sd $x0 $y0 $x1 $y1
    rect hv${kind}sc [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# The same under a PMOS row, inside the well: an N+ strip between the row's VIN taps,
# joined to each tap's drop by a Via1
set well_strips {}
proc well_strip {} {
    global y well_strips
    lappend well_strips $y
    skip 1.74
}

proc draw_well_strip {strip_y row} {
    global well_taps
    set xs [lsort -real $well_taps($row)]
    set middle [expr {$strip_y + 0.87}]
    bar [expr {[lindex $xs 0] - 0.18}] [expr {$middle - 0.25}] [expr {[lindex $xs end] + 0.18}] [expr {$middle + 0.25}] n
    foreach x $xs {
        via via1 $x $middle
    }
}

# Resistors

# a horizontal rhigh with its R2 head on the left at x; returns the two heads
proc resistor {name l x} {
    global row_base row_top
    set parameters [sg13g2::rhigh_defaults]
    dict set parameters w 0.5
    dict set parameters l $l
    dict set parameters bar 0
    dict set parameters guard 0
    box [um $x] [um $row_top] [um $x] [um $row_top]
    magic::gencell sg13g2::rhigh $name {*}$parameters
    select cell $name
    rotate 90
    select clear
    set heads {}
    foreach label {R2 R1} {
        findlabel $name/$label
        lassign [box values] hx hy
        lappend heads [list $hx $hy]
    }
    set row_top [expr {$row_top + 1.2}]
    return $heads
}

proc jumper {head other} {
    lassign $head x y0
    lassign $other - y1
    rect m2 [expr {$x - 0.14}] [expr {$y0 - 0.15}] [expr {$x + 0.14}] [expr {$y1 + 0.15}]
}

proc end {head net} {
    global row_name
    lassign $head x y
    drop $x $y "$row_name.sd" $net
}

# Spines and tracks

array set spine {}

proc spine {net x} {
    global spine
    set spine($net) $x
}

proc draw_tracks {} {
    global track extent spine slots track_width
    set spine_ends {}
    foreach net [array names spine] {
        set x $spine($net)
        set low {}
        set high {}
        foreach key [array names track *,$net] {
            if {![info exists extent($key)]} {
                continue
            }
            set channel [lindex [split $key ,] 0]
            set y [reach $channel $net $x]
            via via3 $x $y
            if {$low eq "" || $y < $low} {set low $y}
            if {$high eq "" || $y > $high} {set high $y}
        }
        if {$low ne ""} {
            dict set spine_ends $net [list $low $high]
        }
    }
    foreach key [array names extent] {
        lassign $extent($key) low high
        set y $track($key)

        # a track of one via still needs the Metal3 minimum area
        set low [expr {min($low, $high - 0.2)}]
        rect m3 [expr {$low - 0.2}] [expr {$y - $track_width / 2.0}] [expr {$high + 0.2}] [expr {$y + $track_width / 2.0}]
    }

    # nets that share a slot must keep clear of each other
    foreach channel [array names slots] {
        foreach slot $slots($channel) {
            set spans {}
            foreach net $slot {
                if {[info exists extent($channel,$net)]} {
                    lappend spans [concat $extent($channel,$net) $net]
                }
            }
            set spans [lsort -real -index 0 $spans]
            for {set i 1} {$i < [llength $spans]} {incr i} {
                lassign [lindex $spans [expr {$i - 1}]] - previous_high previous_net
                lassign [lindex $spans $i] low - net
                if {$low - $previous_high < 0.8} {
                    error "$previous_net and $net overlap in channel $channel"
                }
            }
        }
    }
    return $spine_ends
}

proc draw_spines {ends} {
    global spine
    dict for {net span} $ends {
        lassign $span low high
        set high [expr {max($high, $low + 0.6)}]
        set x $spine($net)
        rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        dict for {other other_span} $ends {
            lassign $other_span other_low other_high
            if {$other ne $net && abs($spine($other) - $x) < 0.55 && $other_low < $high + 0.6 && $low < $other_high + 0.6} {
                error "spines $net and $other collide"
            }
        }
    }
}

# track spans, for editing the slots by hand
proc report_tracks {} {
    global extent track
    foreach key [lsort [array names extent]] {
        lassign $extent($key) low high
        puts [format "track %-24s y %7.2f  x %7.2f to %7.2f" $key $track($key) $low $high]
    }
}

# Floor plan, bottom to top: the poly resistors, three NMOS rows each over a substrate
# strip, and two PMOS rows in the VIN well. The capacitors are placed over them.

set y 1.3

# REM_UP and REM_DOWN carry well under 1 uA, so their wiring sets how quickly the boosts
# react, and REM_UP's shows in the regulator's load step. The devices on both nets are placed
# in a column under each net's spine, and their stripes climb straight to one track.
set rem_up_x 88.0
set rem_down_x 111.0

# Resistor row

# Each left end sits left of every line below it and each right end right of them, so
# the drops from the heads pass the lower lines over their bodies only.
channel R.sd {PULLDOWN_GATE DRAIN_FB PULLUP_GATE PULLUP_BIAS VETO_UP VETO_DN VSS}
skip 0.6
row R
set rpulldown [resistor rpulldown 68 5]
set rpullup [resistor rpullup 100 4]
set rholdup1 [resistor rholdup1 128 3]
set rholdup2 [resistor rholdup2 129 2]
set rholddown1 [resistor rholddown1 128 1]
set rholddown2 [resistor rholddown2 129 0]
end_row

end [lindex $rpulldown 0] DRAIN_FB
end [lindex $rpulldown 1] PULLDOWN_GATE
end [lindex $rpullup 0] PULLUP_BIAS
end [lindex $rpullup 1] PULLUP_GATE
jumper [lindex $rholdup1 1] [lindex $rholdup2 1]
end [lindex $rholdup1 0] VETO_UP
end [lindex $rholdup2 0] VSS
jumper [lindex $rholddown1 1] [lindex $rholddown2 1]
end [lindex $rholddown1 0] VETO_DN
end [lindex $rholddown2 0] VSS
skip 0.6

# Row A: first-stage loads and their copies

channel A.sd {VSS DRAIN_REF DRAIN_FB PULLUP_BIAS COPY_DOWN}
strip
row A
set x [mos loads nmos 8 4 16 1.0]
set x [mos copies nmos 8 4 8 [expr {$x + 1.0}]]
set x [mos subtractlast nmos 4 4 1 [expr {$x + 0.6}]]
set x [mos subtracts nmos 8 4 2 [expr {$x + 0.6}]]
end_row
channel A.gate {{REM_UP REM_DOWN} VSS DRAIN_REF DRAIN_FB COPY_DOWN PULLUP_BIAS}

# Row B: sink mirror, bleed mirror and the injection copy

channel B.sd {VSS SINK_BIAS INJECT_BIAS STOP_TAIL VSTOP BLEED_BIAS INJECT_COPY PULLUP_BIAS VOUT}
strip
row B
set x [mos sinks nmos 2 8 4 1.0]
set x [mos stoptail nmos 4 8 4 [expr {$x + 0.6}]]
set x [mos replicasink nmos 1 8 1 [expr {$x + 0.6}]]
set x [mos copymirror nmos 4 2 4 [expr {$x + 0.6}]]
set x [mos bleeddiode nmos 4 2 1 [expr {$x + 0.6}]]
set x [mos bleed nmos 8 2 10 [expr {$x + 0.6}]]
end_row
channel B.gate {SINK_BIAS BLEED_BIAS INJECT_COPY}

# Row C: clamp sink, joining switches, stop pair, MPULLDOWN and the remainder devices

channel C.sd {VSS PULLDOWN_GATE BOOST_UP_BIAS HOLD_DOWN_BIAS HOLD_UP_BIAS VIN PG STOP_TAIL STOP_DIODE PULLUP_GATE DRAIN_FB CLAMP_BIAS}
strip
row C
set x [mos clampdiode nmos 1 0.5 1 1.0]
set x [mos clampsink nmos 10 0.5 6 [expr {$x + 0.6}]]
set x [mos joinlow nmos 2 0.45 2 [expr {$x + 0.6}]]
set x [mos stoppair nmos 4 1 6 [expr {$x + 0.6}]]
set x [mos pulldown nmos 8 16 4 [expr {$x + 0.6}]]

# remainder devices under their spines
set x [mos remupdiode nmos 1 1 1 [expr {max($x + 0.6, $rem_up_x - 3.3)}]]
set x [mos upsense nmos 4 1 2 [expr {$x + 0.6}]]
set x [mos stopfast nmos 1 2 1 [expr {$x + 0.6}]]
set x [mos holdupsense nmos 4 1 1 [expr {max($x + 0.6, $rem_down_x - 7.0)}]]
set x [mos remdowndiode nmos 1 1 1 [expr {$x + 0.6}]]
set x [mos boostdown nmos 2.665 1 3 [expr {$x + 0.6}]]
end_row
channel C.gate {{REM_UP REM_DOWN} VIN VSTOP PG DRAIN_REF CLAMP_BIAS PULLDOWN_GATE}

# Row D: input pair, IB mirrors, replica, then the pull-up, boost-up and down copy devices

channel D.sd {{REM_UP REM_DOWN} VIN TAIL DRAIN_REF DRAIN_FB IB PULLUP_BIAS BLEED_BIAS SINK_BIAS STOP_DIODE PG PULLUP_GATE BOOST_UP_BIAS VSTOP COPY_DOWN}
set well_base $y
well_strip
row D
set x [tap n 0.7 TAIL]
set x [mos pair pmos 10 1 10 $x]
set x [tap n $x TAIL]
set pair_right $x
set x [tap n [expr {$x + 3.0}] VIN]
set vin_left [expr {$x - 0.98}]
set x [mos ibmirror pmos 8 2 9 $x]
set x [mos ibmirror2 pmos 8 2 4 $x]
set x [tap n $x VIN]
set x [mos sinkreference pmos 2 4 1 $x]
set x [mos stopoffset pmos 2 2 1 $x]
set x [tap n $x VIN]
set x [mos replica pmos 10 0.45 4 $x]
set x [tap n $x VIN]

# MCOPYUP's drain stripe under the REM_UP spine
set x [mos pullup pmos 10 2 1 [expr {max($x, $rem_up_x - 9.81)}]]
set x [tap n $x VIN]
set x [mos pullmirror pmos 10 2 2 $x]
set x [mos stopgates pmos 16 0.5 2 $x]
set x [mos boostup pmos 10 0.5 2 $x]
set x [mos stopdiodes pmos 2 0.5 2 $x]
set x [tap n $x VIN]
set x [mos copydown pmos 4 1 2 $x]
set x [tap n $x VIN]
set well_right $x
end_row
set pair_top $y
channel D.gate {BOOST_UP_BIAS TAIL VREF FB IB PULLUP_BIAS BLEED_BIAS PULLUP_GATE STOP_DIODE VSTOP COPY_DOWN}

# the input pair sits in its own well on TAIL, its body in the schematic
set upper_well_base $y

# Row E: injection mirror, the holds and the clamp

channel E.sd {VIN INJECT_BIAS INJECT_COPY VETO_DN VETO_UP HOLD_DOWN_BIAS HOLD_UP_BIAS PG CLAMP_BIAS}
well_strip
row E
set x [tap n 0.7 VIN]
set x [mos inject pmos 2 4 20 $x]
set x [tap n $x VIN]
set x [mos holds pmos 4 1 2 $x]
set x [mos holddiodes pmos 2 1 2 $x]
set x [tap n $x VIN]
set x [mos clamp pmos 2 0.45 1 $x]
set x [mos clampmirror pmos 4 0.5 1 $x]
set x [tap n $x VIN]
set well_right [expr {max($well_right, $x)}]
rect nwell 0.08 $well_base [expr {$pair_right + 0.62}] $pair_top
rect nwell $vin_left $well_base [expr {$well_right + 0.62}] $row_top
rect nwell 0.08 $upper_well_base [expr {$well_right + 0.62}] $row_top
foreach strip_y $well_strips row {D E} {
    draw_well_strip $strip_y $row
}
end_row
channel E.gate {VIN INJECT_BIAS HOLD_DOWN_BIAS HOLD_UP_BIAS ENA STOP_DIODE}

# Wiring by device

# Every finger keeps the width of its schematic device, so fingers of different widths
# are separate cells. Where a side has an odd number of fingers, it takes the end of a
# diffusion, beside a dummy shorted to its drain, which LVS drops.

# MDIODEREF, MCROSSREF, MCROSSFB and MDIODEFB share one diffusion, with drains alternating
# REF and FB. The fingers are chosen so that each matched pair's centroids lie within a
# quarter finger of each other.
sd loads {DRAIN_REF DRAIN_REF VSS DRAIN_FB VSS DRAIN_REF VSS DRAIN_FB VSS DRAIN_REF VSS DRAIN_FB VSS DRAIN_REF VSS DRAIN_FB DRAIN_FB}
gates loads {DRAIN_REF DRAIN_FB DRAIN_FB DRAIN_REF DRAIN_REF DRAIN_REF DRAIN_REF DRAIN_FB DRAIN_REF DRAIN_FB DRAIN_FB DRAIN_FB DRAIN_REF DRAIN_FB DRAIN_REF DRAIN_FB}

# MMIRROR, four 8 um fingers of MSUBTRACTUP and MSENSEDOWN, then the 4 um finger that
# brings MSUBTRACTUP to 36 um and MSUBTRACTDOWN
sd copies {PULLUP_BIAS PULLUP_BIAS VSS ^REM_UP VSS ^REM_UP VSS COPY_DOWN COPY_DOWN}
gates copies {PULLUP_BIAS DRAIN_REF DRAIN_FB DRAIN_FB DRAIN_FB DRAIN_FB DRAIN_FB COPY_DOWN}
sd subtractlast {^REM_UP VSS}
gates subtractlast DRAIN_FB
sd subtracts {^REM_DOWN VSS ^REM_DOWN}
gates subtracts DRAIN_REF

# MSINKDIODE (A) and MINJECTSINK (B) as ABBA, then MSTOPTAIL and MREPLICASINK
sd sinks {SINK_BIAS VSS INJECT_BIAS VSS SINK_BIAS}
gates sinks SINK_BIAS
sd stoptail {VSS STOP_TAIL VSS STOP_TAIL VSS}
gates stoptail SINK_BIAS
sd replicasink {VSTOP VSS}
gates replicasink SINK_BIAS

# MINJECTCOPYDIODE (A) and MINJECTMIRROR (B) as ABBA, then MBLEEDDIODE and MBLEED
sd copymirror {INJECT_COPY VSS PULLUP_BIAS VSS INJECT_COPY}
gates copymirror INJECT_COPY
sd bleeddiode {BLEED_BIAS VSS}
gates bleeddiode BLEED_BIAS
sd bleed [concat [lrepeat 5 VSS VOUT] VSS]
gates bleed BLEED_BIAS

# MBOOSTUPMIRROR and MHOLDDOWNSENSE, MREMUPDIODE, MSTOPFAST, then MHOLDUPSENSE, MREMDOWNDIODE and MBOOSTDOWN
sd upsense {HOLD_DOWN_BIAS VSS BOOST_UP_BIAS}
gates upsense REM_UP
sd remupdiode {VSS ^REM_UP}
gates remupdiode REM_UP
sd stopfast {STOP_TAIL VSS}
gates stopfast REM_UP
sd holdupsense {HOLD_UP_BIAS VSS}
gates holdupsense REM_DOWN
sd remdowndiode {VSS ^REM_DOWN}
gates remdowndiode REM_DOWN
sd boostdown {VSS PG VSS PG}
gates boostdown REM_DOWN

# MSTOPREF (A) and MSTOPPG (B) as ABBA, dummies shorted to VIN
sd stoppair {VIN VIN STOP_TAIL STOP_DIODE STOP_TAIL VIN VIN}
gates stoppair {VIN VSTOP PG PG VSTOP VIN}

sd joinlow {PULLUP_GATE DRAIN_FB PULLDOWN_GATE}
gates joinlow DRAIN_REF
sd clampdiode {CLAMP_BIAS VSS}
gates clampdiode CLAMP_BIAS
sd clampsink {VSS PG VSS PG VSS PG VSS}
gates clampsink CLAMP_BIAS
sd pulldown {VSS PG VSS PG VSS}
gates pulldown PULLDOWN_GATE

# MINREF (A) and MINFB (B) as ABBA in pairs of fingers, dummies shorted to TAIL
paired pair TAIL {{DRAIN_REF VREF} {DRAIN_FB FB} {DRAIN_FB FB} {DRAIN_REF VREF}}

# MBIAS and MBIASTOP in series, four fingers of MTAIL and MINJECTRETURN, then the fifth
# finger of MTAIL and MBLEEDSOURCE
sd ibmirror {IB IB - VIN TAIL VIN TAIL VIN PULLUP_BIAS PULLUP_BIAS}
gates ibmirror {IB IB IB IB IB IB IB IB PULLUP_BIAS}
sd ibmirror2 {TAIL TAIL VIN BLEED_BIAS BLEED_BIAS}
gates ibmirror2 {TAIL IB IB BLEED_BIAS}
sd sinkreference {SINK_BIAS VIN}
gates sinkreference IB
sd stopoffset {STOP_DIODE VIN}
gates stopoffset IB

# MREPLICA
sd replica {VIN VSTOP VIN VSTOP VIN}
gates replica VSTOP

# MPULLUP, MPULLUPDIODE and MCOPYUP, MSTOPGATE and MSTOPBOOST, MBOOSTUP, then MBOOSTUPDIODE
# and MSTOPDIODE
sd pullup {PG VIN}
gates pullup PULLUP_GATE
sd pullmirror {PULLUP_BIAS VIN REM_UP}
gates pullmirror PULLUP_BIAS
sd stopgates {PULLUP_GATE VIN BOOST_UP_BIAS}
gates stopgates STOP_DIODE
sd boostup {VIN PG VIN}
gates boostup BOOST_UP_BIAS
sd stopdiodes {BOOST_UP_BIAS VIN STOP_DIODE}
gates stopdiodes {BOOST_UP_BIAS STOP_DIODE}

# MINJECTDIODE in the middle of MINJECT
paired inject VIN [concat [lrepeat 4 {INJECT_COPY INJECT_BIAS}] {{INJECT_BIAS INJECT_BIAS}} [lrepeat 4 {INJECT_COPY INJECT_BIAS}]]

# MCOPYDOWNDIODE and MCOPYDOWN
sd copydown {COPY_DOWN VIN REM_DOWN}
gates copydown COPY_DOWN

# MHOLDDOWN and MHOLDUP, then their diodes
sd holds {VETO_DN VIN VETO_UP}
gates holds {HOLD_DOWN_BIAS HOLD_UP_BIAS}
sd holddiodes {HOLD_DOWN_BIAS VIN HOLD_UP_BIAS}
gates holddiodes {HOLD_DOWN_BIAS HOLD_UP_BIAS}

# MCLAMP and MCLAMPMIRROR
sd clamp {PG VIN}
gates clamp ENA
sd clampmirror {CLAMP_BIAS VIN}
gates clampmirror STOP_DIODE

# Spines

# Each capacitor's two nets climb under its own footprint; PG and VOUT pass under the
# VSS plate of CINJECT to reach the Miller capacitors.
spine PULLUP_BIAS 10.0
spine PULLDOWN_GATE 14.0
spine TAIL 18.0
spine VREF 21.0
spine FB 24.0
spine IB 27.0
spine ENA 30.0
spine SINK_BIAS 33.0
spine INJECT_COPY 36.0
spine BLEED_BIAS 39.0
spine DRAIN_REF 50.0
spine DRAIN_FB 55.0
spine PULLUP_GATE 60.0
spine COPY_DOWN 103.5
spine REM_DOWN $rem_down_x
spine VSTOP 80.0
spine VIN 85.0
spine REM_UP $rem_up_x
spine BOOST_UP_BIAS 93.5
spine STOP_TAIL 31.5
spine INJECT_BIAS 105.0
spine VSS 134.0
spine STOP_DIODE 114.0
spine PG 120.0
spine VOUT 126.0
spine CLAMP_BIAS 4.0
spine HOLD_DOWN_BIAS 91.0
spine HOLD_UP_BIAS 100.0
spine VETO_DN 146.0
spine VETO_UP 152.0

set spine_ends [draw_tracks]

# Capacitors

# cap_cmim is limited to 30 um by the generator's own check, so its limit is raised
# to the 70 um that the Miller capacitors need. A capacitor is square unless a length is given.
proc capacitor {name size x y {length ""}} {
    if {$length eq ""} { set length $size }
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters wmax 75
    dict set parameters lmax 75
    dict set parameters w $size
    dict set parameters l $length
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name {*}$parameters
    return [expr {$x + $size + 1.2}]
}

# top plate (TopMetal1) down to a TopVia1 and an M5 pad, bottom plate through an M5 tab;
# Via4 keeps 0.81 um from the MIM
proc top_lead {net base} {
    global spine spine_ends
    set x $spine($net)
    rect m6 [expr {$x - 0.82}] [expr {$base - 2.65}] [expr {$x + 0.82}] [expr {$base + 1.6}]
    rect m5 [expr {$x - 0.31}] [expr {$base - 3.0}] [expr {$x + 0.31}] [expr {$base - 1.5}]
    via via5 $x [expr {$base - 1.81}] 0.31
    via via4 $x [expr {$base - 2.75}]
    lassign [dict get $spine_ends $net] low high
    dict set spine_ends $net [list [expr {min($low, $base - 2.75)}] [expr {max($high, $base - 2.75)}]]
}

proc bottom_lead {net base} {
    global spine spine_ends
    set x $spine($net)
    rect m5 [expr {$x - 0.6}] [expr {$base - 1.6}] [expr {$x + 0.6}] [expr {$base + 0.3}]
    via via4 $x [expr {$base - 1.3}]
    lassign [dict get $spine_ends $net] low high
    dict set spine_ends $net [list [expr {min($low, $base - 1.3)}] [expr {max($high, $base - 1.3)}]]
}

# The capacitors lie over the rows, small ones over the resistors and NMOS rows and the
# Miller pair over the PMOS rows, with CHOLDUP stacked on CHOLDDOWN. Metal4 is the
# highest wiring under them.
set device_top $y
set cap_base 4.5
set x [capacitor cpulldown 42 1.0 $cap_base]
top_lead PULLUP_BIAS $cap_base
bottom_lead PULLDOWN_GATE $cap_base
set x [capacitor cpullup 26 [expr {$x + 2.0}] $cap_base]
top_lead DRAIN_FB $cap_base
bottom_lead PULLUP_GATE $cap_base
set x [capacitor cstop 20 [expr {$x + 2.0}] $cap_base]
top_lead VSTOP $cap_base
bottom_lead VIN $cap_base
set inject_right [capacitor cinject 39 [expr {$x + 2.0}] $cap_base]
top_lead INJECT_BIAS $cap_base
bottom_lead VSS $cap_base
set hold_left [expr {$inject_right + 2.0}]
set hold_right [capacitor choldown 18 $hold_left $cap_base]
top_lead VETO_DN $cap_base
set upper_base [expr {$cap_base + 19.2 + 4.0}]
capacitor choldup 18 $hold_left $upper_base
top_lead VETO_UP $upper_base

# the three VSS bottom plates joined on Metal5
rect m5 [expr {$inject_right - 0.5}] [expr {$cap_base + 5.0}] [expr {$hold_left + 0.5}] [expr {$cap_base + 15.0}]
rect m5 [expr {$hold_left + 0.5}] [expr {$cap_base + 18.0}] [expr {$hold_left + 4.0}] [expr {$upper_base + 1.0}]
set right [expr {max($hold_right, $x)}]

# Miller capacitors, plates joined across the gap on Metal5 and TopMetal1
set miller_base [expr {$cap_base + 43.2 + 4.0}]
set x [capacitor cmiller1 66.5 1.0 $miller_base 70]
set miller_gap $x
set x [capacitor cmiller2 66.5 [expr {$x + 2.0}] $miller_base 70]
rect m5 [expr {$miller_gap - 0.5}] [expr {$miller_base + 20.0}] [expr {$miller_gap + 2.5}] [expr {$miller_base + 50.0}]
rect m6 [expr {$miller_gap - 1.5}] [expr {$miller_base + 20.0}] [expr {$miller_gap + 3.5}] [expr {$miller_base + 50.0}]
top_lead PG $miller_base
bottom_lead VOUT $miller_base
set y [expr {max($miller_base + 71.2, $device_top)}]

draw_spines $spine_ends

# Guard ring and substrate strips

set right [expr {max($right, $x, $well_right + 0.62)}]
set ring_left -1.2
set ring_right [expr {$right + 1.2}]
set ring_top [expr {$y + 1.0}]
bar $ring_left 0 $ring_right 0.5
bar $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top
bar $ring_left 0 [expr {$ring_left + 0.5}] $ring_top
bar [expr {$ring_right - 0.5}] 0 $ring_right $ring_top
foreach strip_y $strips {
    bar $ring_left [expr {$strip_y + 0.2}] $ring_right [expr {$strip_y + 0.7}]
}

# ring to the VSS track of the first channel, at both corners
foreach x [list [expr {$ring_left + 0.5}] [expr {$ring_right - 0.9}]] {
    via via1 $x 0.25
    rect m1 [expr {$x - 0.15}] 0.05 [expr {$x + 0.15}] 0.45
    rise $x 0.2 R.sd VSS
}
lassign $extent(R.sd,VSS) low high
rect m3 [expr {$low - 0.2}] [expr {$track(R.sd,VSS) - $track_width / 2.0}] [expr {$high + 0.2}] [expr {$track(R.sd,VSS) + $track_width / 2.0}]

# Ports on their spines

set port_index 0
foreach net {VIN VSS VREF FB PG VOUT IB ENA VETO_DN VETO_UP} {
    lassign [dict get $spine_ends $net] low high
    set x $spine($net)
    box [um [expr {$x - 0.15}]] [um $low] [um [expr {$x + 0.15}]] [um [expr {$low + 0.3}]]
    label $net c m4
    port make [incr port_index]
}

# Output

report_tracks
select top cell
puts "error_amp bounding box (um): [box values]"
cd build/mag
writeall force
cd ../..
gds write build/gds/error_amp.gds
quit -noprompt
