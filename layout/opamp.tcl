#------------------------------------------------------------------------------
# opamp.tcl                Op-amp with CMFB, drawn in Magic
#------------------------------------------------------------------------------

#==== Floorplan ===============================================================

#---- Units -------------------------------------------------------------------
# Key, kit device, w and l in um. Long resistors are straight segments in
# series, because the generator's snakes leave their end heads short of the
# pSD and SalBlock enclosures.
set units {
    n4     sg13_lv_nmos  4     0.5       n42    sg13_lv_nmos  4     2
    m8     sg13_lv_nmos  8     4         n15    sg13_lv_nmos  1.5   0.5
    sw3    sg13_lv_nmos  0.3   0.13      sw5    sg13_lv_nmos  0.5   0.13
    sw10   sg13_lv_nmos  1     0.13      sw20   sg13_lv_nmos  2     0.13
    pl     sg13_lv_pmos  1.25  1         p25    sg13_lv_pmos  2.5   2
    p4     sg13_lv_pmos  4     0.5       psw5   sg13_lv_pmos  0.5   0.13
    psw6   sg13_lv_pmos  0.6   0.13      psw10  sg13_lv_pmos  1     0.13
    psw12  sg13_lv_pmos  1.2   0.13      psw20  sg13_lv_pmos  2     0.13
    psw40  sg13_lv_pmos  4     0.13      r215   rppd          0.5   21.5
    r23    rppd          0.5   23        r165w  rppd          1     16.5      r19    rppd          0.5   19
    cap    cap_cmim      26    26        cap50  cap_cmim      50    50
}

#---- Devices -----------------------------------------------------------------
# Name, unit and nets: a MOS's drain, gate and source, a MIM's top and bottom
# plate, or a resistor's two ends with the first at its R2 head. XR3 is listed
# from its g2n end, so that its segments mirror those of XR2.
set devices {
    XM1  m8    ibias ibias      vss     XM2  m8    tail  ibias      vss     XM3  m8    pc    ibias      vss
    XM4  p25   pb    pb         vdd     XM5  p25   vc    pb         vdd     XM6  n4    vc    vc         ls
    XM7  n4    ap    gp         tail    XM8  n4    an    gn         tail    XM9  n4    o1p   vc         ap
    XM10 n4    o1n   vc         an      XM11 pl    o1p   cm         vdd     XM12 pl    o1n   cm         vdd
    XM13 p25   o1p   cms        vdd     XM14 p25   o1n   cms        vdd     XM15 p4    outp  g2p        vdd
    XM16 p4    outn  g2n        vdd     XM17 m8    sp    ibias      vss     XM18 m8    sn    ibias      vss
    XM19 n42   cm    outp       ct1     XM20 n42   cr    vcm        ct1b    XM21 n42   cm    outn       ct2
    XM22 n42   cr    vcm        ct2b    XM23 m8    ct1   ibias      vss     XM24 m8    ct2   ibias      vss
    XM25 p25   cm    cm         vdd     XM26 p25   cr    cr         vdd     XM27 psw6  pdb   pd         vdd
    XM28 sw3   pdb   pd         vss     XM29 psw6  pdx   pdb        vdd     XM30 sw3   pdx   pdb        vss
    XM31 sw5   ibias pdx        vss     XM32 sw5   vc    pdx        vss     XM33 psw5  pb    pdb        vdd
    XM34 psw5  cm    pdb        vdd     XM35 psw5  cr    pdb        vdd     XM36 psw5  g2p   pdb        vdd
    XM37 psw5  g2n   pdb        vdd     XM38 sw5   outp  pdx        vss     XM39 sw5   outn  pdx        vss
    XM40 n4    outp  vb         sp      XM41 n4    outn  vb         sn      XM42 p25   vb    pb         vdd
    XM43 n15   vb    vb         lb      XM44 sw5   vb    pdx        vss     XM45 n4    pb    vcm        pc
    XM46 psw6  cpb   chop_phase vdd     XM47 sw3   cpb   chop_phase vss     XM48 psw12 sn1   chop_phase vdd
    XM49 psw12 sa    cad        sn1     XM50 sw3   sa    chop_phase vss     XM51 sw3   sa    cad        vss
    XM52 psw12 cn1   cpb        vdd     XM53 psw12 ca    sad        cn1     XM54 sw3   ca    cpb        vss
    XM55 sw3   ca    sad        vss     XM56 psw10 sab   sa         vdd     XM57 sw5   sab   sa         vss
    XM58 psw20 sad   sab        vdd     XM59 sw10  sad   sab        vss     XM60 psw10 cab   ca         vdd
    XM61 sw5   cab   ca         vss     XM62 psw20 cad   cab        vdd     XM63 sw10  cad   cab        vss
    XM64 sw20  inp   sad        gp      XM65 psw40 gp    sab        inp     XM66 sw20  inn   sad        gn
    XM67 psw40 gn    sab        inn     XM68 sw20  inp   cad        gn      XM69 psw40 gn    cab        inp
    XM70 sw20  inn   cad        gp      XM71 psw40 gp    cab        inn     XM72 sw20  o1p   sad        g2p
    XM73 psw40 g2p   sab        o1p     XM74 sw20  o1n   sad        g2n     XM75 psw40 g2n   sab        o1n
    XM76 sw20  o1p   cad        g2n     XM77 psw40 g2n   cab        o1p     XM78 sw20  o1n   cad        g2p
    XM79 psw40 g2p   cab        o1n     XM80 psw5  cms   pdb        vdd     XM82 m8    ct1b  ibias      vss
    XM83 m8    ct2b  ibias      vss     XR8  r19   ct1   ct1b       -       XR9  r19   ct2   ct2b       -
    XR1  r215  ls    tail       -       XR2  r165w zp    g2p        -       XR3  r165w g2n   zn         -
    XR4  r23   lb    vss        -       XR7  r23   cm    cms        -
    XC1  cap   outp  zp         -       XC2  cap   outn  zn         -       XC3  cap50 cms   pb         -
}

