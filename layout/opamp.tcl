#------------------------------------------------------------------------------
# opamp.tcl                Op-amp with CMFB, drawn in Magic
#------------------------------------------------------------------------------

if {[info exists env(LAYOUT_OUT)]} {
    set out $env(LAYOUT_OUT)
} else {
    set out build/layout
}
file mkdir $out

crashbackups stop
drc off
snap internal
units microns

#---- Geometry (nm) ------------------------------------------------------------
# Every coordinate below is an integer in nm on the 5 nm grid.
set unit_gap      400   ;# between unit bounding boxes
set resistor_gap  1000
set ring_margin   600   ;# device bounding box to the inner edge of a ring
set ring_band     300   ;# tap diffusion width of a ring
set channel_edge  700   ;# ring or row edge to the nearest track
set track_pitch   800
set track_width   300
set stub_width    240
set pad           290   ;# metal pad around a 200 nm via area
set trunk_pitch   1000
set trunk_width   400
set row_space     1600  ;# between the outer channels of two rows
set nwell_over    400

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc grid {value} {
    return [expr {5 * round($value / 5.0)}]
}

proc nm {value_um} {
    return [grid [expr {$value_um * 1000.0}]]
}

# Metals go in before the vias over them, because Magic replaces a contact
# when a plain layer is painted on its plane.
set paint_queue {}
proc queue {layer x1 y1 x2 y2} {
    global paint_queue
    lappend paint_queue [list $layer $x1 $y1 $x2 $y2]
}

