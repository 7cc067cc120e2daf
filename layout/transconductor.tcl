# transconductor layout: kit device generators in rows under the coupling resistors and capacitors

file mkdir build/gds build/mag
load transconductor
tech unlock *
box values 0 0 0 0
select clear

# The wiring follows gain_stage.tcl. Source and drain stripes drop on M2 to the M3 tracks of
# the channel below their row, gates rise to the channel above, and nets that leave a
# channel climb through an M4 spine.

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

proc mos {name type w l nf x {options {}}} {
    global row_name row_base row_top device
    set parameters [sg13g2::sg13_hv_${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters topc 1
    dict set parameters botc 0
    set parameters [dict merge $parameters $options]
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
    # stripes left without vias by the generator, drains even and sources odd
    set bare {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {![dict get $parameters [expr {$k % 2 ? "viasrc" : "viadrn"}]]} {
            lappend bare $k
        }
    }
    set device($name) [dict create type $type w $w l $l nf $nf x0 $x0 y0 $y0 x1 $x1 y1 $y1 \
        row $row_name edge $edge pitch [expr {$l + 0.38}] middle $middle \
        pad [expr {$middle + $w / 2.0 + 0.22}] bare $bare]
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

# source and drain nets by stripe; a stripe marked - is wired by lift
proc sd {name nets} {
    global device
    set d $device($name)
    set k 0
    foreach net $nets {
        set x [stripe_x $name $k]
        if {$net ne "-"} {
            if {$k in [dict get $d bare]} {
                set y [expr {[dict get $d middle] - [dict get $d w] / 2.0 + 0.25}]
                via via1 $x $y
                drop $x [expr {$y + 0.15}] "[dict get $d row].sd" $net
            } else {
                drop $x [dict get $d middle] "[dict get $d row].sd" $net
            }
        }
        incr k
    }
}

# a stripe that rises past the gates to a channel above the row
proc lift {name k channel net} {
    global device
    set d $device($name)
    set x [stripe_x $name $k]
    if {$k in [dict get $d bare]} {
        set y [expr {[dict get $d middle] + [dict get $d w] / 2.0 - 0.25}]
        via via1 $x $y
        rise $x [expr {$y - 0.05}] $channel $net
    } else {
        rise $x [dict get $d middle] $channel $net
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
    set f 0
    foreach net $nets {
        rise [gate_x $name $f] [dict get $d pad] "[dict get $d row].gate" $net
        incr f
    }
}

# gates that the generator joins on Metal1 climb at one finger to a spine passing overhead
proc joined_gate {name f} {
    global device
    set d $device($name)
    set x [gate_x $name $f]
    set y [dict get $d pad]
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.11}] [expr {$x + 0.3}] [expr {$y + 0.11}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.105}] [expr {$x + 0.16}] [expr {$y + 0.35}]
    via via1 $x $y
    via via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via3 $x $y
    return $x
}

# A diode's gate, its drain stripe and the gates of the devices it drives meet on a Metal2
# strap just above them, so the node needs no gate track. The strap clears the tallest device.
proc strap {diode k others} {
    global device
    set names [concat $diode $others]
    set top 0
    foreach name $names {
        set top [expr {max($top, [dict get $device($name) pad])}]
    }
    set y [expr {$top + 0.35}]
    set gate [gate_x $diode 0]
    set drain [stripe_x $diode $k]
    set pad [dict get $device($diode) pad]
    rect m2 [expr {$drain - 0.14}] [dict get $device($diode) middle] [expr {$drain + 0.14}] [expr {$pad + 0.1}]
    rect m2 [expr {min($gate, $drain) - 0.14}] [expr {$pad - 0.145}] [expr {max($gate, $drain) + 0.14}] [expr {$pad + 0.1}]
    set xs {}
    foreach name $names {
        set x [gate_x $name 0]
        rect m2 [expr {$x - 0.14}] [expr {[dict get $device($name) pad] - 0.1}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        lappend xs $x
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$low - 0.14}] [expr {$y - 0.14}] [expr {$high + 0.14}] [expr {$y + 0.14}]
}

# Taps

proc tap {kind x net} {
    global row_name row_base row_top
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
    set top [expr {$y1 + ($kind eq "n" ? 0.62 : 0.18)}]
    if {$top > $row_top} {
        set row_top $top
    }
    return [expr {$x + 0.36}]
}

# Resistors

array set resistor {}

# Each long resistor is nx straight legs of one generator cell, joined in series on M2 at
# alternate ends. The generator's snake option extracts in Magic as a device with both ends on
# one net, so it cannot pass LVS; the series legs merge into one resistor there. An even nx
# keeps both terminals at the bottom.
proc rhigh {name l nx x} {
    global row_base row_top resistor
    set parameters [sg13g2::rhigh_defaults]
    dict set parameters w 0.5
    dict set parameters l $l
    dict set parameters nx $nx
    dict set parameters guard 0
    dict set parameters bar 0
    box [um $x] [um $row_base] [um $x] [um $row_base]
    magic::gencell sg13g2::rhigh $name {*}$parameters
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    set legs {}
    for {set k 0} {$k < $nx} {incr k} {
        findlabel $name/R1_$k
        lassign [box values] top_x top_y
        findlabel $name/R2_$k
        lassign [box values] bottom_x bottom_y
        lappend legs [list $top_x $top_y $bottom_y]
    }
    for {set k 0} {$k < $nx - 1} {incr k} {
        lassign [lindex $legs $k] left top bottom
        set right [lindex [lindex $legs [expr {$k + 1}]] 0]
        set end [expr {$k % 2 == 0 ? $top : $bottom}]
        rect m2 [expr {$left - 0.18}] [expr {$end - 0.14}] [expr {$right + 0.18}] [expr {$end + 0.16}]
    }
    set resistor($name) $legs
    if {$y1 > $row_top} {
        set row_top $y1
    }
    return $x1
}

# the two terminals drop to the channel below
proc rhigh_ends {name channel first last} {
    global resistor
    set legs $resistor($name)
    lassign [lindex $legs 0] x - bottom
    drop $x $bottom $channel $first
    lassign [lindex $legs end] x - bottom
    drop $x $bottom $channel $last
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
        set x $spine($net)
        # a port's spine that meets a single track still needs the Metal4 minimum area
        set high [expr {max($high, $low + 0.35)}]
        rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        dict for {other other_span} $ends {
            lassign $other_span other_low other_high
            if {$other ne $net && abs($spine($other) - $x) < 0.55 && $other_low < $high + 0.6 && $low < $other_high + 0.6} {
                error "spines $net and $other collide"
            }
        }
    }
}