#---- Rows --------------------------------------------------------------------
# Name, kind and items from the bottom up, each row centred on the input
# pair's axis. An nmos or pmos row gets a guard ring, a res or cap row none.
# A+B*3 draws A B three times, and R*4 cuts resistor R into four segments in
# series. A dummy takes the unit of its neighbour and the row's supply. The
# choppers and the CMFB sense row sit between the loads and the output stage,
# so that the high-impedance nets run short. The CMFB lowpass goes on top.
set rows {
    mirror_tail   nmos  {dummy XM2*4 XM1 XM2*4 XM3 XM3 XM2*4 XM1 XM2*4 dummy}
    sink_low      nmos  {dummy XM23 XM17+XM18*8 XM17 XM24 dummy}
    sink_high     nmos  {dummy XM83 XM18+XM17*8 XM18 XM82 dummy}
    nmos_misc     nmos  {XM43 XM28 XM30 XM31 XM32 XM44 XM47 XM50 XM51 XM54 XM55 XM57 XM59 XM61 XM63}
    pmos_misc     pmos  {XM27 XM29 XM33 XM34 XM5+XM4+XM42*4 XM35 XM80 XM46 XM48 XM49 XM52
                         XM53 XM56 XM58 XM60 XM62}
    pair_low      nmos  {dummy XM7 XM8 XM8 XM7 dummy}
    pair_high     nmos  {dummy XM8 XM7 XM7 XM8 dummy}
    cascode       nmos  {dummy XM9+XM10+XM10+XM9 XM10+XM9+XM9+XM10 dummy}
    loads         pmos  {dummy XM25+XM26*2 XM13+XM11+XM14+XM13+XM12+XM14*2 XM13 XM11
                         XM12+XM14+XM13+XM11+XM14+XM13*2 XM12 XM14 XM25+XM26*2 dummy}
    chopper_n     nmos  {XM72 XM78 XM64 XM70 XM68 XM66 XM76 XM74}
    chopper_p     pmos  {XM36 XM73 XM79 XM65*2 XM71*2 XM69*2 XM67*2 XM77 XM75 XM37}
    sense         nmos  {XM38 XM6 dummy XM19 XM20 XM22 XM21 dummy XM45 XM39}
    sink_cascode  nmos  {dummy XM40+XM41+XM41+XM40+XM40+XM41 dummy}
    output        pmos  {dummy XM15+XM16+XM16+XM15+XM15+XM16*2 dummy}
    compensation  cap   {XC1 XR2*2 XR3*2 XC2}
    passives      res   {XR1*4 XR4*5 XR8*3 XR9*3 XR7*25 XC3}
}