proc flush_paint {} {
    global paint_queue
    set contacts {via1 via2 via3 via4 via5}
    foreach pass {metal contact} {
        foreach item $paint_queue {
            lassign $item layer x1 y1 x2 y2
            set is_contact [expr {[lsearch $contacts $layer] >= 0}]
            if {($pass eq "contact") != $is_contact} continue
            box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
                [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
            paint $layer
        }
    }
    set paint_queue {}
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    queue $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via between two routing metals, centred on (x, y)
proc via {cut lower upper x y} {
    global pad
    square $lower $x $y $pad
    square $upper $x $y $pad
    square $cut $x $y 200
}

#---- Unit cells from the kit's generators ---------------------------------------
# Each unit is generated once; its bounding box and pin points are read back
# from the generated cell.
array set unit_def {}
array set unit_box {}
array set unit_pin {}

proc make_unit {key device parameters pins} {
    global unit_def unit_box unit_pin
    cellname create scratch_$key
    load scratch_$key
    box values 0 0 0 0
    set instance [magic::gencell_create $device sg13g2 $parameters]
    set def [instance list celldef $instance]
    load $def
    select top cell
    set unit_box($key) [lmap value [box values] {nm $value}]
    foreach pin $pins {
        findlabel $pin
        lassign [box values] x y
        set unit_pin($key,$pin) [list [nm $x] [nm $y]]
    }
    set unit_def($key) $def
}

proc mos {key device w l} {
    set parameters [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 1]
    make_unit $key $device $parameters {D G S}
    global unit_width
    set unit_width($key) [nm $w]
}

proc rppd {key w l} {
    set parameters [dict create w $w l $l m 1 nx 1 guard 0 bar 0 doports 1]
    make_unit $key rppd $parameters {R1 R2}
}

# Unit transistors
mos n6    sg13_lv_nmos 6    0.5
mos n5    sg13_lv_nmos 5    0.5
mos n4    sg13_lv_nmos 4    0.5
mos n15   sg13_lv_nmos 1.5  0.5
mos m4    sg13_lv_nmos 4    2
mos sw3   sg13_lv_nmos 0.3  0.13
mos sw5   sg13_lv_nmos 0.5  0.13
mos pl    sg13_lv_pmos 1.25 1
mos p5    sg13_lv_pmos 5    0.5
mos p25   sg13_lv_pmos 2.5  1
mos psw6  sg13_lv_pmos 0.6  0.13
mos psw5  sg13_lv_pmos 0.5  0.13

# Long resistors are straight segments in series, joined through the channels:
# the generator's snakes leave their end heads short of the pSD and SalBlock
# enclosures. R1 86u = 4 x 21.5u, R4 115u = 5 x 23u
rppd r86  0.5 21.5
rppd r115 0.5 23
rppd r19  0.5 19
rppd r19w 1   19

make_unit cap cap_cmim [dict create w 26 l 26 m 1 doports 1] {C1 C2}

#---- Floorplan ----------------------------------------------------------------
# A row item is {unit instance {pin net ...}}. Rows are listed from the bottom;
# each is centred on the axis of the input pair (x = 0).
proc fet {key name d g s} {
    return [list $key $name [list D $d G $g S $s]]
}
proc dummy {key net} {
    return [list $key dummy [list D $net G $net S $net]]
}

set rows {}

# Mirror units, 4u/2u, at one orientation
set items [list [dummy m4 vss] [fet m4 XM23 ct1 ibias vss] [fet m4 XM1 ibias ibias vss] \
    [fet m4 XM1 ibias ibias vss] [fet m4 XM23 ct1 ibias vss]]
for {set i 0} {$i < 13} {incr i} {
    lappend items [fet m4 XM2 tail ibias vss]
}
lappend items [fet m4 XM24 ct2 ibias vss] [fet m4 XM1 ibias ibias vss] \
    [fet m4 XM1 ibias ibias vss] [fet m4 XM24 ct2 ibias vss] [fet m4 XM3 pc ibias vss] \
    [dummy m4 vss]
lappend rows [list mirror_tail nmos $items]

set items [list [dummy m4 vss]]
for {set i 0} {$i < 7} {incr i} {
    lappend items [fet m4 XM17 sp ibias vss] [fet m4 XM18 sn ibias vss]
}
for {set i 0} {$i < 7} {incr i} {
    lappend items [fet m4 XM18 sn ibias vss] [fet m4 XM17 sp ibias vss]
}
lappend items [dummy m4 vss]
lappend rows [list mirror_sink nmos $items]

# Power-down switches and the sink cascode bias diode, the output pull-downs at
# the two ends under the output trunks
set items [list [fet sw5 XM38 outp pdx vss] [fet n15 XM43 vb vb lb] [fet sw3 XM28 pdb pd vss] \
    [fet sw3 XM30 pdx pdb vss] [fet sw5 XM31 ibias pdx vss] [fet sw5 XM32 vc pdx vss] \
    [fet sw5 XM44 vb pdx vss] [fet sw5 XM39 outn pdx vss]]
lappend rows [list nmos_misc nmos $items]

# CMFB sense pairs, common centroid, between the level-shift devices
set items [list [fet n4 XM6 vc vc ls] [dummy n4 vss] [fet n4 XM19 cm outp ct1] \
    [fet n4 XM20 cr vcm ct1] [fet n4 XM22 cr vcm ct2] [fet n4 XM21 cm outn ct2] \
    [dummy n4 vss] [fet n4 XM45 pb vcm pc]]
lappend rows [list sense nmos $items]

# Sink cascodes. Here and in the pair cascodes and output devices the n side
# mirrors the p side, so the tracks of both sides run equally long.
set items [list [dummy n5 vss]]
foreach side {a b b a b a a b} {
    if {$side eq "a"} {
        lappend items [fet n5 XM40 outp vb sp]
    } else {
        lappend items [fet n5 XM41 outn vb sn]
    }
}
lappend items [dummy n5 vss]
lappend rows [list sink_cascode nmos $items]

# Input pair: cross-quad of unit fingers, ABBA under BAAB
set items [list [dummy n6 vss] \
    [fet n6 XM7 ap inp tail] [fet n6 XM8 an inn tail] \
    [fet n6 XM8 an inn tail] [fet n6 XM7 ap inp tail] \
    [dummy n6 vss]]
lappend rows [list pair_low nmos $items]
set items [list [dummy n6 vss] \
    [fet n6 XM8 an inn tail] [fet n6 XM7 ap inp tail] \
    [fet n6 XM7 ap inp tail] [fet n6 XM8 an inn tail] \
    [dummy n6 vss]]
lappend rows [list pair_high nmos $items]

# Pair cascodes
set items [list [dummy n5 vss]]
foreach side {a b b a a b b a b a a b b a a b} {
    if {$side eq "a"} {
        lappend items [fet n5 XM9 o1p vc ap]
    } else {
        lappend items [fet n5 XM10 o1n vc an]
    }
}
lappend items [dummy n5 vss]
lappend rows [list cascode nmos $items]

# Bias resistors
proc chain {key name count first last} {
    set items {}
    set net $first
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $last : "${name}_$i"}]
        if {$i % 2} {
            lappend items [list $key $name [list R2 $net R1 $next]]
        } else {
            lappend items [list $key $name [list R1 $net R2 $next]]
        }
        set net $next
    }
    return $items
}
set items [concat [chain r86 xr1 4 ls tail] [chain r115 xr4 5 lb vss] \
    [list [list r19 XR5 {R1 cm R2 dcm}] [list r19 XR6 {R1 cr R2 dcr}]]]
