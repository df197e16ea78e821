# ----------------------------------------------------------------------------
# dbl.tcl                Magic layout of the voltage doubler
# ----------------------------------------------------------------------------
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dbl.tcl

# ---- sizes (um) ------------------------------------------------------------

set w_park_p      1.0   ;# park detect
set w_park_n      0.5   ;# park detect
set w_pump_cap   30.0   ;# 11 units, 15 pF keeps GP droop below 0.05 VDD
set pump_units   11
set w_precharge   4.0   ;# restores CKP to RAIL each low half-cycle
set w_aux_nand_p  2.0   ;# PD clocks the auxiliary doubler at full VDD
set w_aux_nand_n  1.0   ;# PD clocks the auxiliary doubler at full VDD
set w_aux_inv_p   2.0   ;# drives the 100 fF auxiliary capacitor
set w_aux_inv_n   1.0   ;# drives the 100 fF auxiliary capacitor
set w_aux_cap     8.0   ;# 100 fF, 20x the precharge gate
set w_aux_refill  0.5   ;# refills the auxiliary node
set w_keep_cas    0.3   ;# cascode keeps VGD within VDD
set w_keep_sw     0.15  ;# holds its node at VSS while parked
set w_keep_up     0.5   ;# keeper node within 0.06 V of VDD at doubler edges
set w_hold_rail   4.0   ;# pull-ups off until RAIL passes about 0.6 VDD
set w_hold_park   1.0   ;# pull-ups off while parked
set w_hold_n      0.15  ;# weak, for a high threshold on RAIL
set w_out_p      12.0   ;# holds GP within 0.1 V of the doubler node when the stages kick it
set w_out_cas     3.0   ;# cascode keeps VGD within VDD
set w_out_sw      3.0   ;# pulls 0.3 pF to VSS in about 2 ns
set l_mos         0.13

# ---- floorplan (um) --------------------------------------------------------

set cap_gap       0.6   ;# Metal5 space of the kit's own MIM arrays
set cap_columns   4
set device_gap    1.0
set group_gap     2.5
set track_pitch   0.8
set track_width   0.3
set aux_space     1.6
set link_space    3.0
set half_gap      6.0
set row_reach     40.0  ;# device row starts this far left of array A's right edge

set out           build/layout
file mkdir $out

# ---- drawing helpers -------------------------------------------------------

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via12 {x y} { square via1 $x $y 0.1 ; square m1 $x $y 0.15 ; square m2 $x $y 0.15 }
proc via23 {x y} { square via2 $x $y 0.1 ; square m2 $x $y 0.15 ; square m3 $x $y 0.15 }
proc via34 {x y} { square via3 $x $y 0.1 ; square m3 $x $y 0.15 ; square m4 $x $y 0.15 }
proc via45 {x y} { square via4 $x $y 0.25 ; square m4 $x $y 0.35 ; square m5 $x $y 0.7 }
proc via56 {x y} { square via5 $x $y 0.5 ; square m5 $x $y 0.7 ; square m6 $x $y 1.0 }