#---- Nets --------------------------------------------------------------------
# Mirrored pairs, most sensitive first
set pairs {{gp gn} {o1p o1n} {g2p g2n} {outp outn} {ap an} {sp sn} {inp inn} {zp zn} {ct1 ct2}}

# Trunk x in nm, with tail (a virtual ground for differential signals) on the
# axis. The outputs stay near the axis, because tracks that run out to the
# trunks on the right would otherwise cross outn alone.
set fixed_trunks {
    tail  0
    ap    -1000    an    1000     gp    -3000    gn    3000
    sp    -5000    sn    5000     inp   -7000    inn   7000
    g2p   -9000    g2n   9000     o1p   -11000   o1n   11000
    outp  -2000    outn  2000
}

# Rows whose pairs put the n side nearest, so that the stubs even out
set n_first {loads {{o1p o1n}} output {{outp outn}} pair_high {{ap an}} chopper_n {{o1p o1n}} chopper_p {{o1p o1n}}}

# Ports in the schematic's order, and nets whose trunks keep three pitches apart
set ports     {inp inn outp outn vcm ibias pd chop_phase vdd vss}
set sensitive {ap an gp gn o1p o1n g2p g2n outp outn inp inn tail cm cms cr}

#==== Drawing =================================================================

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
crashbackups stop
drc off
snap internal
units microns

#---- Geometry (nm) -----------------------------------------------------------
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

proc um {nm} {format %.3fum [expr {$nm / 1000.0}]}
proc grid {value} {expr {5 * round($value / 5.0)}}
proc nm {value_um} {grid [expr {$value_um * 1000.0}]}