lappend rows [list resistors res $items]

# PMOS bias and power-down switches, the first-stage pull-ups at the two ends
# under the trunks of o1p and o1n
set items [list [fet psw5 XM36 o1p pdb vdd] [fet p25 XM4 pb pb vdd] [fet p25 XM5 vc pb vdd] \
    [fet p25 XM42 vb pb vdd] [fet psw6 XM27 pdb pd vdd] [fet psw6 XM29 pdx pdb vdd] \
    [fet psw5 XM33 pb pdb vdd] [fet psw5 XM34 cm pdb vdd] [fet psw5 XM35 cr pdb vdd] \
    [fet psw5 XM37 o1n pdb vdd]]
lappend rows [list pmos_misc pmos $items]

# First-stage loads interdigitated, CMFB diodes at both ends
set load_p {XM11 XM13 XM11 XM13 XM11 XM11 XM11 XM13 XM11 XM13 XM11 XM13}
set load_n {XM12 XM14 XM12 XM14 XM12 XM12 XM12 XM14 XM12 XM14 XM12 XM14}
array set load_pins {
    XM11 {o1p cm} XM12 {o1n cm} XM13 {o1p cr} XM14 {o1n cr}
    XM25 {dcm cm} XM26 {dcr cr}
}
set sequence [list XM25 XM26 XM25 XM26]
for {set i 0} {$i < 12} {incr i} {
    if {$i < 6} {
        lappend sequence [lindex $load_p $i] [lindex $load_n $i]
    } else {
        lappend sequence [lindex $load_n $i] [lindex $load_p $i]
    }
}
lappend sequence XM26 XM25 XM26 XM25
set items [list [dummy pl vdd]]
foreach name $sequence {
    lassign $load_pins($name) drain gate
    lappend items [fet pl $name $drain $gate vdd]
}
lappend items [dummy pl vdd]
lappend rows [list loads pmos $items]

# Output devices
set items [list [dummy p5 vdd]]
foreach side {a b b a a b b a b a a b b a a b} {
    if {$side eq "a"} {
        lappend items [fet p5 XM15 outp o1p vdd]
    } else {
        lappend items [fet p5 XM16 outn o1n vdd]
    }
}
lappend items [dummy p5 vdd]
lappend rows [list output pmos $items]

# Miller caps outside, nulling resistors inside, mirrored about the axis. The
# resistors' o1 ends face the output row and both plates connect above the row,
# so that o1p and o1n never pass the caps.
set items [list [list cap XC1 {top outp bottom zp side -1}] \
    [list r19w XR2 {R1 zp R2 o1p}] [list r19w XR3 {R1 zn R2 o1n}] \
    [list cap XC2 {top outn bottom zn side 1}]]
lappend rows [list compensation cap $items]

# Rows from the bottom. The resistors sit low and the PMOS bias row between the
# cascodes and the loads, so that the first-stage outputs run short.
set order {mirror_tail mirror_sink nmos_misc resistors sense sink_cascode pair_low pair_high
    cascode pmos_misc loads output compensation}
set rows [lmap name $order {lsearch -inline -index 0 $rows $name}]