# Substrate and well ties are plain psd and nsd. The kit's ptap and ntap
# types carry the ptap1 and ntap1 devices, whose marker layers break DRC.
proc tie {kind x1 y1 x2 y2} {
    rect ${kind}sc $x1 $y1 $x2 $y2
    rect ${kind}sd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# ---- device cells ----------------------------------------------------------
# Each generated cell is measured once: its bounding box and the positions of
# its D, G and S labels (C1, C2 for a capacitor), relative to its origin.

proc device_cell {type params pins} {
    global cell_box cell_pin
    set name [magic::gencell_makecell sg13g2::$type {*}$params]
    if {![info exists cell_box($name)]} {
        load $name
        select top cell
        set cell_box($name) [box values]
        foreach pin $pins {
            findlabel $pin
            set b [box values]
            set cell_pin($name,$pin) [list [lindex $b 0] [lindex $b 1]]
        }
        load dbl
    }
    return $name
}

proc place {cell inst x y} {
    global cell_box
    lassign $cell_box($cell) x1 y1
    box values [snap [expr {$x + $x1}]] [snap [expr {$y + $y1}]] [snap [expr {$x + $x1}]] [snap [expr {$y + $y1}]]
    getcell $cell
    identify $inst
}

proc pin {cell name x y} {
    global cell_pin
    lassign $cell_pin($cell,$name) px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

load dbl

# ---- netlist ---------------------------------------------------------------
# name  type  width  drain gate source  group. Bodies are VSS for NMOS, VDD
# for the logic PMOS and the doubler node for the output PMOS. %P and %p are
# the phase, %Q and %q the other phase, %K the doubler node.

set half_devices {
    MPAX%PA  pmos $w_aux_nand_p  aux_clock_%p_b  PD%P        VDD        well
    MPAX%PB  pmos $w_aux_nand_p  aux_clock_%p_b  parked_b    VDD        well
    MPAX%PI  pmos $w_aux_inv_p   ckd_%p_b        aux_clock_%p_b VDD     well
    MNAX%PA  nmos $w_aux_nand_n  aux_clock_%p_b  PD%P        net_ax%p   sub
    MNAX%PB  nmos $w_aux_nand_n  net_ax%p        parked_b    VSS        sub
    MNAX%PI  nmos $w_aux_inv_n   ckd_%p_b        aux_clock_%p_b VSS     sub
    MAUX%P   nmos $w_aux_refill  aux_%p          aux_%q      RAIL       sub
    MKAUX%PC nmos $w_keep_cas    aux_%p          VDD         keep_aux_%p sub
    MKAUX%PS nmos $w_keep_sw     keep_aux_%p     parked      VSS        sub
    MKAUX%PP pmos $w_keep_up     keep_aux_%p     hold_b      VDD        well
    MK%KC    nmos $w_keep_cas    %K              VDD         keep_%k    sub
    MK%KS    nmos $w_keep_sw     keep_%k         parked      VSS        sub
    MK%KP    pmos $w_keep_up     keep_%k         hold_b      VDD        well
    MPRE%P   nmos $w_precharge   %K              aux_%p      RAIL       sub
    MO%PS    nmos $w_out_sw      cas_%p          PD%P        VSS        sub
    MO%PC    nmos $w_out_cas     GP%P            VDD         cas_%p     sub
    MO%PP    pmos $w_out_p       GP%P            RAIL        %K         node
}

set shared_devices {
    MPPKDA   pmos $w_park_p      parked_b        PDA         VDD        well
    MPPKDB   pmos $w_park_p      parked_b        PDB         VDD        well
    MPPKI    pmos $w_park_p      parked          parked_b    VDD        well
    MNPKDA   nmos $w_park_n      parked_b        PDA         net_pkd    sub
    MNPKDB   nmos $w_park_n      net_pkd         PDB         VSS        sub
    MNPKI    nmos $w_park_n      parked          parked_b    VSS        sub
    MPHOLDA  pmos $w_hold_rail   hold_b          RAIL        VDD        well
    MPHOLDB  pmos $w_hold_park   hold_b          parked_b    VDD        well
    MNHOLDA  nmos $w_hold_n      hold_b          RAIL        net_hold   sub
    MNHOLDB  nmos $w_hold_n      net_hold        parked_b    VSS        sub
}

proc phase_map {phase} {
    if {$phase eq "A"} {
        return {%P A %p a %Q B %q b %K CKP %k ckp}
    }
    return {%P B %p b %Q A %q a %K CKPB %k ckpb}
}

# ---- device row ------------------------------------------------------------
# One row holds every MOS, bottoms aligned. Gates leave upward to the gate
# channel and sources and drains downward to the lower channel, on Metal2.

set y_device    0.0
set y_well_tie  -1.2
set y_sub_tie   -3.3
set terminals   {}
set wells       {}

# Below 1 um the kit's gate contact sits too close to the source and drain
# contacts (M1.b, V1.b) and their Metal1 is under the minimum area (M1.d).
# Such a device is drawn without gate contacts, and its poly is taken up to a
# contact of its own.
proc narrow_gate {x y width} {
    set top [expr {$y + $width / 2.0}]
    set contact_y [expr {$top + 0.6}]
    rect poly [expr {$x - 0.065}] [expr {$top + 0.1}] [expr {$x + 0.065}] $contact_y
    square poly $x $contact_y 0.15
    square pc $x $contact_y 0.08
    rect m1 [expr {$x - 0.15}] [expr {$contact_y - 0.15}] [expr {$x + 0.15}] [expr {$contact_y + 0.45}]
    via12 $x [expr {$contact_y + 0.3}]
    return [expr {$contact_y + 0.3}]
}

proc place_group {entries map x0 kind} {
    global y_device device_gap terminals cell_box l_mos
    set x $x0
    set first 1
    set top 0.0
    if {$kind ne "sub"} {
        set x [expr {$x + 1.2}]
    }
    set x_start $x
    foreach {name type width drain gate source group} $entries {
        set width [uplevel #0 [list expr $width]]
        set narrow [expr {$width < 1.0}]
        if {$narrow} {
            set cell [device_cell sg13_lv_$type [list w $width l $l_mos nf 1 topc 0 botc 0] {D S}]
        } else {
            set cell [device_cell sg13_lv_$type [list w $width l $l_mos nf 1 botc 0] {D G S}]
        }
        lassign $cell_box($cell) x1 y1 x2 y2
        if {!$first} {
            set x [expr {$x + $device_gap}]
        }
        set first 0
        set origin_x [expr {$x - $x1}]
        set origin_y [expr {$y_device - $y1}]
        place $cell [string map $map $name] $origin_x $origin_y
        foreach {pinname net side} [list D $drain down S $source down] {
            lassign [pin $cell $pinname $origin_x $origin_y] px py
            lappend terminals [list [string map $map $net] $side $px $py]
            if {$narrow} {
                rect m1 [expr {$px - 0.15}] [expr {$py - 0.35}] [expr {$px + 0.15}] [expr {$py + 0.1}]
            }
        }
        if {$narrow} {
            set gate_y [narrow_gate $origin_x $origin_y $width]
            lappend terminals [list [string map $map $gate] up $origin_x $gate_y]
        } else {
            lassign [pin $cell G $origin_x $origin_y] px py
            lappend terminals [list [string map $map $gate] up $px $py]
        }
        set top [expr {max($top, $y_device + $y2 - $y1)}]
        set x [expr {$x + $x2 - $x1}]
    }
    return [list $x_start $x $top]
}

proc well_group {entries map x0 net} {
    global y_well_tie terminals wells
    lassign [place_group $entries $map $x0 well] x1 x2 top
    set tie_x1 [expr {$x1 - 1.0}]
    tie n $tie_x1 $y_well_tie [expr {$x2 + 0.2}] [expr {$y_well_tie + 0.3}]
    via12 [expr {$tie_x1 + 0.25}] [expr {$y_well_tie + 0.15}]
    lappend terminals [list $net down [expr {$tie_x1 + 0.25}] [expr {$y_well_tie + 0.15}]]
    set well [list [expr {$tie_x1 - 0.4}] [expr {$y_well_tie - 0.45}] [expr {$x2 + 0.6}] [expr {$top + 0.3}]]
    rect nwell {*}$well
    lappend wells $well
    return [lindex $well 2]
}

proc guard_ring {well} {
    global y_sub_tie
    lassign $well x1 y1 x2 y2
    set left [expr {$x1 - 1.3}]
    set right [expr {$x2 + 1.0}]
    set top [expr {$y2 + 1.0}]
    tie p $left $y_sub_tie [expr {$left + 0.3}] [expr {$top + 0.3}]
    tie p [expr {$right}] $y_sub_tie [expr {$right + 0.3}] [expr {$top + 0.3}]
    tie p $left $top [expr {$right + 0.3}] [expr {$top + 0.3}]
    return [list [expr {$right + 0.3}] [expr {$top + 0.3}]]
}

proc members {entries group} {
    set result {}
    foreach {name type width drain gate source kind} $entries {
        if {$kind eq $group} {
            lappend result $name $type $width $drain $gate $source $kind
        }
    }
    return $result
}

# Lays out one phase from x0 and returns its right edge and top. A mirrored
# phase takes its groups in the opposite order.
proc place_half {phase x0 mirrored} {
    global half_devices group_gap wells
    set map [phase_map $phase]
    set order {well sub node}
    if {$mirrored} {
        set order {node sub well}
    }
    set x $x0
    set top 0.0
    set first 1
    foreach group $order {
        set entries [members $half_devices $group]
        if {!$first} {
            set x [expr {$x + $group_gap}]
        }
        set first 0
        switch $group {
            well {
                set x [well_group $entries $map $x VDD]
            }
            sub {
                lassign [place_group $entries $map $x sub] - x group_top
                set top [expr {max($top, $group_top)}]
            }
            node {
                well_group $entries $map [expr {$x + 1.3}] [string map $map %K]
                lassign [guard_ring [lindex $wells end]] x ring_top
                set top [expr {max($top, $ring_top)}]
            }
        }
    }
    return [list $x $top]
}

# Phase A is the mirror image of phase B about the gap between the capacitor
# arrays, and the park detector sits between them. Every net that joins the
# phases (aux_a, aux_b, parked, parked_b) then stays near the middle, where a
# shifted copy would run it a whole array width.
set x_first       1.0
set cap_pitch     [expr {$w_pump_cap + 1.2 + $cap_gap}]
set array_width   [expr {$cap_columns * $cap_pitch - $cap_gap}]
set half_step     [expr {$array_width + $half_gap}]
set x_row_left    [expr {$x_first + $array_width - $row_reach}]

lassign [place_half A $x_row_left 1] a_right a_top
set shared_x      [expr {$a_right + $group_gap}]
set shared_right  [well_group [members $shared_devices well] {} $shared_x VDD]
lassign [place_group [members $shared_devices sub] {} [expr {$shared_right + $group_gap}] sub] - shared_end shared_top
lassign [place_half B [expr {$shared_end + $group_gap}] 0] b_right b_top
set row_top [expr {max($a_top, $b_top, $shared_top)}]
if {$b_right > $x_first + $half_step + $array_width} {
    error "device row wider than the arrays"
}

# Substrate tie under the row, within 20 um of every NMOS
set tie_left  [expr {$x_row_left - 2.0}]
set tie_right [expr {$b_right + 0.5}]
tie p $tie_left $y_sub_tie $tie_right [expr {$y_sub_tie + 0.3}]
foreach x [list [expr {$tie_left + 0.3}] [expr {$tie_right - 0.3}] [expr {$shared_x - 1.0}]] {
    via12 $x [expr {$y_sub_tie + 0.15}]
    lappend terminals [list VSS down $x [expr {$y_sub_tie + 0.15}]]
}

# ---- capacitor arrays ------------------------------------------------------
# Per phase a 4 x 3 grid at the kit's array pitch: the auxiliary capacitor
# takes the lower slot nearest the middle and the 11 pump units the rest.
# Plates of neighbouring units are joined by straps.

set pump_cell [device_cell cap_cmim [list w $w_pump_cap l $w_pump_cap] {}]
set aux_cell  [device_cell cap_cmim [list w $w_aux_cap l $w_aux_cap] {}]
set links {}

proc cap_slots {} {
    global cap_columns pump_units
    set slots {}
    for {set k 1} {$k <= $pump_units} {incr k} {
        lappend slots [list [expr {$k % $cap_columns}] [expr {$k / $cap_columns}]]
    }
    return $slots
}

# The array is placed once the channels are sized; the links down from it
# are fixed now so the channel router knows them. The auxiliary capacitor's
# plates come down 2.5 um either side of its centre, the pump top plate in
# the second column from the middle.
proc mirror_x {x0 x mirrored} {
    global array_width
    if {$mirrored} {
        return [expr {2.0 * $x0 + $array_width - $x}]
    }
    return $x
}

proc link_x {x0 kind mirrored} {
    global cap_pitch
    set centre [expr {$x0 + $cap_pitch / 2.0 - 0.3}]
    switch $kind {
        top_aux    { set x [expr {$centre - 2.5}] }
        bottom_aux { set x [expr {$centre + 2.5}] }
        top_pump   { set x [expr {$x0 + 1.5 * $cap_pitch}] }
    }
    return [mirror_x $x0 $x $mirrored]
}

proc array_links {phase x0 mirrored} {
    global links
    set map [phase_map $phase]
    lappend links [list [string map $map aux_%p] [link_x $x0 top_aux $mirrored] top_aux]
    lappend links [list [string map $map ckd_%p_b] [link_x $x0 bottom_aux $mirrored] bottom_aux]
    lappend links [list [string map $map %K] [link_x $x0 top_pump $mirrored] top_pump]
}
array_links A $x_first 1
array_links B [expr {$x_first + $half_step}] 0

# ---- channel routing -------------------------------------------------------
# Every net gets one Metal3 track in each channel that it reaches, packed by
# the left-edge rule. Metal4 verticals join a net's two tracks and bring the
# capacitor plates down.

array unset span
foreach term $terminals {
    lassign $term net side x y
    set key $net,$side
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# A net between two neighbouring pins (a stack's middle node) is joined by a
# short Metal2 strap under the row instead of a track, which keeps it out of
# the channel.
set y_strap -0.8
set strapped {}
foreach key [array names span *,down] {
    set net [lindex [split $key ,] 0]
    if {[info exists span($net,up)]} {
        continue
    }
    lassign $span($key) lo hi
    set count 0
    set between 0
    foreach term $terminals {
        lassign $term other side x y
        if {$other eq $net} {
            incr count
        } elseif {$side eq "down" && $x > $lo && $x < $hi} {
            set between 1
        }
    }
    if {$count == 2 && !$between && $hi - $lo < 2.0} {
        lappend strapped $net
        unset span($key)
    }
}

set verticals {}
foreach link $links {
    lassign $link net x kind
    lappend verticals [list $net $x $kind]
}

proc free_x {want} {
    global verticals link_space
    set step 0
    while 1 {
        foreach x [list [expr {$want + $step}] [expr {$want - $step}]] {
            set clear 1
            foreach vertical $verticals {
                if {abs([lindex $vertical 1] - $x) < $link_space} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $x
            }
        }
        set step [expr {$step + 0.5}]
    }
}

foreach key [array names span *,up] {
    set net [lindex [split $key ,] 0]
    if {![info exists span($net,down)]} {
        continue
    }
    set joined 0
    foreach vertical $verticals {
        if {[lindex $vertical 0] eq $net} {
            set joined 1
        }
    }
    if {!$joined} {
        lassign $span($net,up) a b
        lassign $span($net,down) c d
        set lo [expr {max($a, $c)}]
        set hi [expr {min($b, $d)}]
        set want [expr {$lo <= $hi ? ($lo + $hi) / 2.0 : (($a + $b) / 2.0 + ($c + $d) / 2.0) / 2.0}]
        lappend verticals [list $net [free_x $want] link]
    }
}

foreach vertical $verticals {
    lassign $vertical net x kind
    foreach side {up down} {
        if {[info exists span($net,$side)]} {
            lassign $span($net,$side) lo hi
            set span($net,$side) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        }
    }
}

# The quiet nets go first, onto the tracks nearest the devices, so their
# stubs stay short and few stubs of other nets run beside them.
set quiet_nets {parked parked_b hold_b aux_a aux_b net_pkd keep_ckp keep_ckpb keep_aux_a keep_aux_b}

proc assign_tracks {side} {
    global span quiet_nets
    set first {}
    set rest {}
    foreach key [array names span *,$side] {
        set net [lindex [split $key ,] 0]
        if {$net in $quiet_nets} {
            lappend first [list $net {*}$span($key)]
        } else {
            lappend rest [list $net {*}$span($key)]
        }
    }
    set taken {}
    set result {}
    foreach entry [concat [lsort -real -index 1 $first] [lsort -real -index 1 $rest]] {
        lassign $entry net lo hi
        set track -1
        for {set k 0} {$k < [llength $taken]} {incr k} {
            set clear 1
            foreach {used_lo used_hi} [lindex $taken $k] {
                if {$lo < $used_hi + 1.2 && $hi > $used_lo - 1.2} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set track $k
                break
            }
        }
        if {$track < 0} {
            set track [llength $taken]
            lappend taken [list $lo $hi]
        } else {
            lset taken $track [concat [lindex $taken $track] $lo $hi]
        }
        lappend result $net $track
    }
    return [list [llength $taken] $result]
}

lassign [assign_tracks down] down_count down_tracks
lassign [assign_tracks up] up_count up_tracks
# Signal tracks alternate with VSS shields, so no two nets in a channel run
# side by side. parked and parked_b come from minimum gates and would take
# any neighbour's edge. The aux tracks in the gate channel keep twice the
# space to their shields, since every fF on aux_a or aux_b takes from the
# swing that CXA and CXB give them.
proc channel {side count tracks first direction} {
    global track_y track_pitch aux_space
    set wide {}
    foreach {net k} $tracks {
        if {$side eq "up" && $net in {aux_a aux_b}} {
            lappend wide $k
        }
    }
    set y $first
    set shields [list $y]
    for {set k 0} {$k < $count} {incr k} {
        set space [expr {$k in $wide ? $aux_space : $track_pitch}]
        set y [expr {$y + $direction * $space}]
        foreach {net index} $tracks {
            if {$index == $k} {
                set track_y($net,$side) $y
            }
        }
        set y [expr {$y + $direction * $space}]
        lappend shields $y
    }
    return $shields
}

array unset track_y
set down_shields [channel down $down_count $down_tracks [expr {$y_sub_tie - 1.2}] -1]
set up_shields   [channel up $up_count $up_tracks [expr {$row_top + 1.2}] 1]
set y_down_last  [lindex $down_shields end]
set y_up_last    [lindex $up_shields end]

set shield_lo 1e9
set shield_hi -1e9
foreach key [array names span] {
    lassign $span($key) lo hi
    set shield_lo [expr {min($shield_lo, $lo - 1.5)}]
    set shield_hi [expr {max($shield_hi, $hi + 1.5)}]
}
set span(VSS,down) [list $shield_lo $shield_hi]

# Tracks
set half_track [expr {$track_width / 2.0}]
foreach key [array names track_y] {
    lassign $span($key) lo hi
    set y $track_y($key)
    rect m3 [expr {$lo - 0.3}] [expr {$y - $half_track}] [expr {$hi + 0.3}] [expr {$y + $half_track}]
}

# Shields, joined to the VSS track at both ends
set shield_ys [concat $down_shields $up_shields]
foreach y $shield_ys {
    rect m3 [expr {$shield_lo - 0.3}] [expr {$y - $half_track}] [expr {$shield_hi + 0.3}] [expr {$y + $half_track}]
}
foreach x [list $shield_lo $shield_hi] {
    foreach y [list {*}$shield_ys $track_y(VSS,down)] {
        via34 $x $y
    }
    rect m4 [expr {$x - 0.15}] $y_down_last [expr {$x + 0.15}] $y_up_last
}

# Stubs from the device pins
foreach term $terminals {
    lassign $term net side x y
    if {$net in $strapped} {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y_strap - 0.1}]
        continue
    }
    set ty $track_y($net,$side)
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via23 $x $ty
}
foreach net $strapped {
    set xs {}
    foreach term $terminals {
        if {[lindex $term 0] eq $net} {
            lappend xs [lindex $term 2]
        }
    }
    lassign [lsort -real $xs] x1 x2
    rect m2 [expr {$x1 - 0.1}] [expr {$y_strap - 0.1}] [expr {$x2 + 0.1}] [expr {$y_strap + 0.1}]
}

proc below {y shields} {
    set result [lindex $shields 0]
    foreach shield $shields {
        if {$shield < $y} {
            set result $shield
        }
    }
    return $result
}

# VSS lines either side of each parked, parked_b and hold_b gate stub, up to
# the shield below its track. Without them the stub runs several um beside
# the PD stub of the next gate.
set guarded {}
foreach term $terminals {
    lassign $term net side x y
    if {$side eq "up" && $net in {parked parked_b hold_b}} {
        foreach offset {-0.7 0.7} {
            lappend guarded [list [expr {$x + $offset}] [expr {$y - 0.3}] [below $track_y($net,up) $up_shields]]
        }
    }
}
foreach guard $guarded {
    lassign $guard x y1 y2
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    via23 $x $y2
}

# ---- capacitor arrays, placed ---------------------------------------------

set y_stack [expr {$y_up_last + 3.0}]
set y_array [expr {$y_stack + 3.0}]

proc draw_array {phase x0 mirrored} {
    global pump_cell aux_cell cap_pitch y_array y_stack w_pump_cap w_aux_cap cap_columns
    set map [phase_map $phase]
    set unit [expr {$w_pump_cap + 1.2}]
    set k 1
    foreach slot [cap_slots] {
        lassign $slot column row
        if {$mirrored} {
            set column [expr {$cap_columns - 1 - $column}]
        }
        set cx [expr {$x0 + $column * $cap_pitch + $unit / 2.0}]
        set cy [expr {$y_array + $row * $cap_pitch + $unit / 2.0}]
        place $pump_cell [string map $map CD%P_$k] $cx $cy
        set centre($column,$row) [list $cx $cy]
        incr k
    }

    # Straps between neighbours: Metal5 bottom plates, TopMetal1 top plates
    foreach key [array names centre] {
        lassign [split $key ,] column row
        lassign $centre($key) cx cy
        if {[info exists centre([expr {$column + 1}],$row)]} {
            rect m5 $cx [expr {$cy - 2.0}] [expr {$cx + $cap_pitch}] [expr {$cy + 2.0}]
            rect m6 $cx [expr {$cy - 2.0}] [expr {$cx + $cap_pitch}] [expr {$cy + 2.0}]
        }
        if {[info exists centre($column,[expr {$row + 1}])]} {
            rect m5 [expr {$cx - 2.0}] $cy [expr {$cx + 2.0}] [expr {$cy + $cap_pitch}]
            rect m6 [expr {$cx - 2.0}] $cy [expr {$cx + 2.0}] [expr {$cy + $cap_pitch}]
        }
    }

    # Top plate of the pump array down to its Metal4 link
    set pump_x [link_x $x0 top_pump $mirrored]
    rect m6 [expr {$pump_x - 1.0}] $y_stack [expr {$pump_x + 1.0}] [expr {$y_array + $unit / 2.0}]
    via56 $pump_x $y_stack
    via45 $pump_x $y_stack

    # Auxiliary capacitor at the bottom of the column nearest the middle
    set ax [mirror_x $x0 [expr {$x0 + $unit / 2.0}] $mirrored]
    set ay [expr {$y_array + $w_aux_cap / 2.0 + 0.6}]
    place $aux_cell [string map $map CX%P] $ax $ay
    set top_x [link_x $x0 top_aux $mirrored]
    set bottom_x [link_x $x0 bottom_aux $mirrored]
    rect m6 [expr {$top_x - 1.0}] $y_stack [expr {$top_x + 1.0}] $ay
    via56 $top_x $y_stack
    via45 $top_x $y_stack
    rect m5 [expr {$bottom_x - 1.0}] $y_stack [expr {$bottom_x + 1.0}] $ay
    via45 $bottom_x $y_stack

    # Ports on the plates
    set lx [expr {$x0 + 1.5 * $cap_pitch}]
    set ly [expr {$y_array + 1.5 * $cap_pitch}]
    box values $lx $ly $lx $ly
    label [string map $map CKD%P] c metal5
    box values [expr {$lx + 4.0}] $ly [expr {$lx + 4.0}] $ly
    label [string map $map %K] c metal6
}
draw_array A $x_first 1
draw_array B [expr {$x_first + $half_step}] 0

# Metal4 verticals
foreach vertical $verticals {
    lassign $vertical net x kind
    set ys {}
    foreach side {up down} {
        if {[info exists track_y($net,$side)]} {
            lappend ys $track_y($net,$side)
            via34 $x $track_y($net,$side)
        }
    }
    if {$kind ne "link"} {
        lappend ys $y_stack
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

# ---- ports -----------------------------------------------------------------
# Every port but the plates is labelled on its Metal3 track.

foreach net {PDA PDB GPA GPB RAIL VDD VSS} {
    foreach side {down up} {
        if {[info exists track_y($net,$side)]} {
            lassign $span($net,$side) lo hi
            set y $track_y($net,$side)
            set x [snap [expr {$lo - 0.2}]]
            box values $x [snap $y] $x [snap $y]
            label $net c metal3
            break
        }
    }
}

set index 1
foreach port {CKDA CKDB PDA PDB CKP CKPB GPA GPB RAIL VDD VSS} {
    findlabel $port
    port make $index
    incr index
}

# ---- output ----------------------------------------------------------------

select top cell
puts "dbl: [box width] x [box height] um, [expr {round([box width] * [box height])}] um2"
puts "dbl: $down_count lower tracks, $up_count gate tracks"
gds write $out/dbl.gds
quit -noprompt
