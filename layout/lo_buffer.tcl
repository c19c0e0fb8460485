# ============================================================================
# lo_buffer.tcl  three-inverter LO buffer, output on the right
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# stage  pmos_w  pmos_nf  nmos_w  nmos_nf    (finger width in um)
set stages {
    {1     2.0     2        1.0     2}
    {2     2.0     4        1.0     4}
    {3     2.33    6        2.0     4}
}
set gate_l      0.13    ;# every device
set stage_gap   1.3     ;# diffusion to diffusion between stages
set first_x     1.0     ;# left edge of the first stage diffusion

# Generator geometry for l = 0.13: finger pitch, strip and gate pad offsets
# from the diffusion edge, and the PMOS cell's n-well margin.
set pitch       0.51
set strip_x     0.05
set pad_x       0.275
set well_margin 0.31

# Rows: NMOS tops at nmos_top, PMOS bottoms one channel above. The
# channel holds the gate stubs, the input tab and the drain link.
set vss_y       0.30
set nmos_top    3.64
set pmos_bottom 4.64
set vdd_y       8.89
set link_y      [expr {$nmos_top + 0.5}]

drc off
cellname rename (UNNAMED) lo_buffer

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

proc diffusion_width {nf} {
    global pitch
    return [expr {($nf - 1) * $pitch + 0.81}]
}

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
# Even strips are sources, taken out to the rails on Metal2. Odd strips are
# drains, so NMOS and PMOS drains line up and meet across the channel.

set x $first_x
set stage_x {}
foreach stage $stages {
    lassign $stage index pmos_w pmos_nf nmos_w nmos_nf
    lappend stage_x $x
    set nmos_y [expr {$nmos_top - $nmos_w - 0.74}]

    box values ${x}um ${nmos_y}um ${x}um ${nmos_y}um
    magic::gencell sg13g2::sg13_lv_nmos nmos$index w $nmos_w l $gate_l \
        nf $nmos_nf guard 0 conn_gates 1 viagate 0
    set pmos_x [expr {$x - $well_margin}]
    box values ${pmos_x}um ${pmos_bottom}um ${pmos_x}um ${pmos_bottom}um
    magic::gencell sg13g2::sg13_lv_pmos pmos$index w $pmos_w l $gate_l \
        nf $pmos_nf guard 0 conn_gates 1 viagate 0

    # sources to the rails
    for {set k 0} {$k <= $pmos_nf} {incr k 2} {
        set left [expr {$x + $strip_x + $k * $pitch}]
        rect m2 $left [expr {$pmos_bottom + $pmos_w + 0.3}] [expr {$left + 0.2}] $vdd_y
    }
    for {set k 0} {$k <= $nmos_nf} {incr k 2} {
        set left [expr {$x + $strip_x + $k * $pitch}]
        rect m2 $left $vss_y [expr {$left + 0.2}] [expr {$nmos_y + 0.45}]
    }

    # drains across the channel, joined by the link
    for {set k 1} {$k < $nmos_nf} {incr k 2} {
        set left [expr {$x + $strip_x + $k * $pitch}]
        rect m2 $left [expr {$nmos_top - 0.45}] [expr {$left + 0.2}] [expr {$pmos_bottom + 0.45}]
    }
    set next_x [expr {$x + [diffusion_width $pmos_nf] + $stage_gap}]
    rect m2 [expr {$x + $strip_x + $pitch}] [expr {$link_y - 0.15}] \
        [expr {$next_x - 0.35}] [expr {$link_y + 0.15}]

    # gate stubs and input tab
    for {set j 0} {$j < $nmos_nf} {incr j} {
        set left [expr {$x + $pad_x + $j * $pitch}]
        rect m1 $left [expr {$nmos_top - 0.23}] [expr {$left + 0.26}] [expr {$pmos_bottom + 0.23}]
    }
    rect m1   [expr {$x - 0.7}] [expr {$link_y - 0.15}] [expr {$x + $pad_x + 0.2}] [expr {$link_y + 0.15}]
    rect via1 [expr {$x - 0.6}] [expr {$link_y - 0.1}] [expr {$x - 0.4}] [expr {$link_y + 0.1}]

    set x $next_x
}

# ----------------------------------------------------------------------------
# Last stage PMOS drains
# ----------------------------------------------------------------------------
# Only two of its three drain strips meet an NMOS drain, so a Metal3 bus
# over the PMOS row collects all three.

lassign [lindex $stages end] index pmos_w pmos_nf
set last_x [lindex $stage_x end]
set bus_y  [expr {$pmos_bottom + 0.37 + $pmos_w / 2.0}]
rect m3 [expr {$last_x + $strip_x + $pitch - 0.05}] [expr {$bus_y - 0.2}] \
    [expr {$last_x + $strip_x + ($pmos_nf - 1) * $pitch + 0.25}] [expr {$bus_y + 0.2}]
for {set k 1} {$k < $pmos_nf} {incr k 2} {
    set left [expr {$last_x + $strip_x + $k * $pitch}]
    rect via2 $left [expr {$bus_y - 0.1}] [expr {$left + 0.2}] [expr {$bus_y + 0.1}]
}

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------

set right [expr {$x - $stage_gap + $well_margin + 0.5}]
set left  [expr {$first_x - 1.3}]
# Taps sit in the lower half of each rail and the via row in the upper
# half, to keep Via1 off the tap contacts.
foreach {y contact implant} [list $vss_y psc psd $vdd_y nsc nsd] {
    rect $implant [expr {$left + 0.4}] [expr {$y - 0.27}] [expr {$right - 0.4}] [expr {$y + 0.03}]
    rect $contact [expr {$left + 0.47}] [expr {$y - 0.2}] [expr {$right - 0.47}] [expr {$y - 0.04}]
    rect m1   $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    rect via1 [expr {$left + 0.1}] [expr {$y + 0.02}] [expr {$right - 0.1}] [expr {$y + 0.22}]
    rect m2   $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
}
rect nwell $left [expr {$pmos_bottom + 0.06}] $right [expr {$vdd_y + 0.6}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

rect m2 $left [expr {$link_y - 0.15}] [expr {$first_x - 0.35}] [expr {$link_y + 0.15}]
rect m2 [expr {$x - 0.5}] [expr {$link_y - 0.15}] $right [expr {$link_y + 0.15}]

pin in  m2 $left [expr {$link_y - 0.15}] [expr {$left + 0.3}] [expr {$link_y + 0.15}]
pin out m2 [expr {$right - 0.3}] [expr {$link_y - 0.15}] $right [expr {$link_y + 0.15}]
pin vdd m2 $left [expr {$vdd_y - 0.25}] [expr {$left + 0.5}] [expr {$vdd_y + 0.25}]
pin vss m2 $left [expr {$vss_y - 0.25}] [expr {$left + 0.5}] [expr {$vss_y + 0.25}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write ../lo_buffer.gds
quit -noprompt