#---- Placement ------------------------------------------------------------------
# Pins of one placed row, in row coordinates: {net x y direction style ?side?}.
# The direction is up (gate channel) or down (source-drain channel), and the
# style selects what is drawn at the pin.
proc place_row {items gap} {
    global unit_box unit_pin unit_width
    set x 0
    set placed {}
    set pins {}
    set low 0
    set high 0
    foreach item $items {
        lassign $item key name nets
        lassign $unit_box($key) x1 y1 x2 y2
        set origin [expr {$x - $x1}]
        lappend placed [list $key $origin]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        if {$key eq "cap"} {
            # Top plate out on the outer side, 1.8 um clear of the 27.2 um
            # bottom plate; bottom plate up from its edge on the inner side
            set side [dict get $nets side]
            set cx [expr {$origin + $side * 15400}]
            lappend pins [list [dict get $nets top] $cx 11800 up captop $side]
            lappend pins [list [dict get $nets bottom] [expr {$origin - $side * 6000}] \
                [expr {$y2 - 300}] up plate]
        } elseif {[string match r* $key]} {
            foreach terminal {R1 R2} {
                lassign $unit_pin($key,$terminal) px py
                set direction [expr {$py > 0 ? "up" : "down"}]
                lappend pins [list [dict get $nets $terminal] [expr {$origin + $px}] $py \
                    $direction resistor]
            }
        } else {
            lassign $unit_pin($key,G) gx gy
            lappend pins [list [dict get $nets G] [expr {$origin + $gx}] $gy up gate]
            foreach terminal {D S} {
                lassign $unit_pin($key,$terminal) px py
                set bottom [expr {$py - ($unit_width($key) - 140) / 2}]
                lappend pins [list [dict get $nets $terminal] [expr {$origin + $px}] \
                    $bottom down column]
            }
        }
        set x [expr {$x + ($x2 - $x1) + $gap}]
    }
    set width [expr {$x - $gap}]
    return [list $placed $pins $width $low $high]
}

#---- Channels -------------------------------------------------------------------
# Mirrored pairs of nets, most sensitive first
set pairs {{o1p o1n} {outp outn} {ap an} {sp sn} {inp inn} {zp zn} {ct1 ct2} {dcm dcr}}

# Trunks of the pairs sit over the rows, mirrored about the axis, with tail (a
# virtual ground for differential signals) on the axis. The o1 trunks stand
# over the pull-ups at the ends of the PMOS bias row, and the output trunks
# just outside the Miller caps' top-plate taps.
set fixed_trunks {
    tail 0
    ap -1000  an 1000
    inp -3000 inn 3000
    sp -5000  sn 5000
    o1p -10000 o1n 10000
    outp -31600 outn 31600
}

# Pairs whose n side goes nearest the devices in a row, so that the stub
# lengths of the two sides even out over the rows
set n_first {
    loads     {{o1p o1n}}
    output    {{outp outn}}
    pair_high {{ap an}}
}