proc report_tracks {} {
    global extent track
    foreach key [lsort [array names extent]] {
        lassign $extent($key) low high
        puts [format "track %-18s y %7.2f  x %7.2f to %7.2f" $key $track($key) $low $high]
    }
}

# Floor plan, bottom to top: NMOS rows, the PMOS rows in one VIN well, the resistors and the
# capacitors. The P side sits left of the centre line and the N side right of it.

set y 1.3
set centre 34.4

# restore switches, bias sinks, the enable inverter and the keeper bias
channel A.sd {VSS {SINK KEEP_MID} VCM {TAIL_BIAS KEEP_BIAS} ENA_N {GP GN}}
row A
set x [tap p [expr {$centre - 15.4}] VSS]
set x [mos restorep nmos 1 0.5 1 [expr {$x + 0.6}]]
set x [tap p [expr {$x + 0.6}] VSS]
set x [mos sinkdiode nmos 1 4 1 [expr {$x + 0.6}]]
set x [mos vcmsink nmos 1 4 1 [expr {$x + 0.6}]]
set x [mos tailsink nmos 0.5 4 1 [expr {$x + 0.6}]]
set x [tap p [expr {$x + 0.6}] VSS]
set x [mos enablen nmos 1 0.5 1 [expr {$x + 0.6}]]
set x [mos keepdiode nmos 1 0.5 1 [expr {$x + 0.6}]]
set x [mos keepreplica nmos 1 0.5 1 [expr {$x + 0.6}]]
set x [tap p [expr {$x + 0.6}] VSS]
set x [mos restoren nmos 1 0.5 1 [expr {$x + 0.6}]]
set x [tap p [expr {$x + 0.6}] VSS]
end_row
channel A.gate {{SINK KEEP_MID} {ENA KEEP_BIAS} RESTORE}

