# ---------------------------------------------------------------------------
# cml_div2.tcl : Magic layout of the CML quadrature divider
# ---------------------------------------------------------------------------

# Coordinates are in um. The master latch (I) lies left of x = 0 and the slave
# latch (Q) is its mirror image on the right. The shared tail array sits below
# the latches, then the clock coupling capacitors, then the two decoupling
# capacitors with the bias resistors beneath them.

set output build/layout
file mkdir $output

drc off
snap internal
load cml_div2 -silent
box 0 0 0 0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer y x1 x2 height} {
    rect $layer $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via1 {x y {height 0.26}} {
    centred m1 $x $y 0.26 [expr {$height + 0.06}]
    centred m2 $x $y 0.32 $height
    centred via1 $x $y 0.26 $height
}

proc via2 {x y} {
    centred m2 $x $y 0.37 0.28
    centred m3 $x $y 0.40 0.40
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.38 0.32
    centred m4 $x $y 0.40 0.40
    centred via3 $x $y 0.32 0.32
}

proc mcon_strip {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.09}] [expr {$y1 - 0.09}] [expr {$x2 + 0.09}] [expr {$y2 + 0.09}]
    rect mcon $x1 $y1 $x2 $y2
}

proc label_port {name layer x y index} {
    centred $layer $x $y 0.3 0.3
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# A generated device placed with its own origin at (x, y).
proc device {name generator x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::$generator ${name}_new {*}$args
    set def [instance list celldef ${name}_new]
    select cell ${name}_new
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

# P-tap guard ring on side centre lines, with local interconnect and metal 1
proc tap_ring {x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        hwire psd $y [expr {$x1 - 0.205}] [expr {$x2 + 0.205}] 0.41
        hwire li  $y [expr {$x1 - 0.165}] [expr {$x2 + 0.165}] 0.33
        hwire m1  $y [expr {$x1 - 0.175}] [expr {$x2 + 0.175}] 0.35
        hwire psc $y [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 0.17
        mcon_strip [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        vwire psd $x [expr {$y1 - 0.205}] [expr {$y2 + 0.205}] 0.41
        vwire li  $x [expr {$y1 - 0.165}] [expr {$y2 + 0.165}] 0.33
        vwire m1  $x [expr {$y1 - 0.175}] [expr {$y2 + 0.175}] 0.35
        vwire psc $x [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
        mcon_strip [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
    }
}

# ---------------------------------------------------------------------------
# Latch arrays
# ---------------------------------------------------------------------------

# Every m2 track is recorded as {side net y needs_via1}, so that the m3
# risers of each side can drop a via onto each track of their own net.
set tracks {}

proc track {side net y {metal1 0}} {
    global tracks
    lappend tracks [list $side $net $y $metal1]
}

set pitch       0.48
set gate_near   0.80
set gate_far    1.55
set ring_margin 2.20

# Fingers 2j and 2j+1 share drain contact 2j+1; even contacts are the common
# source. The generator alternates gate contacts below 0.26 um length, even
# fingers at the bottom and odd fingers at the top, so device A takes the
# near top track and the far bottom track and device B the other two.
proc pair_array {name x y w nf side pattern nets sd_offsets sd_height xlo xhi} {
    global pitch gate_near gate_far ring_margin

    device $name sky130_fd_pr__nfet_01v8_lvt $x $y [expr {$side > 0}] \
        w $w l 0.15 nf $nf guard 0
    set reach [expr {$nf / 2.0 * $pitch}]

    # dummies tied to vss
    foreach end {-1 1} {
        set xd [expr {$x + $end * ($reach + 0.78)}]
        device ${name}_dummy[expr {$end > 0}] sky130_fd_pr__nfet_01v8_lvt $xd $y 0 \
            w $w l 0.15 nf 1 guard 0
        foreach edge {-1 1} {
            rect m1 [expr {$xd - 0.335}] [expr {$y + $edge * ($w / 2.0 - 0.2)}] \
                [expr {$xd + 0.335}] [expr {$y + $edge * ($w / 2.0 + 0.39)}]
        }
        rect m1 [expr {$xd + $end * 0.105}] [expr {$y - $w / 2.0}] \
            [expr {$x + $end * ($reach + $ring_margin - 0.45)}] [expr {$y + $w / 2.0}]
    }
    tap_ring [expr {$x - $reach - $ring_margin + 0.45}] [expr {$y - $w / 2.0 - $ring_margin}] \
        [expr {$x + $reach + $ring_margin - 0.45}] [expr {$y + $w / 2.0 + $ring_margin}]

    # source and drain tracks
    foreach role {A B S} {
        set ty [expr {$y + [dict get $sd_offsets $role]}]
        hwire m2 $ty $xlo $xhi $sd_height
        track $side [dict get $nets $role D] $ty
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x - $side * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            set role S
        } else {
            set role [lindex $pattern [expr {($k - 1) / 2}]]
        }
        via1 $xc [expr {$y + [dict get $sd_offsets $role]}] $sd_height
    }

    # gate tracks and stubs
    set top_near    [expr {$y + $w / 2.0 + $gate_near}]
    set top_far     [expr {$y + $w / 2.0 + $gate_far}]
    set bottom_near [expr {$y - $w / 2.0 - $gate_near}]
    set bottom_far  [expr {$y - $w / 2.0 - $gate_far}]
    set gate_tracks [dict create \
        A [list $top_near $bottom_far] \
        B [list $top_far  $bottom_near]]
    foreach role {A B} {
        foreach ty [dict get $gate_tracks $role] {
            hwire m2 $ty $xlo $xhi 0.32
            track $side [dict get $nets $role G] $ty
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x - $side * ($k - ($nf - 1) / 2.0) * $pitch}]
        set role [lindex $pattern [expr {$k / 2}]]
        lassign [dict get $gate_tracks $role] ty_top ty_bottom
        if {$k % 2 == 1} {
            rect m1 [expr {$xg - 0.145}] [expr {$y + $w / 2.0 + 0.16}] \
                [expr {$xg + 0.145}] [expr {$ty_top + 0.16}]
            via1 $xg $ty_top
        } else {
            rect m1 [expr {$xg - 0.145}] [expr {$y - $w / 2.0 - 0.16}] \
                [expr {$xg + 0.145}] [expr {$ty_bottom - 0.16}]
            via1 $xg $ty_bottom
        }
    }
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

set latch_x  6.20
set tail_y   0.00
set clock_y  6.75
set track_y  15.15
set hold_y   25.55
set load_y   33.70
set bar_ys   {21.45 20.90 20.35 19.80}
set top_y    39.20
set mim_y    -10.75
set bias_y   -24.15
set decap_y  -25.35
set bus_y    -33.15
set vss_y    -36.05
set via2_y   -13.45
set via3_y   -12.65
set edge_x   22.60

set wide4 {A 1.25 S 0.0 B -1.25}

# Net roles of each latch. Both clock arrays put ck_p on the outer finger
# pairs, so the slave clock array swaps its drains against the master's.
set latches {
    -1 {
        hold  {A {D i_n G i_p} B {D i_p G i_n} S {D mhld}}
        track {A {D i_n G q_n} B {D i_p G q_p} S {D mtrk}}
        clock {A {D mtrk G ck_p} B {D mhld G ck_n} S {D mtail}}
        loads {i_n i_p}
        risers {i_n -1.6 i_p 1.6 q_n -0.8 q_p 0.8 mtrk -2.4 mhld 3.2 mtail 0.0 ck_p -0.8 ck_n 0.8}
    }
    1 {
        hold  {A {D q_n G q_p} B {D q_p G q_n} S {D shld}}
        track {A {D q_n G i_p} B {D q_p G i_n} S {D strk}}
        clock {A {D shld G ck_p} B {D strk G ck_n} S {D stail}}
        loads {q_n q_p}
        risers {q_n -1.6 q_p 1.6 i_p -0.8 i_n 0.8 strk -2.4 shld 3.2 stail 0.0 ck_p -0.8 ck_n 0.8}
    }
}

# ---------------------------------------------------------------------------
# Cross-coupling bars and the shared tail array
# ---------------------------------------------------------------------------

# All four bars span the same width, so each output carries the same bar
# whichever riser it joins. I and Q bars alternate, so that no bar runs
# beside its own complement.
foreach y $bar_ys net {q_n i_n q_p i_p} {
    hwire m2 $y -8.0 8.0 0.32
    track -1 $net $y
    track 1 $net $y
}

# Each tail unit is two 3 um fingers on one drain contact, as is the diode.
# The units of both latches alternate M S M S along two rows, mirrored about
# the centre line. The upper row holds the mirror diode R in its middle, the
# lower row ends its two halves on S. Sources and the end dummies go to vss.
set tail_units 20
set tail_pitch 0.79
set row_units  [expr {$tail_units / 2}]
set tail_ring  [expr {(2 * $row_units + 2) * $tail_pitch + 0.75}]
set row_b_y    [expr {$tail_y - 4.65}]

proc tail_row {name y units with_ref} {
    global tail_pitch tail_ring
    set drains  [expr {$with_ref ? 2 * $units + 1 : 2 * $units}]
    set fingers [expr {2 * $drains + 2}]
    set centre  [expr {$fingers / 2.0}]
    set edge    [expr {$centre * $tail_pitch}]
    set reach   [expr {($drains - 1) * $tail_pitch + 0.3}]

    device $name sky130_fd_pr__nfet_01v8_lvt 0 [expr {$y + 0.155}] 0 \
        w 3 l 0.5 nf $fingers guard 0 topc 1 botc 0
    tap_ring -$tail_ring [expr {$y - 2.1}] $tail_ring [expr {$y + 2.55}]
    hwire m2 [expr {$y + 0.55}] -$reach $reach 0.5
    hwire m2 [expr {$y - 0.55}] -$reach $reach 0.5
    track -1 mtail [expr {$y + 0.55}]
    track 1 stail [expr {$y - 0.55}]

    # sources and the outer dummy contacts
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $fingers} {
            vwire m1 [expr {($k - $centre) * $tail_pitch}] [expr {$y - 2.1}] [expr {$y - 1.45}] 0.23
        }
    }

    # drains, M on the upper track and S on the lower
    for {set j 0} {$j < $drains} {incr j} {
        set xc [expr {(2 * $j + 2 - $centre) * $tail_pitch}]
        set from_end [expr {min($j, $drains - 1 - $j)}]
        if {$with_ref && $j == $units} {
            vwire m1 $xc [expr {$y + 1.45}] [expr {$y + 1.7}] 0.23
        } elseif {$from_end % 2 == 0} {
            via1 $xc [expr {$y + 0.55}] 0.5
        } else {
            via1 $xc [expr {$y - 0.55}] 0.5
        }
    }

    # nref gate bar, end dummies' gates to the ring
    set bar_end  [expr {$edge - 0.955}]
    set stub_end [expr {$edge - 0.625}]
    rect m1 -$bar_end [expr {$y + 1.66}] $bar_end [expr {$y + 2.2}]
    rect m1 -$tail_ring [expr {$y + 1.66}] -$stub_end [expr {$y + 1.89}]
    rect m1 $stub_end [expr {$y + 1.66}] $tail_ring [expr {$y + 1.89}]
}

tail_row tail_a $tail_y $row_units 1
tail_row tail_b $row_b_y $row_units 0

# ---------------------------------------------------------------------------
# Latches
# ---------------------------------------------------------------------------

foreach {side roles} $latches {
    set x [expr {$side * $latch_x}]
    set tag [expr {$side < 0 ? "i" : "q"}]

    # hold pair, track pair and clock pair
    pair_array ${tag}_hold $x $hold_y 4 8 $side {A B B A} \
        [dict get $roles hold] $wide4 0.5 [expr {$x - 3.4}] [expr {$x + 3.4}]
    pair_array ${tag}_track $x $track_y 4 8 $side {A B B A} \
        [dict get $roles track] $wide4 0.5 [expr {$x - 3.4}] [expr {$x + 3.4}]
    pair_array ${tag}_clock $x $clock_y 4 8 $side {A B B A} \
        [dict get $roles clock] $wide4 0.5 [expr {$x - 3.4}] [expr {$x + 3.4}]

    # hold ring to track ring across the bars
    foreach offset {-3.67 3.67} {
        vwire m1 [expr {$x + $offset}] [expr {$track_y + 4.2}] [expr {$hold_y - 4.2}] 0.35
    }

    # load resistors, the outer one on the negative output
    device ${tag}_loads sky130_fd_pr__res_high_po_2p85 $x $load_y 0 \
        w 2.85 l 1.4 nx 2 viagb 100
    rect m1 [expr {$x - 3.2}] [expr {$hold_y + 4.2}] [expr {$x + 3.2}] [expr {$load_y - 3.345}]
    foreach offset {-1.665 1.665} net [dict get $roles loads] {
        set xr [expr {$x - $side * $offset}]
        rect m1 [expr {$xr - 1.405}] [expr {$load_y + 2.55}] [expr {$xr + 1.405}] 37.7
        track $side $net [expr {$load_y - 1.70}] 1
    }

    # m3 risers, one a net
    foreach {net offset} [dict get $roles risers] {
        set xr [expr {$x - $side * $offset}]
        set ys {}
        foreach entry $tracks {
            lassign $entry track_side track_net ty metal1
            if {$track_side != $side || $track_net ne $net} continue
            if {$metal1} {
                via1 $xr $ty
            }
            via2 $xr $ty
            lappend ys $ty
        }
        if {$net in [dict get $roles loads]} {
            lappend ys $top_y
        }
        set ys [lsort -real $ys]
        vwire m3 $xr [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
    }
}

# vdd rail over the load resistors
hwire m1 38.1 -10.0 10.0 1.0

# ---------------------------------------------------------------------------
# Clock feed
# ---------------------------------------------------------------------------

# Each trunk turns onto the centre line before it joins its bottom gate
# track, so both latches see the same wire from either coupling capacitor.
set feed_p [expr {$clock_y - 2.0 - $gate_far}]
set feed_n [expr {$clock_y - 2.0 - $gate_near}]
hwire m2 $feed_p -3.6 3.6 0.32
hwire m2 $feed_n -3.6 3.6 0.32
vwire m3 -0.75 [expr {$mim_y + 3.0}] [expr {$feed_p + 0.2}] 0.4
rect m3 -0.95 [expr {$feed_p - 0.2}] 0.2 [expr {$feed_p + 0.2}]
via2 0 $feed_p
vwire m3 0.75 [expr {$mim_y + 3.0}] [expr {$feed_n + 0.2}] 0.4
rect m3 -0.2 [expr {$feed_n - 0.2}] 0.95 [expr {$feed_n + 0.2}]
via2 0 $feed_n

# coupling capacitors, bottom plate to the latch side
device cck_p sky130_fd_pr__cap_mim_m3_1 -4.43 $mim_y 0 w 6 l 6
device cck_n sky130_fd_pr__cap_mim_m3_1 4.43 $mim_y 1 w 6 l 6
rect m4 -$edge_x [expr {$mim_y - 1.0}] -7.0 [expr {$mim_y + 1.0}]
rect m4 7.0 [expr {$mim_y - 1.0}] $edge_x [expr {$mim_y + 1.0}]

# ---------------------------------------------------------------------------
# Bias resistors under the decoupling capacitors
# ---------------------------------------------------------------------------

# The clock gate resistors are folded into two 9.5 um segments in series.
# Only m1 and m2 run under the capacitors, and every m3 piece stands 1.2 um
# clear of a bottom plate (capm.2b).
set pad_top    [expr {$bias_y + 5.75}]
set pad_bottom [expr {$bias_y - 5.75}]
hwire m2 $bus_y -$edge_x 15.3 0.5
foreach side {-1 1} net {ck_p ck_n} {
    set x [expr {$side * 10.3}]
    device r$net sky130_fd_pr__res_high_po_0p35 $x $bias_y 0 \
        w 0.35 l 9.5 nx 2 viagb 100
    rect m1 [expr {$x - 0.54}] [expr {$bias_y - 6.8}] [expr {$x + 0.54}] [expr {$bias_y - 4.695}]
    set outer [expr {$x + $side * 0.415}]
    set inner [expr {$x - $side * 0.415}]
    via1 $outer $pad_top
    vwire m2 $outer [expr {$bus_y - 0.25}] [expr {$pad_top + 0.13}] 0.32
    rect m3 $inner [expr {$mim_y - 0.25}] [expr {$side * 8.2}] [expr {$mim_y + 0.25}]
    via2 $inner $mim_y
    vwire m2 $inner [expr {$pad_top - 0.13}] $mim_y 0.32
    via1 $inner $pad_top
}

# nref from the mirror gate bar to rb and to its decoupling capacitor
set rb_top    [expr {$bias_y + 6.0}]
set rb_bottom [expr {$bias_y - 6.0}]
device rb sky130_fd_pr__res_high_po_0p69 15.0 $bias_y 0 w 0.69 l 10 viagb 100
via1 15.0 $rb_bottom
vwire m2 15.0 [expr {$bus_y - 0.25}] [expr {$rb_bottom + 0.13}] 0.32
via1 15.0 $rb_top
vwire m2 15.0 [expr {$rb_top - 0.13}] $via2_y 0.32
via2 15.0 $via2_y
vwire m3 15.0 [expr {$via2_y - 0.2}] [expr {$tail_y + 2.13}] 0.4
foreach y [list $tail_y $row_b_y] {
    via2 15.0 [expr {$y + 1.93}]
    via1 15.0 [expr {$y + 1.93}]
}

# ---------------------------------------------------------------------------
# Decoupling capacitors
# ---------------------------------------------------------------------------

device cnb sky130_fd_pr__cap_mim_m3_1 -11.5 $decap_y 0 w 20 l 20
device cnr sky130_fd_pr__cap_mim_m3_1 11.5 $decap_y 1 w 20 l 20
foreach x {-15.0 15.0} {
    rect m4 [expr {$x - 0.3}] [expr {$decap_y + 9.5}] [expr {$x + 0.3}] [expr {$via3_y + 0.2}]
    via3 $x $via3_y
    vwire m3 $x $via2_y $via3_y 0.4
}
via2 -15.0 $via2_y
vwire m2 -15.0 [expr {$bus_y - 0.25}] $via2_y 0.32

# ---------------------------------------------------------------------------
# vss
# ---------------------------------------------------------------------------

hwire m1 $vss_y [expr {-$tail_ring - 0.25}] [expr {$tail_ring + 0.25}] 0.6
foreach x [list -$tail_ring $tail_ring] {
    vwire m1 $x $vss_y [expr {$row_b_y - 2.1}] 0.5
}
foreach x {-10.3 10.3} {
    rect m1 [expr {$x - 0.8}] $vss_y [expr {$x + 0.8}] [expr {$bias_y - 7.35}]
}
rect m1 14.2 $vss_y 15.8 [expr {$bias_y - 7.6}]
foreach x {-17.0 -6.0 6.0 17.0} {
    rect m3 [expr {$x - 0.3}] [expr {$decap_y - 10.1}] [expr {$x + 0.3}] [expr {$vss_y - 0.3}]
    via2 $x $vss_y
    via1 $x $vss_y
}

# ---------------------------------------------------------------------------
# Ports, in the order of the schematic
# ---------------------------------------------------------------------------

label_port vdd   m1 0.0 38.1 1
label_port vss   m1 0.0 $vss_y 2
label_port nbias m2 [expr {0.3 - $edge_x}] $bus_y 3
label_port clk_p m4 [expr {0.3 - $edge_x}] $mim_y 4
label_port clk_n m4 [expr {$edge_x - 0.3}] $mim_y 5
label_port i_p   m3 -4.6 [expr {$top_y - 0.2}] 6
label_port i_n   m3 -7.8 [expr {$top_y - 0.2}] 7
label_port q_p   m3 4.6 [expr {$top_y - 0.2}] 8
label_port q_n   m3 7.8 [expr {$top_y - 0.2}] 9

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
cd $output
cellname delete (UNNAMED)
writeall force
gds write cml_div2.gds
quit -noprompt