# Slots of a channel, nearest to the row first, each a list of nets on one
# height. The most sensitive pair comes first, its two sides apart on either
# side of a supply track and one empty slot clear of the rest. A pair whose two
# sides do not overlap in x shares one height.
proc channel_slots {pins direction shift swapped} {
    global pairs fixed_trunks
    array set span {}
    foreach pin $pins {
        lassign $pin net px py pin_direction
        if {$pin_direction ne $direction} continue
        set x [expr {$px + $shift}]
        if {[info exists span($net)]} {
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set span($net) [list $x $x]
        }
    }
    set nets [lsort [array names span]]

    set order {}
    set paired {}
    foreach pair $pairs {
        if {[lsearch -exact $swapped $pair] >= 0} {
            set pair [lreverse $pair]
        }
        foreach net $pair {
            if {[lsearch $nets $net] >= 0} {
                lappend order $net
            }
        }
        lappend paired {*}$pair
    }
    set supply {}
    set rest {}
    foreach net $nets {
        if {[lsearch $paired $net] >= 0} continue
        if {$supply eq "" && ($net eq "vdd" || $net eq "vss")} {
            set supply $net
        } else {
            lappend rest $net
        }
    }
    # Supply between the two sides of the first pair, then an empty slot
    set first [lrange $order 0 1]
    if {[llength $first] == 2 && ([lsearch -exact $pairs $first] >= 0 \
            || [lsearch -exact $pairs [lreverse $first]] >= 0)} {
        set more [concat [lrange $order 2 end] $rest]
        set order [list [lindex $first 0] {*}$supply [lindex $first 1]]
        if {[llength $more]} {
            lappend order {} {*}$more
        }
    } else {
        set order [concat $order $supply $rest]
    }

    # Merge the two sides of a pair with fixed trunks where their tracks, run
    # out to the trunks, keep a micron apart
    foreach net [dict keys $fixed_trunks] {
        if {[info exists span($net)]} {
            lassign $span($net) low high
            set x [dict get $fixed_trunks $net]
            set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }
    set slots [lmap net $order {expr {$net eq "" ? {} : [list $net]}}]
    foreach pair $pairs {
        lassign $pair first second
        if {![info exists span($first)] || ![info exists span($second)]} continue
        if {![dict exists $fixed_trunks $first] || ![dict exists $fixed_trunks $second]} continue
        lassign $span($first) low1 high1
        lassign $span($second) low2 high2
        if {$high1 + 1000 > $low2 && $high2 + 1000 > $low1} continue
        set keep [lsearch -index 0 $slots $first]
        set drop [lsearch -index 0 $slots $second]
        if {$keep < 0 || $drop < 0} continue
        lset slots $keep [concat [lindex $slots $keep] [lindex $slots $drop]]
        set slots [lreplace $slots $drop $drop]
    }
    return $slots
}

set row_data {}
set row_extent {}
set y_cursor 0
foreach row $rows {
    lassign $row row_name kind items
    lassign [place_row $items [expr {$kind eq "res" ? $resistor_gap : $unit_gap}]] \
        placed pins width low high
    set shift [expr {-[grid [expr {$width / 2.0}]]}]
    set ring [expr {$kind eq "nmos" || $kind eq "pmos"}]

    # Ring centre line and the vertical extent of the row
    if {$ring} {
        set ring_x1 [expr {-$ring_margin - $ring_band / 2}]
        set ring_x2 [expr {$width + $ring_margin + $ring_band / 2}]
        set ring_y1 [expr {$low - $ring_margin - $ring_band / 2}]
        set ring_y2 [expr {$high + $ring_margin + $ring_band / 2}]
        set bottom_edge [expr {$ring_y1 - $ring_band / 2}]
        set top_edge [expr {$ring_y2 + $ring_band / 2}]
        set tap_net [expr {$kind eq "nmos" ? "vss" : "vdd"}]
        lappend pins [list $tap_net $ring_x1 $ring_y1 down ring]
    } else {
        set bottom_edge $low
        set top_edge $high
    }
    set swapped [expr {[dict exists $n_first $row_name] ? [dict get $n_first $row_name] : {}}]
    set down_slots [channel_slots $pins down $shift $swapped]
    set up_slots [channel_slots $pins up $shift $swapped]

    # Track heights relative to the row origin
    set tracks {}
    set k 0
    foreach slot $down_slots {
        foreach net $slot {
            dict set tracks down,$net [expr {$bottom_edge - $channel_edge - $k * $track_pitch}]
        }
        incr k
    }
    set row_bottom [expr {$bottom_edge - $channel_edge - max(0, $k - 1) * $track_pitch \
        - $track_width}]
    set k 0
    foreach slot $up_slots {
        foreach net $slot {
            dict set tracks up,$net [expr {$top_edge + $channel_edge + $k * $track_pitch}]
        }
        incr k
    }
    set row_top [expr {$top_edge + $channel_edge + max(0, $k - 1) * $track_pitch \
        + $track_width}]

    set origin_y [expr {$y_cursor - $row_bottom}]
    set y_cursor [expr {$origin_y + $row_top + $row_space}]
    lappend row_extent [list [expr {$origin_y + $row_bottom}] [expr {$origin_y + $row_top}] \
        [expr {$shift + $width + $ring_margin + $ring_band}]]
    lappend row_data [dict create name $row_name kind $kind placed $placed pins $pins \
        shift $shift origin $origin_y tracks $tracks ring $ring \
        ring_box [expr {$ring ? [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] : {}}]]
}

#---- Drawing --------------------------------------------------------------------
cellname create opamp
load opamp

# Guard ring of one row, as its own cell so that the top cell's pads never
# replace its tap contacts
proc guard {name kind x1 y1 x2 y2} {
    global ring_band
    set rules $sg13g2::ruleset
    if {$kind eq "nmos"} {
        set extra {plus_diff_type psd plus_contact_type psc sub_type psub \
            guard_sub_surround 0 full_metal 1}
    } else {
        set extra {plus_diff_type nsd plus_contact_type nsc sub_type nwell \
            guard_sub_type nwell guard_sub_surround 0.31 full_metal 1}
    }
    set parameters [dict merge $rules [dict create diff_width [expr {$ring_band / 1000.0}]] \
        $extra]
    cellname create ring_$name
    load ring_$name
    box values 0 0 0 0
    sg13g2::guard_ring [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}] $parameters
    load opamp
    box values 0 0 0 0
    getcell ring_$name child 0 0 parent [um [expr {($x1 + $x2) / 2}]] \
        [um [expr {($y1 + $y2) / 2}]]
}