# copy diodes and subtract devices, interdigitated about the centre line; the subtract drains
# rise to PREM and NREM at the top of the gate channel, so no remainder track runs under row B.
# Narrow gate vias (viagate 10) leave the drains room to pass them.
channel B.sd {PCOPY NCOPY VSS}
row B
set x [tap p [expr {$centre - 18.54}] VSS]
set x [mos dummyb1 nmos 6 2 1 [expr {$x + 0.6}]]
set x [mos nsubtract1 nmos 6 2 2 [expr {$x + 0.6}] {viagate 10 viasrc 0}]
set x [mos psubtract1 nmos 6 2 2 [expr {$x + 0.6}] {viagate 10 viasrc 0}]
set x [mos ncopydiode nmos 2 2 1 [expr {$x + 0.6}]]
set x [mos pcopydiode nmos 2 2 1 [expr {$x + 0.6}]]
set x [mos psubtract2 nmos 6 2 2 [expr {$x + 0.6}] {viagate 10 viasrc 0}]
set x [mos nsubtract2 nmos 6 2 2 [expr {$x + 0.6}] {viagate 10 viasrc 0}]
set x [mos dummyb2 nmos 6 2 1 [expr {$x + 0.6}]]
set x [tap p [expr {$x + 0.6}] VSS]
end_row
channel B.gate {VSS NCOPY PCOPY {} {} PREM {} {} NREM}

# keepers, enables, vetoes, remainder diodes and boost sinks either side of the pull-down
channel C.sd {VSS BOOST VIN {PG PULLUP_BIAS} {} {PREM.left NREM}}
row C
set x [tap p [expr {$centre - 29.8}] VSS]
set x [mos vetodown nmos 5 1 4 [expr {$x + 0.6}] {viasrc 0}]
set x [mos keepdown nmos 0.5 0.5 1 [expr {$x + 0.6}] {viasrc 0}]
set x [mos offdown nmos 1 0.5 1 [expr {$x + 0.6}] {viasrc 0}]
set x [mos premdiode nmos 1 0.5 1 [expr {$x + 0.6}]]
set x [mos boostdown nmos 2 0.5 1 [expr {$x + 0.6}]]
set x [tap p [expr {$x + 0.6}] VSS]
set x [mos pulldown nmos 1 0.5 30 [expr {$x + 0.6}] {conn_gates 1 viagate 0}]
set x [tap p [expr {$x + 0.6}] VSS]
set x [mos boostup nmos 2 0.5 1 [expr {$x + 0.6}]]
set x [mos pullupmirror nmos 2 0.5 1 [expr {$x + 0.6}]]
set x [mos nremdiode nmos 1 0.5 1 [expr {$x + 0.6}]]
set x [mos vetoup nmos 5 1 4 [expr {$x + 0.6}] {viasrc 0}]
set x [mos offup nmos 1 0.5 1 [expr {$x + 0.6}] {viadrn 0}]
set x [mos keepup nmos 1 0.5 1 [expr {$x + 0.6}] {viadrn 0}]
set x [tap p [expr {$x + 0.6}] VSS]
end_row
channel C.gate {ENA_N KEEP_BIAS {} {VETO_DN VETO_UP} {} PREM}

# input pair: PREM, NREM, PCOPY and NCOPY as a common centroid in one row, a dummy at each end;
# PREM of the pair drops to the top track of row C's gate channel, below every track of its own
channel D.sd {{} {} NREM {} VIN CS PCOPY NCOPY}
set track(D.sd,PREM) $track(C.gate,PREM)

row D
set well_base $row_base
set x [tap n [expr {$centre - 17.88}] VIN]
set x [mos dummyd1 pmos 4 1 1 $x]
set pair_names {}
# drain stripes without the generator's Metal2, away from the CS stripes beside them
foreach unit {prem1 nrem1 prem2 nrem2 pcopy ncopy nrem3 prem3 nrem4 prem4} \
    bare {viasrc viasrc viasrc viasrc viasrc viadrn viadrn viadrn viadrn viadrn} {
    set x [mos $unit pmos 4 1 1 $x [list $bare 0]]
    lappend pair_names $unit
}
set x [mos dummyd2 pmos 4 1 1 $x]
set x [tap n $x VIN]
set well_right $x
end_row
channel D.gate {GP VIN GN}

