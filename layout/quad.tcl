# ============================================================================
# quad.tcl  switching quad, two interleaved rows
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
set finger_w    2       ;# switch finger width
set finger_l    0.13    ;# switch length
set fingers     32      ;# fingers per row, 8 of each switch
set row_pitch   3.6     ;# row B at 0, row T above

# Generator geometry for these sizes: finger pitch, x of the first
# source-drain strip and of the first gate pad, and the row width. The
# gate pad heights in the row proc (0.07 and 2.51) follow from it too.
set pitch       0.51
set strip_x     0.05
set pad_x       0.275
set row_width   [expr {($fingers - 1) * $pitch + 0.81}]

# Strip k of a row carries net (k + shift) mod 4, so the diffusions run
# in_p out_p in_n out_n, the gates alternate lo_p lo_n, and every switch
# gets 8 fingers in each row.
set strip_nets  {in_p out_p in_n out_n}

# Metal3 bus centres in the row
set bus_y       [dict create in_p 2.14 out_p 1.62 out_n 1.10 in_n 0.58]

drc off
cellname rename (UNNAMED) quad

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ----------------------------------------------------------------------------
# One row: device, source-drain buses, gate bars
# ----------------------------------------------------------------------------
# Each gate bar runs beside the input bus at its edge of the row (in_p at
# the top, in_n at the bottom). Row B takes lo_p at the top and lo_n at the
# bottom, and row T the other way about, so each LO line lies beside in_p
# in one row and beside in_n in the other. A bar beside one input only
# couples the LO into the Cc nodes differentially, and the quad mixes it
# to an offset at the IF.

proc row {name y0 shift flip} {
    global finger_w finger_l fingers pitch strip_x pad_x row_width
    global strip_nets bus_y

    box values 0um ${y0}um 0um ${y0}um
    magic::gencell sg13g2::sg13_lv_nmos $name w $finger_w l $finger_l \
        nf $fingers guard 0 conn_gates 0 viagate 0

    dict for {net y} $bus_y {
        rect m3 0 [expr {$y0 + $y - 0.15}] $row_width [expr {$y0 + $y + 0.15}]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set y [dict get $bus_y [lindex $strip_nets [expr {($k + $shift) % 4}]]]
        set x [expr {$strip_x + $k * $pitch}]
        rect via2 $x [expr {$y0 + $y - 0.1}] [expr {$x + 0.2}] [expr {$y0 + $y + 0.1}]
    }

    for {set j 0} {$j < $fingers} {incr j} {
        set x [expr {$pad_x + $j * $pitch}]
        rect m1 $x [expr {$y0 + 2.51}] [expr {$x + 0.26}] [expr {$y0 + 2.89}]
        rect m1 $x [expr {$y0 - 0.15}] [expr {$x + 0.26}] [expr {$y0 + 0.23}]
        if {($j + $flip) % 2 == 0} {
            rect via1 [expr {$x + 0.03}] [expr {$y0 + 2.62}] [expr {$x + 0.23}] [expr {$y0 + 2.82}]
        } else {
            rect via1 [expr {$x + 0.03}] [expr {$y0 - 0.08}] [expr {$x + 0.23}] [expr {$y0 + 0.12}]
        }
    }

    # lo_p bars reach the strap at the left edge, lo_n bars the one at the
    # right edge
    set last_even [expr {$pad_x + ($fingers - 2) * $pitch + 0.32}]
    set first_odd [expr {$pad_x + $pitch - 0.06}]
    set lo_p_bar [list -1.4 $last_even]
    set lo_n_bar [list $first_odd [expr {$row_width + 1.4}]]
    if {$flip} {
        set top_bar $lo_n_bar
        set bottom_bar $lo_p_bar
    } else {
        set top_bar $lo_p_bar
        set bottom_bar $lo_n_bar
    }
    rect m2 [lindex $top_bar 0] [expr {$y0 + 2.58}] [lindex $top_bar 1] [expr {$y0 + 2.96}]
    rect m2 [lindex $bottom_bar 0] [expr {$y0 - 0.22}] [lindex $bottom_bar 1] [expr {$y0 + 0.16}]
}

row row_b 0 2 0
row row_t $row_pitch 0 1

# ----------------------------------------------------------------------------
# LO straps
# ----------------------------------------------------------------------------

# lo_p joins the two middle bars, lo_n the bottom bar of row B and the top
# bar of row T.
set top [expr {$row_pitch + 2.96}]
rect m2 -1.4 2.58 -0.9 [expr {$row_pitch + 0.16}]
rect m2 [expr {$row_width + 0.9}] -0.22 [expr {$row_width + 1.4}] $top

# ----------------------------------------------------------------------------
# Source-drain straps, one per net at each end
# ----------------------------------------------------------------------------

set strap_x [dict create in_p 0.3 out_p 1.3 in_n 2.3 out_n 3.3]
dict for {net x} $strap_x {
    set far [expr {$row_width - $x - 0.5}]
    foreach left [list $x $far] {
        rect m4 $left 0.43 [expr {$left + 0.5}] [expr {$row_pitch + 2.29}]
        foreach y0 [list 0 $row_pitch] {
            set y [expr {$y0 + [dict get $bus_y $net]}]
            rect via3 $left [expr {$y - 0.1}] [expr {$left + 0.5}] [expr {$y + 0.1}]
        }
    }
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

box values -2.0um -0.8um [expr {$row_width + 1.8}]um [expr {$row_pitch + 3.45}]um
sg13g2::subconn_guard_draw

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set mid [expr {$row_pitch / 2.0}]
pin in_p  m4 0.3 $mid 0.8 [expr {$mid + 0.5}]
pin in_n  m4 2.3 $mid 2.8 [expr {$mid + 0.5}]
set right [expr {$row_width - 0.3}]
pin out_p m4 [expr {$right - 1.5}] $mid [expr {$right - 1.0}] [expr {$mid + 0.5}]
pin out_n m4 [expr {$right - 3.5}] $mid [expr {$right - 3.0}] [expr {$mid + 0.5}]
pin lo_p  m2 -1.4 3.0 -0.9 3.3
pin lo_n  m2 [expr {$row_width + 0.9}] 3.0 [expr {$row_width + 1.4}] 3.3
pin vss   m1 4.0 -0.88 6.0 -0.72

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write ../quad.gds
quit -noprompt