#---- Paint -------------------------------------------------------------------
# Vias wait until every metal is in, because Magic replaces a contact when a
# plain layer is painted on its plane.
set vias {}
proc rect {layer x1 y1 x2 y2} {
    if {[string match via* $layer]} {
        lappend ::vias [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Vertical bar centred on x
proc bar {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc square {layer x y size} {
    bar $layer $x [expr {$y - $size / 2}] [expr {$y + $size / 2}] $size
}

proc via {cut lower upper x y} {
    square $lower $x $y $::pad
    square $upper $x $y $::pad
    square $cut $x $y 200
}

#---- Units -------------------------------------------------------------------
# Generator parameters and terminals by device. A MIM's limits are raised
# from the generator's 30 um to the deck's 5625 um2 (MIM.g).
set generators {
    rppd      {{nx 1 guard 0 bar 0} {R2 R1}}
    cap_cmim  {{wmax 75 lmax 75} {top bottom}}
    mos       {{nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0} {D G S}}
}

# A pin is {terminal x y channel style}. A MIM's top plate leaves on the outer
# side, 1.8 um clear of the bottom plate, and its bottom plate leaves upwards
# from its edge on the inner side.
foreach {key device w l} $units {
    set kind [expr {[dict exists $generators $device] ? $device : "mos"}]
    lassign [dict get $generators $kind] extra unit_terminals($key)
    set unit_device($key) $kind
    cellname create scratch_$key
    load scratch_$key
    box values 0 0 0 0
    set unit_def($key) [instance list celldef [magic::gencell_create $device sg13g2 \
        [concat [list w $w l $l m 1] $extra doports 1]]]
    load $unit_def($key)
    select top cell
    set unit_box($key) [lmap value [box values] {nm $value}]
    set unit_pins($key) {}
    if {$kind eq "cap_cmim"} {
        lassign $unit_box($key) x1 y1 x2 y2
        set unit_pins($key) [list [list top [expr {$x2 + 1800}] [expr {$y2 - 1800}] up captop] \
            [list bottom -6000 [expr {$y2 - 300}] up plate]]
        continue
    }
    foreach terminal $unit_terminals($key) {
        findlabel $terminal
        lassign [lmap value [box values] {nm $value}] x y
        lappend unit_pins($key) [switch $terminal {
            G       {list G $x $y up gate}
            D - S   {list $terminal $x [expr {$y - ([nm $w] - 140) / 2}] down column}
            default {list $terminal $x $y [expr {$y > 0 ? "up" : "down"}] resistor}
        }]
    }
}

foreach {name key a b c} $devices {set netlist($name) [list $key $a $b $c]}

#---- Row placement -----------------------------------------------------------
# Units {key x}, pins {net x y channel style side} and the row's extent, in
# nm from the axis and the row's origin. A MIM left of the axis faces left.
proc place_row {kind tokens} {
    global netlist unit_box unit_pins unit_terminals unit_device
    set tie [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set items {}
    foreach token $tokens {
        lassign [split $token *] body count
        set names [lrepeat [expr {$count eq "" ? 1 : $count}] {*}[split $body +]]
        if {$token eq "dummy"} {
            set near [lindex $items end 0]
            if {$near eq ""} {set near [lindex $netlist([lindex [split [lindex $tokens 1] +*] 0]) 0]}
            lappend items [list $near $tie $tie $tie]
            continue
        }
        lassign $netlist([lindex $names 0]) key net last
        if {$unit_device($key) ne "rppd"} {
            lappend items {*}[lmap name $names {set netlist($name)}]
            continue
        }
        for {set i 1} {$i <= [llength $names]} {incr i} {
            set next [expr {$i == [llength $names] ? $last : "[string tolower $body]_$i"}]
            lappend items [list $key {*}[expr {$i % 2 ? [list $net $next] : [list $next $net]}]]
            set net $next
        }
    }

    set gap [expr {$kind eq "res" ? $::resistor_gap : $::unit_gap}]
    set width [expr {-$gap}]
    foreach item $items {
        lassign $unit_box([lindex $item 0]) x1 y1 x2
        incr width [expr {$x2 - $x1 + $gap}]
    }
    set left [expr {-[grid [expr {$width / 2.0}]]}]
    lassign [list $left 0 0 {} {}] x low high placed pins
    foreach item $items {
        set key [lindex $item 0]
        lassign $unit_box($key) x1 y1 x2 y2
        set origin [expr {$x - $x1}]
        set side [expr {$unit_device($key) eq "cap_cmim" \
            && 2 * ($x - $left) + $x2 - $x1 < $width ? -1 : 1}]
        lappend placed [list $key $origin]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        foreach pin $unit_pins($key) {
            lassign $pin terminal px py direction style
            set net [lindex $item [expr {1 + [lsearch $unit_terminals($key) $terminal]}]]
            lappend pins [list $net [expr {$origin + $side * $px}] $py $direction $style $side]
        }
        set x [expr {$x + ($x2 - $x1) + $gap}]
    }
    return [list $placed $pins $left [expr {$left + $width}] $low $high]
}

#---- Channels ----------------------------------------------------------------
# Tracks and outer edge of one channel, filled from the row outwards. The most
# sensitive pair comes first, its two sides either side of a supply track and
# one empty slot clear of the rest. The two sides of a pair with fixed trunks
# share one height where their tracks, run out to the trunks, keep a micron
# apart.
proc channel {pins direction swapped edge sign} {
    global pairs fixed_trunks
    foreach pin $pins {
        lassign $pin net x y channel
        if {$channel eq $direction} {
            lappend span($net) $x
        }
    }
    set nets [lsort [array names span]]
    set order {}
    foreach pair $pairs {
        lappend order {*}[lmap net [expr {$pair in $swapped ? [lreverse $pair] : $pair}] {
            expr {$net in $nets ? $net : [continue]}
        }]
    }
    set supply [lindex [lmap net $nets {expr {$net in {vdd vss} ? $net : [continue]}}] 0]
    set rest [lmap net $nets {
        expr {$net in [concat {*}$pairs] || $net eq $supply ? [continue] : $net}
    }]
    set first [lrange $order 0 1]
    if {$first in $pairs || [lreverse $first] in $pairs} {
        set more [concat [lrange $order 2 end] $rest]
        set order [list [lindex $first 0] {*}$supply [lindex $first 1]]
        lappend order {*}[expr {[llength $more] ? [list {} {*}$more] : {}}]
    } else {
        set order [concat $order $supply $rest]
    }

    set slots [lmap net $order {expr {$net eq "" ? {} : [list $net]}}]
    foreach pair $pairs {
        lassign $pair first second
        if {![info exists span($first)] || ![info exists span($second)] \
                || ![dict exists $fixed_trunks $first] || ![dict exists $fixed_trunks $second]} {
            continue
        }
        set a [lsort -integer [concat $span($first) [dict get $fixed_trunks $first]]]
        set b [lsort -integer [concat $span($second) [dict get $fixed_trunks $second]]]
        if {[lindex $a end] + 1000 > [lindex $b 0] && [lindex $b end] + 1000 > [lindex $a 0]} {
            continue
        }
        set heads [lmap slot $slots {lindex $slot 0}]
        set keep [lsearch -exact $heads $first]
        set drop [lsearch -exact $heads $second]
        lset slots $keep [concat [lindex $slots $keep] [lindex $slots $drop]]
        set slots [lreplace $slots $drop $drop]
    }

    # Links between the segments of a cut resistor share heights a micron apart
    set links [lmap net [lsearch -all -inline -regexp $order {^x\w+_\d+$}] {
        list [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)] $net}]
    set slots [lsearch -all -inline -not -regexp $slots {^x\w+_\d+$}]
    set lanes {}
    foreach link [lsort -integer -index 0 $links] {
        lassign $link low high net
        set lane [lsearch -exact [lmap lane $lanes {expr {[lindex $lane 0] + 1000 < $low}}] 1]
        if {$lane < 0} {set lane [llength $lanes]}
        lset lanes $lane [list $high {*}[lrange [lindex $lanes $lane] 1 end] $net]
    }
    lappend slots {*}[lmap lane $lanes {lrange $lane 1 end}]

    set tracks {}
    set height [expr {$edge + $sign * $::channel_edge}]
    foreach slot $slots {
        foreach net $slot {lappend tracks $direction,$net $height}
        incr height [expr {$sign * $::track_pitch}]
    }
    set last [expr {max(1, [llength $slots]) - 1}]
    return [list $tracks [expr {$edge + $sign * ($::channel_edge + $last * $::track_pitch \
        + $::track_width)}]]
}

# Guard ring of one row, as its own cell so that the top cell's pads never
# replace its tap contacts
proc guard {name kind x1 y1 x2 y2} {
    set extra [dict get {
        nmos {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0}
        pmos {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell
              guard_sub_surround 0.31}
    } $kind]
    cellname create ring_$name
    load ring_$name
    box values 0 0 0 0
    sg13g2::guard_ring [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}] \
        [dict merge $sg13g2::ruleset [list diff_width [expr {$::ring_band / 1000.0}]] $extra \
            {full_metal 1}]
    load opamp
    box values 0 0 0 0
    getcell ring_$name child 0 0 parent [um [expr {($x1 + $x2) / 2}]] \
        [um [expr {($y1 + $y2) / 2}]]
}

#---- Rows --------------------------------------------------------------------
cellname create opamp
load opamp

# Net -> tracks {x1 x2 y}; row extents {bottom top right}
array set net_tracks {}
lassign {{} {} 0} row_extent extblock y_cursor

foreach {name kind tokens} $rows {
    lassign [place_row $kind $tokens] placed pins left right low high
    set ring [expr {$kind in {nmos pmos}}]
    set outer [expr {$ring * ($ring_margin + $ring_band)}]
    if {$ring} {
        set half [expr {$ring_margin + $ring_band / 2}]
        set ring_box [list [expr {$left - $half}] [expr {$low - $half}] \
            [expr {$right + $half}] [expr {$high + $half}]]
        lappend pins [list [expr {$kind eq "nmos" ? "vss" : "vdd"}] {*}[lrange $ring_box 0 1] \
            down ring]
    }
    set swapped [expr {[dict exists $n_first $name] ? [dict get $n_first $name] : {}}]
    lassign [channel $pins down $swapped [expr {$low - $outer}] -1] tracks row_bottom
    lassign [channel $pins up $swapped [expr {$high + $outer}] 1] up_tracks row_top
    set tracks [dict merge $tracks $up_tracks]
    set origin [expr {$y_cursor - $row_bottom}]
    set y_cursor [expr {$origin + $row_top + $row_space}]
    lappend row_extent [list [expr {$origin + $row_bottom}] [expr {$origin + $row_top}] \
        [expr {$right + $ring_margin + $ring_band}]]

    # Units, and one EXTBlock over the resistors, 0.18 um beyond their heads
    lassign {} block_x block_y
    foreach unit $placed {
        lassign $unit key x
        box values 0 0 0 0
        getcell $unit_def($key) child 0 0 parent [um $x] [um $origin]
        if {$unit_device($key) eq "rppd"} {
            lassign $unit_box($key) x1 y1 x2 y2
            lappend block_x [expr {$x + $x1 - 180}] [expr {$x + $x2 + 180}]
            lappend block_y [expr {$origin + $y1 - 180}] [expr {$origin + $y2 + 180}]
        }
    }
    if {[llength $block_x]} {
        lappend extblock [list [tcl::mathfunc::min {*}$block_x] [tcl::mathfunc::min {*}$block_y] \
            [tcl::mathfunc::max {*}$block_x] [tcl::mathfunc::max {*}$block_y]]
    }

    if {$ring} {
        lassign $ring_box x1 y1 x2 y2
        guard $name $kind $x1 [incr y1 $origin] $x2 [incr y2 $origin]
        set grow [expr {($kind eq "pmos") * ($ring_band / 2 + $nwell_over)}]
        if {$grow} {rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] \
            [expr {$y2 + $grow}]}
    }

    # Stubs from each pin to its net's track
    array unset span
    foreach pin $pins {
        lassign $pin net x y direction style side
        incr y $origin
        set track [expr {[dict get $tracks $direction,$net] + $origin}]
        set start $y
        switch $style {
            gate {
                # Via above the poly contact, clear of the source and drain columns
                set start [expr {$y + 250}]
                bar metal1 $x [expr {$y - 80}] [expr {$start + $pad / 2}] $pad
                via via1 metal1 metal2 $x $start
            }
            column {
                # Pad hangs below the column to clear the gate pad of short devices
                set start [expr {$y - 20}]
                bar metal1 $x [expr {$y - 200}] [expr {$y + 160}] $pad
                via via1 metal1 metal2 $x $start
            }
            ring {via via1 metal1 metal2 $x $y}
            captop {
                # Top plate out through a TopMetal1 tab and TopVia1, away from the plate
                rect metal6 [expr {$x + $side * 800}] [expr {$y - 900}] \
                    [expr {$x - $side * 4400}] [expr {$y + 900}]
                square metal5 $x $y 900
                square via5 $x $y 620
            }
        }
        if {$style in {plate captop}} {
            set top [expr {$track + 600}]
            bar metal5 $x $start $top 500
            bar metal4 $x [expr {$track - $pad / 2}] [expr {$top + $pad / 2}] $pad
            via via4 metal4 metal5 $x $top
            square metal3 $x $track $pad
            square via3 $x $track 200
        } else {
            bar metal2 $x $start $track $stub_width
            via via2 metal2 metal3 $x $track
        }
        lappend span($direction,$net) $x
    }
    foreach key [array names span] {
        set xs [lsort -integer $span($key)]
        lappend net_tracks([lindex [split $key ,] 1]) [list [lindex $xs 0] [lindex $xs end] \
            [expr {[dict get $tracks $key] + $origin}]]
    }
}

#---- Trunks ------------------------------------------------------------------
# Every port, and every net that meets in more than one channel, gets a Metal4
# trunk. A trunk that is not fixed goes right of the rows and trunks that it
# passes, so that the two sides of a pair cross the same trunks.
proc track_heights {net} {
    lsort -integer [lmap track $::net_tracks($net) {lindex $track 2}]
}

set trunk_nets [lmap net [lsort [array names net_tracks]] {
    expr {[llength $net_tracks($net)] > 1 || $net in $ports ? $net : [continue]}
}]
lassign {} trunk_of placed_trunks
foreach net [concat [dict keys $fixed_trunks] $sensitive $trunk_nets] {
    if {$net ni $trunk_nets || [dict exists $trunk_of $net]} continue
    set ys [track_heights $net]
    set y1 [expr {[lindex $ys 0] - 1000}]
    set y2 [expr {max([lindex $ys end], [lindex $ys 0] + 1000) + 1000}]
    if {[dict exists $fixed_trunks $net]} {
        dict set trunk_of $net [dict get $fixed_trunks $net]
        lappend placed_trunks [list [dict get $trunk_of $net] $y1 $y2 1]
        continue
    }
    set x 0
    foreach extent $row_extent {
        lassign $extent bottom top right
        if {$bottom < $y2 && $top > $y1} {
            set x [expr {max($x, $right + 1500)}]
        }
    }
    foreach other $placed_trunks {
        lassign $other other_x other_y1 other_y2
        if {$other_y1 < $y2 && $other_y2 > $y1} {
            set x [expr {max($x, $other_x + 3 * $trunk_pitch)}]
        }
    }
    set x [expr {$trunk_pitch * int(ceil($x / double($trunk_pitch)))}]

    # Sensitive trunks keep three pitches apart, to cut differential coupling
    set quiet [expr {$net in $sensitive}]
    set clash 1
    while {$clash} {
        set clash 0
        foreach other $placed_trunks {
            lassign $other other_x other_y1 other_y2 other_quiet
            set distance [expr {($quiet && $other_quiet ? 3 : 1) * $trunk_pitch}]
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

set half [expr {$track_width / 2}]
foreach net [array names net_tracks] {
    set trunk [expr {[dict exists $trunk_of $net] ? [dict get $trunk_of $net] : ""}]
    foreach track $net_tracks($net) {
        lassign $track x1 x2 y
        if {$trunk ne ""} {
            set x1 [expr {min($x1, $trunk)}]
            set x2 [expr {max($x2, $trunk)}]
            square via3 $trunk $y 200
        }
        rect metal3 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] \
            [expr {$y + $half}]
    }
    if {$trunk ne ""} {
        set ys [track_heights $net]
        set y1 [expr {[lindex $ys 0] - $half}]
        bar metal4 $trunk $y1 [expr {max([lindex $ys end] + $half, $y1 + 1000)}] $trunk_width
    }

    # Port label on the trunk at its lowest track, numbered in the schematic's order
    if {$net in $ports} {
        set y [lindex $ys 0]
        box values [um [expr {$trunk - 100}]] [um [expr {$y - 100}]] \
            [um [expr {$trunk + 100}]] [um [expr {$y + 100}]]
        label $net c metal4
        select area label
        port make [expr {[lsearch $ports $net] + 1}]
        select clear
    }
}
foreach item $vias {
    lassign $item layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

#---- EXTBlock ----------------------------------------------------------------
# Magic's GDS output drops EXTBlock (111/0) around rppd, without which the
# resistors are no devices. The boxes go into a small GDS written here and
# read back read-only, so that Magic copies the layer through unchanged.
proc gds_record {type datatype {payload ""}} {
    append payload [string repeat "\0" [expr {[string length $payload] % 2}]]
    binary format SccA* [expr {4 + [string length $payload]}] $type $datatype $payload
}

set stamp [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
set gds [gds_record 0x00 0x02 [binary format S 600]]
append gds [gds_record 0x01 0x02 $stamp] [gds_record 0x02 0x06 EXTBLOCK]
# User unit 1e-3 um and database unit 1e-9 m, as GDS eight-byte reals
append gds [gds_record 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
append gds [gds_record 0x05 0x02 $stamp] [gds_record 0x06 0x06 opamp_extblock]
foreach rectangle $extblock {
    lassign $rectangle x1 y1 x2 y2
    append gds [gds_record 0x08 0x00] [gds_record 0x0D 0x02 [binary format S 111]] \
        [gds_record 0x0E 0x02 [binary format S 0]] \
        [gds_record 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] \
        [gds_record 0x11 0x00]
}
append gds [gds_record 0x07 0x00] [gds_record 0x04 0x00]
set channel [open $out/opamp_extblock.gds wb]
puts -nonewline $channel $gds
close $channel

gds readonly true
gds read $out/opamp_extblock.gds
gds readonly false
load opamp
box values 0 0 0 0
getcell opamp_extblock child 0 0 parent 0 0

#---- Output ------------------------------------------------------------------
select top cell
expand
gds write $out/opamp.gds
puts "opamp: wrote $out/opamp.gds"
quit -noprompt