# bias diodes, the tail and its boost, the common-mode replica, the enables and the pull-up
channel E.sd {VIN {IB TAIL_BIAS PG} {SINK PULLUP_BIAS} KEEP_BIAS CS VCM CSR ENA_N BOOST}
row E
set well_left [expr {$centre - 20.0}]
set x [tap n $well_left VIN]
set x [mos bias pmos 2 0.5 1 $x]
set x [mos sinksource pmos 2 0.5 1 $x]
set x [mos keepbias pmos 0.5 2 1 $x]
set x [mos taildiode pmos 4 0.5 1 $x]
set x [tap n $x VIN]
set x [mos tail pmos 8 0.5 2 $x]
set x [mos boost pmos 4 0.5 1 $x]
set x [tap n $x VIN]
set x [mos vcmreplica pmos 4 1 2 $x]
set x [tap n $x VIN]
set x [mos enablep pmos 1 0.5 1 $x]
set x [mos offboost pmos 1 0.5 1 $x]
set x [mos boostdiode pmos 4 0.5 1 $x]
set x [tap n $x VIN]
set x [mos offpullup pmos 1 0.5 1 $x]
set x [mos pullupdiode pmos 4 0.5 1 $x]
set x [mos pullup pmos 6 0.5 2 $x]
set x [tap n $x VIN]
set well_right [expr {max($well_right, $x)}]
set vin_well [list [expr {$well_left - 0.62}] $well_base [expr {$well_right + 0.62}] $row_top]
end_row
channel E.gate {{IB TAIL_BIAS PULLUP_BIAS} TAIL_GATE BOOST VCM ENA}
rect nwell {*}$vin_well

# Resistors: the level and gate returns of each input as translated copies, the tail return
# and the common-mode resistor between them

skip 2.0
channel R.sd {{GP GN} {INP INN} VCM {TAIL_BIAS TAIL_GATE CSR} VIN}
row R
set x [rhigh rlevelp 40.835 18 1.0]
set x [rhigh rgp 40.8 2 [expr {$x + 1.0}]]
set right_block [expr {2 * $centre - $x}]
set x [rhigh rtail 40.835 18 [expr {$centre - 11.04}]]
set x [rhigh rvcm 27.5 4 [expr {$x + 1.0}]]
set x [rhigh rleveln 40.835 18 $right_block]
set x [rhigh rgn 40.8 2 [expr {$x + 1.0}]]
set resistor_right $x
end_row

# Wiring by device

sd sinkdiode {SINK VSS}
gates sinkdiode SINK
sd vcmsink {VCM VSS}
gates vcmsink SINK
sd tailsink {TAIL_BIAS VSS}
gates tailsink SINK
sd enablen {VSS ENA_N}
gates enablen ENA
sd keepdiode {VSS KEEP_MID}
gates keepdiode KEEP_MID
sd keepreplica {KEEP_MID KEEP_BIAS}
gates keepreplica KEEP_BIAS
sd restorep {VCM GP}
gates restorep RESTORE
sd restoren {GN VCM}
gates restoren RESTORE

# NSUBTRACT, PSUBTRACT, NCOPYDIODE, PCOPYDIODE, PSUBTRACT, NSUBTRACT; end dummies on VSS
sd dummyb1 {VSS VSS}
gates dummyb1 VSS
sd nsubtract1 {VSS - VSS}
lift nsubtract1 1 B.gate NREM
gates nsubtract1 PCOPY
sd psubtract1 {VSS - VSS}
lift psubtract1 1 B.gate PREM
gates psubtract1 NCOPY
sd ncopydiode {VSS NCOPY}
gates ncopydiode NCOPY
sd pcopydiode {PCOPY VSS}
gates pcopydiode PCOPY
sd psubtract2 {VSS - VSS}
lift psubtract2 1 B.gate PREM
gates psubtract2 NCOPY
sd nsubtract2 {VSS - VSS}
lift nsubtract2 1 B.gate NREM
gates nsubtract2 PCOPY
sd dummyb2 {VSS VSS}
gates dummyb2 VSS