# Net name -> list of tracks {x1 x2 y}, filled while drawing the channels
array set net_tracks {}
set extblock {}

foreach row $row_data {
    dict with row {}
    set resistor_boxes {}
    foreach unit $placed {
        lassign $unit key x
        box values 0 0 0 0
        getcell $unit_def($key) child 0 0 parent [um [expr {$shift + $x}]] [um $origin]
        if {[string match r* $key]} {
            lassign $unit_box($key) x1 y1 x2 y2
            lappend resistor_boxes [list [expr {$shift + $x + $x1}] [expr {$origin + $y1}] \
                [expr {$shift + $x + $x2}] [expr {$origin + $y2}]]
        }
    }

    # One EXTBlock over the resistors of a row, 0.18 um beyond their heads
    if {[llength $resistor_boxes]} {
        set x1 [tcl::mathfunc::min {*}[lmap b $resistor_boxes {lindex $b 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap b $resistor_boxes {lindex $b 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap b $resistor_boxes {lindex $b 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap b $resistor_boxes {lindex $b 3}]]
        lappend extblock [list [expr {$x1 - 180}] [expr {$y1 - 180}] \
            [expr {$x2 + 180}] [expr {$y2 + 180}]]
    }

    if {$ring} {
        lassign $ring_box x1 y1 x2 y2
        guard $name $kind [expr {$x1 + $shift}] [expr {$y1 + $origin}] \
            [expr {$x2 + $shift}] [expr {$y2 + $origin}]
        if {$kind eq "pmos"} {
            set grow [expr {$ring_band / 2 + $nwell_over}]
            queue nwell [expr {$x1 + $shift - $grow}] [expr {$y1 + $origin - $grow}] \
                [expr {$x2 + $shift + $grow}] [expr {$y2 + $origin + $grow}]
        }
    }

    # Stubs from each pin to its net's track
    array unset span
    foreach pin $pins {
        lassign $pin net px py direction style side
        set px [expr {$px + $shift}]
        set py [expr {$py + $origin}]
        set ty [expr {[dict get $tracks $direction,$net] + $origin}]
        switch $style {
            gate {
                # Via above the poly contact, clear of the source and drain columns
                set cy [expr {$py + 250}]
                queue metal1 [expr {$px - $pad / 2}] [expr {$py - 80}] \
                    [expr {$px + $pad / 2}] [expr {$cy + $pad / 2}]
                via via1 metal1 metal2 $px $cy
                set start $cy
            }
            column {
                # Pad hangs below the column to clear the gate pad of short devices
                set cy [expr {$py - 20}]
                queue metal1 [expr {$px - $pad / 2}] [expr {$py - 200}] \
                    [expr {$px + $pad / 2}] [expr {$py + 160}]
                via via1 metal1 metal2 $px $cy
                set start $cy
            }
            ring {
                via via1 metal1 metal2 $px $py
                set start $py
            }
            resistor {
                set start $py
            }
            plate - captop {
                set start $py
            }
        }
        if {$style eq "captop"} {
            # Top plate out through a TopMetal1 tab and TopVia1, away from the plate
            set inner [expr {$px - $side * 4400}]
            queue metal6 [expr {$px + $side * 800}] [expr {$py - 900}] $inner [expr {$py + 900}]
            square metal5 $px $py 900
            square via5 $px $py 620
        }
        if {$style eq "plate" || $style eq "captop"} {
            queue metal5 [expr {$px - 250}] $start [expr {$px + 250}] [expr {$ty + 600}]
            queue metal4 [expr {$px - $pad / 2}] [expr {$ty - $pad / 2}] \
                [expr {$px + $pad / 2}] [expr {$ty + 600 + $pad / 2}]
            square via4 $px [expr {$ty + 600}] 200
            square metal5 $px [expr {$ty + 600}] $pad
            square metal3 $px $ty $pad
            square via3 $px $ty 200
        } else {
            queue metal2 [expr {$px - $stub_width / 2}] $start [expr {$px + $stub_width / 2}] $ty
            via via2 metal2 metal3 $px $ty
        }
        lappend span($direction,$net) $px
    }

    # Tracks
    foreach key [array names span] {
        lassign [split $key ,] direction net
        set ty [expr {[dict get $tracks $direction,$net] + $origin}]
        set xs [lsort -integer $span($key)]
        lappend net_tracks($net) [list [lindex $xs 0] [lindex $xs end] $ty]
    }
}

#---- Trunks ---------------------------------------------------------------------
# Nets that meet in more than one channel, and every port, get a vertical
# Metal4 trunk, and each of their tracks runs to it. The pairs and tail take
# their fixed places over the rows; every other trunk goes just right of the
# rows that it passes.
set ports {inp inn outp outn vcm ibias pd vdd vss}
set sensitive {ap an o1p o1n outp outn inp inn tail cm cr}
set trunk_nets {}
foreach net [lsort [array names net_tracks]] {
    if {[llength $net_tracks($net)] > 1 || [lsearch $ports $net] >= 0} {
        lappend trunk_nets $net
    }
}

proc trunk_range {net} {
    global net_tracks
    set ys [lsort -integer [lmap track $net_tracks($net) {lindex $track 2}]]
    set y1 [expr {[lindex $ys 0] - 1000}]
    set y2 [expr {max([lindex $ys end], [lindex $ys 0] + 1000) + 1000}]
    return [list $y1 $y2]
}

set trunk_of {}
set placed_trunks {}
foreach net $trunk_nets {
    if {[dict exists $fixed_trunks $net]} {
        set x [dict get $fixed_trunks $net]
        dict set trunk_of $net $x
        lappend placed_trunks [list $x {*}[trunk_range $net] 1]
    }
}

set ordered {}
foreach net [concat $sensitive $trunk_nets] {
    if {[lsearch $trunk_nets $net] >= 0 && ![dict exists $trunk_of $net] \
            && [lsearch $ordered $net] < 0} {
        lappend ordered $net
    }
}
foreach net $ordered {
    lassign [trunk_range $net] y1 y2
    set x 0
    foreach extent $row_extent {
        lassign $extent bottom top right
        if {$bottom < $y2 && $top > $y1} {
            set x [expr {max($x, $right + 1500)}]
        }
    }
    # Outside the fixed trunks too, so that the two sides of a pair cross the
    # same trunks
    foreach other $placed_trunks {
        lassign $other other_x other_y1 other_y2
        if {$other_y1 < $y2 && $other_y2 > $y1} {
            set x [expr {max($x, $other_x + 3 * $trunk_pitch)}]
        }
    }
    set x [expr {$trunk_pitch * int(ceil($x / double($trunk_pitch)))}]
    # Two sensitive trunks keep three pitches apart, which cuts the coupling
    # between the two sides of the differential path
    set quiet [expr {[lsearch $sensitive $net] >= 0}]
    set clash 1
    while {$clash} {
        set clash 0
        foreach other $placed_trunks {
            lassign $other other_x other_y1 other_y2 other_quiet
            set distance [expr {$quiet && $other_quiet ? 3 * $trunk_pitch : $trunk_pitch}]
            if {abs($other_x - $x) < $distance && $other_y1 < $y2 && $other_y2 > $y1} {
                set clash 1
                incr x $trunk_pitch
                break
            }
        }
    }
    dict set trunk_of $net $x
    lappend placed_trunks [list $x $y1 $y2 $quiet]
}

set half_track [expr {$track_width / 2}]
foreach net [array names net_tracks] {
    set ys {}
    foreach track $net_tracks($net) {
        lassign $track x1 x2 ty
        if {[dict exists $trunk_of $net]} {
            set tx [dict get $trunk_of $net]
            set x1 [expr {min($x1, $tx)}]
            set x2 [expr {max($x2, $tx)}]
            square via3 $tx $ty 200
            lappend ys $ty
        }
        queue metal3 [expr {$x1 - $half_track}] [expr {$ty - $half_track}] \
            [expr {$x2 + $half_track}] [expr {$ty + $half_track}]
    }
    if {[dict exists $trunk_of $net]} {
        set ys [lsort -integer $ys]
        set tx [dict get $trunk_of $net]
        set y1 [expr {[lindex $ys 0] - $half_track}]
        set y2 [expr {max([lindex $ys end] + $half_track, $y1 + 1000)}]
        queue metal4 [expr {$tx - $trunk_width / 2}] $y1 [expr {$tx + $trunk_width / 2}] $y2
    }
}

flush_paint

#---- EXTBlock over the poly resistors ---------------------------------------------
# Magic's GDS output drops EXTBlock (111/0) around rppd, without which the
# resistors are no devices. The boxes go into a small GDS written here and
# read back read-only, so that Magic copies the layer through unchanged.
proc gds_record {type datatype {payload ""}} {
    return [binary format SccA* [expr {4 + [string length $payload]}] $type $datatype $payload]
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

proc write_block_gds {path cell boxes} {
    set now [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
    set data [gds_record 0x00 0x02 [binary format S 600]]
    append data [gds_record 0x01 0x02 $now]
    append data [gds_record 0x02 0x06 [gds_string EXTBLOCK]]
    # User unit 1e-3 um, database unit 1e-9 m, as GDS eight-byte reals
    append data [gds_record 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    append data [gds_record 0x05 0x02 $now]
    append data [gds_record 0x06 0x06 [gds_string $cell]]
    foreach rectangle $boxes {
        lassign $rectangle x1 y1 x2 y2
        append data [gds_record 0x08 0x00]
        append data [gds_record 0x0D 0x02 [binary format S 111]]
        append data [gds_record 0x0E 0x02 [binary format S 0]]
        append data [gds_record 0x10 0x03 [binary format I10 \
            [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [gds_record 0x11 0x00]
    }
    append data [gds_record 0x07 0x00]
    append data [gds_record 0x04 0x00]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

write_block_gds $out/opamp_extblock.gds opamp_extblock $extblock
gds readonly true
gds read $out/opamp_extblock.gds
gds readonly false
load opamp
box values 0 0 0 0
getcell opamp_extblock child 0 0 parent 0 0

#---- Ports ----------------------------------------------------------------------
# Labelled on the trunks, at their lowest track, in the schematic's order
set index 1
foreach net $ports {
    set tx [dict get $trunk_of $net]
    set ty [lindex [lsort -integer [lmap track $net_tracks($net) {lindex $track 2}]] 0]
    box values [um [expr {$tx - 100}]] [um [expr {$ty - 100}]] \
        [um [expr {$tx + 100}]] [um [expr {$ty + 100}]]
    label $net c metal4
    select area label
    port make $index
    select clear
    incr index
}

#---- Output ---------------------------------------------------------------------
select top cell
expand
gds write $out/opamp.gds
puts "opamp: wrote $out/opamp.gds"
quit -noprompt