sd keepdown {VIN PREM.left}
gates keepdown KEEP_BIAS
sd offdown {VSS PREM.left}
gates offdown ENA_N
sd vetodown {VSS PREM.left VSS PREM.left VSS}
gates vetodown VETO_DN
sd premdiode {VSS PREM.left}
sd boostdown {BOOST VSS}

strap premdiode 1 boostdown
sd boostup {VSS BOOST}
sd pullupmirror {VSS PULLUP_BIAS}
sd nremdiode {NREM VSS}
strap nremdiode 0 {boostup pullupmirror}
sd vetoup {VSS NREM VSS NREM VSS}
gates vetoup VETO_UP
sd offup {NREM VSS}
gates offup ENA_N
sd keepup {NREM VIN}
gates keepup KEEP_BIAS

# The pull-down's gate bar is PREM itself. Its first finger takes the devices on its left
# (PREM.left, a short track of their own) and finger 22 meets PREM's spine, which sits where no
# other spine runs beside it over the rows.
sd pulldown [concat [lrepeat 15 VSS PG] VSS]
set pulldown_left [joined_gate pulldown 0]
set pulldown_gate [joined_gate pulldown 22]

# PREM and NREM are four units each around the two copies, mirrored about the centre
sd dummyd1 {VIN VIN}
gates dummyd1 VIN
foreach unit $pair_names drain {PREM NREM PREM NREM PCOPY NCOPY NREM PREM NREM PREM} side {0 0 0 0 0 1 1 1 1 1} {
    sd $unit [expr {$side ? [list $drain CS] : [list CS $drain]}]
    gates $unit [expr {[string index $drain 0] eq "P" ? "GP" : "GN"}]
}
sd dummyd2 {VIN VIN}
gates dummyd2 VIN

sd bias {VIN IB}
gates bias IB
sd sinksource {VIN SINK}
gates sinksource IB
sd keepbias {VIN KEEP_BIAS}
gates keepbias IB
sd taildiode {TAIL_BIAS VIN}
gates taildiode TAIL_BIAS
sd tail {CS VIN CS}
gates tail TAIL_GATE
sd boost {VIN CS}
gates boost BOOST
sd vcmreplica {CSR VCM CSR}
gates vcmreplica VCM

sd enablep {VIN ENA_N}
gates enablep ENA
sd offboost {VIN BOOST}
gates offboost ENA
sd boostdiode {BOOST VIN}
gates boostdiode BOOST
sd offpullup {VIN PULLUP_BIAS}
gates offpullup ENA
sd pullupdiode {PULLUP_BIAS VIN}
gates pullupdiode PULLUP_BIAS
sd pullup {VIN PG VIN}
gates pullup PULLUP_BIAS

rhigh_ends rlevelp R.sd INP GP
rhigh_ends rgp R.sd GP VCM
rhigh_ends rtail R.sd TAIL_BIAS TAIL_GATE
rhigh_ends rvcm R.sd VIN CSR
rhigh_ends rleveln R.sd INN GN
rhigh_ends rgn R.sd GN VCM

# Spines; those of INN and GN are the copies of INP and GP, moved with the N side's resistors

spine INP 8.0
spine GP 12.0
spine VSS 14.0
spine VIN 15.0
spine VETO_DN 17.0
spine IB 19.0
spine PREM $pulldown_gate
spine PREM.left $pulldown_left
spine SINK 23.0
spine ENA_N 25.0
spine TAIL_BIAS 27.0
spine ENA 29.0
spine BOOST 31.0
spine PCOPY 33.0
spine NCOPY 35.8
spine CS 38.0
spine KEEP_MID 40.0
spine TAIL_GATE 41.0
spine KEEP_BIAS 43.0
spine VCM 45.0
spine CSR 46.0
spine NREM 47.8
spine PG 49.0
spine PULLUP_BIAS 50.0
spine RESTORE 51.0
spine VETO_UP 52.0
spine GN [expr {12.0 + $right_block - 1.0}]
spine INN [expr {8.0 + $right_block - 1.0}]

# Capacitors: CINP and CINN above their own resistors, CTAIL on the centre line

skip 4.0
set cap_base $y
set cap_top 0
set cap_right 0
proc cmim {name size x} {
    global cap_base cap_top cap_right
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $size
    dict set parameters l $size
    box [um $x] [um $cap_base] [um $x] [um $cap_base]
    magic::gencell sg13g2::cap_cmim $name {*}$parameters
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    puts "capacitor $name x $x0 to $x1, y $y0 to $y1"
    set cap_top [expr {max($cap_top, $y1)}]
    set cap_right [expr {max($cap_right, $x1)}]
}
cmim cinp 18 1.4
cmim ctail 16 25.8
cmim cinn 18 [expr {1.4 + $right_block - 1.0}]

# top plate (TopMetal1) down to a TopVia1 and an M5 pad, bottom plate through an M5 tab;
# Via4 keeps 0.81 um from the MIM
proc cap_leads {top_net bottom_net} {
    global spine cap_base
    set x $spine($top_net)
    rect m6 [expr {$x - 0.82}] [expr {$cap_base - 2.65}] [expr {$x + 0.82}] [expr {$cap_base + 1.6}]
    rect m5 [expr {$x - 0.31}] [expr {$cap_base - 3.0}] [expr {$x + 0.31}] [expr {$cap_base - 1.5}]
    via via5 $x [expr {$cap_base - 1.81}] 0.31
    via via4 $x [expr {$cap_base - 2.75}]
    set x $spine($bottom_net)
    rect m5 [expr {$x - 0.6}] [expr {$cap_base - 1.6}] [expr {$x + 0.6}] [expr {$cap_base + 0.3}]
    via via4 $x [expr {$cap_base - 1.3}]
    return [list [expr {$cap_base - 2.75}] [expr {$cap_base - 1.3}]]
}

set spine_ends [draw_tracks]

# PREM.left climbs only as far as the pull-down's gate bar
dict set spine_ends PREM.left [list [lindex [dict get $spine_ends PREM.left] 0] [dict get $device(pulldown) pad]]
foreach {top_net bottom_net} {INP GP CS TAIL_GATE INN GN} {
    lassign [cap_leads $top_net $bottom_net] top_end bottom_end
    dict set spine_ends $top_net [list [lindex [dict get $spine_ends $top_net] 0] $top_end]
    dict set spine_ends $bottom_net [list [lindex [dict get $spine_ends $bottom_net] 0] $bottom_end]
}
draw_spines $spine_ends

# Guard ring

set ring_left -1.0
set ring_right [expr {max($resistor_right, $cap_right) + 1.2}]
set ring_top [expr {$cap_top + 1.0}]
proc ring_side {x0 y0 x1 y1} {
    rect hvpsd $x0 $y0 $x1 $y1
    rect hvpsc [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}
ring_side $ring_left 0 $ring_right 0.5
ring_side $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top
ring_side $ring_left 0 [expr {$ring_left + 0.5}] $ring_top
ring_side [expr {$ring_right - 0.5}] 0 $ring_right $ring_top

# ring to the VSS track of the first channel, either side of the rows
foreach x [list [expr {$centre - 17.0}] [expr {$centre + 17.0}]] {
    via via1 $x 0.25
    rect m1 [expr {$x - 0.15}] 0.05 [expr {$x + 0.15}] 0.45
    rise $x 0.2 A.sd VSS
}
lassign $extent(A.sd,VSS) low high
rect m3 [expr {$low - 0.2}] [expr {$track(A.sd,VSS) - $track_width / 2.0}] [expr {$high + 0.2}] [expr {$track(A.sd,VSS) + $track_width / 2.0}]

# Ports on their spines

set port_index 0
foreach net {VIN VSS INP INN PG IB RESTORE ENA VETO_DN VETO_UP} {
    lassign [dict get $spine_ends $net] low high
    set x $spine($net)
    box [um [expr {$x - 0.15}]] [um $low] [um [expr {$x + 0.15}]] [um [expr {$low + 0.3}]]
    label $net c m4
    port make [incr port_index]
}

# Output

report_tracks
select top cell
puts "transconductor bounding box (um): [box values]"
cd build/mag
writeall force
cd ../..
gds write build/gds/transconductor.gds
quit -noprompt
