# ============================================================================
# tia_opamp.tcl  layout of the TIA two-stage Miller op-amp
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Finger width and count of each generated device. Every device has the
# schematic's finger width and count. No finger is wider than 10 um, the
# kit's model range, since the model loses current on wider fingers.
#                  type  w      l     nf
set unit(input)   {pmos  10     1     4}    ;# input pair unit, 30 per device
set unit(tail)    {pmos  5.5    1     22}   ;# each half of Mtail
set unit(diode)   {pmos  5.5    1     1}    ;# Mtail end dummies
set unit(pullup)  {pmos  5      0.5   54}   ;# Mpullup_p with Mpullup_n
set unit(sink)    {nmos  4      2     24}   ;# Msink_p, Msink_n, Msink_reference
set unit(load)    {nmos  10     2     16}   ;# Mload_p with Mload_n
set unit(driver)  {nmos  10     2     12}   ;# Mdriver_p or Mdriver_n

#                  w      l
set sense_size    {0.5    38}               ;# Rsense_p, Rsense_n
set zero_size     {1      8}                ;# Rzero_p, Rzero_n
set miller_size   {50     50}               ;# Cmiller_p, Cmiller_n
set bypass_size   {18     18}               ;# Cbypass_p, Cbypass_n

# Drain strips of the shared diffusions, left to right. P and N are the two
# halves of a pair, R the sink reference diode. The end strips of the sinks
# and pull-ups each drain one finger, so P and N take one end each, which
# gives each pull-up its odd count of 27 fingers.
set sink_drains   {P N P N P N R P N P N P N}
set load_drains   {P N N P P N N P}
set pullup_drains [list P {*}[lrepeat 6 N N P P] N P N]

# Input pair rows, bottom first. A is Minput_p, B is Minput_n. Each pair of
# rows holds ten units of each device on one centroid.
set input_rows {
    {A B B A A B B A A B}
    {B A A B B A A B B A}
    {A B B A A B B A A B}
    {B A A B B A A B B A}
    {A B B A A B B A A B}
    {B A A B B A A B B A}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# NMOS row over the substrate tie, a channel of horizontal metal2 tracks,
# the vdd well with Mtail and the pull-ups, then the input pair in its own
# well. Metal3 trunks run up on the left (inputs) and right (first-stage
# and second-stage outputs). The capacitors and resistors sit on the right.

set left          -6.5
set rail_top       1.0
set track(low)    {1.6 2.2}
set track(high)   {2.7 3.3}
set y_nmos         4.2

set channel(ib_n)      {15.4 16.0}
set channel(load_gate) {16.5 17.1}
set channel(mid_p)     {17.6 18.2}
set channel(mid_n)     {18.7 19.3}
set channel(out_p)     {19.8 20.4}
set channel(out_n)     {20.9 21.5}

set vdd_rail      {23.0 24.0}
set y_pmos         25.5
set y_rows        {37.5 50.9 66.8 80.2 96.1 109.5}
set middle_ties   {64.1 93.4}

set trunk(in_p)   {-5.6 -4.8}
set trunk(in_n)   {-4.0 -3.2}
set trunk(tail)   {{12.0 13.0} {30.0 31.0}}

load tia_opamp
units microns
drc off

# The first generator call fails unless the box has been drawn once.
box 0 0 0 0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc lo {band} {return [lindex $band 0]}
proc hi {band} {return [lindex $band 1]}
proc mid {band} {return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]}

# Cut of a 0.2 um via centred on x and y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 or via3 over the crossing of a vertical and a horizontal band
proc cross {layer vertical horizontal} {
    rect $layer [expr {[lo $vertical] + 0.1}] [expr {[lo $horizontal] + 0.1}] \
        [expr {[hi $vertical] - 0.1}] [expr {[hi $horizontal] - 0.1}]
}

proc hband {layer x1 x2 band} {rect $layer $x1 [lo $band] $x2 [hi $band]}
proc vband {layer band y1 y2} {rect $layer [lo $band] $y1 [hi $band] $y2}

# Horizontal track under every vertical band given
proc span {layer track args} {
    set edges {}
    foreach band $args {lappend edges {*}$band}
    hband $layer [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges] $track
}

# Tie of 1 um active with contacts under metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# Places a device with its first source/drain strip centred on x and the
# bottom of its active area on y. Returns the strip centres. The offsets
# run from the generated cell's corner to that strip and that edge.
proc place {name kind x y {nf ""}} {
    global unit
    lassign $unit($kind) type w l unit_nf
    if {$nf eq ""} {set nf $unit_nf}
    if {$type eq "pmos"} {
        box position [expr {$x - 0.46}]um [expr {$y - 0.31}]um
    } else {
        box position [expr {$x - 0.15}]um [expr {$y - 0.18}]um
    }
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + $i * ($l + 0.38)}]
    }
    return $strips
}

# Right edge of the active area of a device placed by place
proc active_right {kind x {nf ""}} {
    global unit
    lassign $unit($kind) type w l unit_nf
    if {$nf eq ""} {set nf $unit_nf}
    return [expr {$x + $nf * ($l + 0.38) + 0.15}]
}

proc width_of {kind} {return [lindex $::unit($kind) 1]}
proc pitch_of {kind} {return [expr {[lindex $::unit($kind) 2] + 0.38}]}

# Gate strip of a device whose active area spans y to y + w
proc gate_y {y w} {
    return [list [expr {$y + $w + 0.14}] [expr {$y + $w + 0.30}]]
}

# Metal1 from a gate strip up to a metal2 track, with its via
proc gate_stub {x y w track} {
    rect m1 [expr {$x - 0.13}] [lo [gate_y $y $w]] [expr {$x + 0.13}] [hi $track]
    cut via1 $x [mid $track]
}

# Joins a drain strip to the gate strip of its own device
proc diode {x y w} {
    rect m1 [expr {$x - 0.13}] [expr {$y + $w - 0.3}] [expr {$x + 0.13}] [hi [gate_y $y $w]]
}

# Shorts a dummy's gate strip to its source and drain strips
proc short_dummy {strips y w} {
    rect m1 [expr {[lindex $strips 0] - 0.13}] [expr {$y + $w - 0.3}] \
        [expr {[lindex $strips end] + 0.13}] [expr {$y + $w + 0.30}]
}

# Metal1 down a strip to a metal2 track below the device, with its via
proc strip_down {x y track} {
    rect m1 [expr {$x - 0.13}] [lo $track] [expr {$x + 0.13}] [expr {$y + 0.2}]
    cut via1 $x [mid $track]
}

# Metal1 down a strip to a rail whose top is at rail_top
proc strip_rail {x y rail_top} {
    rect m1 [expr {$x - 0.13}] [expr {$rail_top - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

# Via1 cuts along a strip under a metal2 bus
proc bus_via {x bus} {
    rect via1 [expr {$x - 0.1}] [expr {[lo $bus] + 0.2}] [expr {$x + 0.1}] [expr {[hi $bus] - 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ----------------------------------------------------------------------------
# vdd well: Mreference with Mtail, pull-ups
# ----------------------------------------------------------------------------
# Mreference sits between the two halves of Mtail. Sources go down to the
# well tie in metal1, drains to metal2 buses over the fingers.

set w_tail     [width_of tail]
set w_pullup   [width_of pullup]
set tail_bus   [list [expr {$y_pmos + 1.5}] [expr {$y_pmos + 4.0}]]
set ib_p_track [list [expr {$y_pmos + $w_tail + 1.0}] [expr {$y_pmos + $w_tail + 1.6}]]

set x 1.0
set dummy [place tail_dummy_left diode $x $y_pmos]
short_dummy $dummy $y_pmos $w_tail
foreach s $dummy {strip_rail $s $y_pmos [hi $vdd_rail]}

set x [expr {[active_right diode $x] + 1.15}]
set strips [place tail_left tail $x $y_pmos]
set k 0
foreach s $strips {
    if {$k % 2} {bus_via $s $tail_bus} else {strip_rail $s $y_pmos [hi $vdd_rail]}
    incr k
}
set tail_first [lindex $strips 0]

set x [expr {[active_right tail $x] + 1.15}]
set strips [place reference diode $x $y_pmos 2]
foreach k {0 2} {strip_rail [lindex $strips $k] $y_pmos [hi $vdd_rail]}
diode [lindex $strips 1] $y_pmos $w_tail
set reference_x [lindex $strips 0]

set x [expr {[active_right diode $x 2] + 1.15}]
set strips [place tail_right tail $x $y_pmos]
set k 0
foreach s $strips {
    if {$k % 2} {bus_via $s $tail_bus} else {strip_rail $s $y_pmos [hi $vdd_rail]}
    incr k
}
set tail_last [lindex $strips end]

set x [expr {[active_right tail $x] + 1.15}]
set dummy [place tail_dummy_right diode $x $y_pmos]
short_dummy $dummy $y_pmos $w_tail
foreach s $dummy {strip_rail $s $y_pmos [hi $vdd_rail]}
set tail_end [active_right diode $x]

# Gates of both halves and the diode joined in metal1, taken up to ib_p
set g [gate_y $y_pmos $w_tail]
rect m1 [expr {$tail_first - 0.13}] [lo $g] [expr {$tail_last + 0.13}] [hi $g]
foreach s [list [expr {$tail_first + 0.69}] [expr {$reference_x + 0.69}] [expr {$tail_last - 0.69}]] {
    gate_stub $s $y_pmos $w_tail $ib_p_track
}
hband m2 $left [expr {$tail_last + 0.3}] $ib_p_track
hband m2 [expr {$tail_first - 0.3}] [expr {$tail_last + 0.3}] $tail_bus

# Pull-ups, one diffusion, even strips drains
set out_bus(p)  [list [expr {$y_pmos + 0.5}] [expr {$y_pmos + 2.0}]]
set out_bus(n)  [list [expr {$y_pmos + 2.8}] [expr {$y_pmos + 4.3}]]
set cmc_track   [list [expr {$y_pmos + $w_pullup + 1.0}] [expr {$y_pmos + $w_pullup + 1.6}]]

set x [expr {$tail_end + 4.5}]
set strips [place pullups pullup $x $y_pmos]
set k 0
foreach s $strips {
    if {$k % 2} {
        strip_rail $s $y_pmos [hi $vdd_rail]
    } else {
        bus_via $s $out_bus([string tolower [lindex $pullup_drains [expr {$k / 2}]]])
    }
    incr k
}
set pullup_first [lindex $strips 0]
set pullup_last  [lindex $strips end]
set pullup_end   [active_right pullup $x]
set pullup_nf    [lindex $unit(pullup) 3]
foreach k [list 1 [expr {$pullup_nf / 2}] [expr {$pullup_nf - 3}]] {
    gate_stub [expr {[lindex $strips $k] + [pitch_of pullup] / 2.0}] $y_pmos $w_pullup $cmc_track
}
hband m2 [expr {$pullup_first - 0.3}] [expr {$pullup_last + 4.0}] $cmc_track

# Well and its tie
set vdd_well_right [expr {$pullup_end + 2.0}]
set vdd_well_top   [expr {$y_pmos + max($w_tail, $w_pullup) + 0.8}]
rect nwell -0.5 [expr {[lo $vdd_rail] - 0.5}] $vdd_well_right $vdd_well_top
tie nsd nsc 0.0 [lo $vdd_rail] [expr {$vdd_well_right - 0.5}] [hi $vdd_rail]
rect m2 0.0 [lo $vdd_rail] [expr {$vdd_well_right - 0.5}] [hi $vdd_rail]
rect via1 0.2 [expr {[mid $vdd_rail] - 0.1}] [expr {$vdd_well_right - 0.7}] [expr {[mid $vdd_rail] + 0.1}]

# ----------------------------------------------------------------------------
# Input pair, tail well
# ----------------------------------------------------------------------------
# Six rows of ten units between dummies. Well ties run round the array and
# between each pair of rows, so every finger is within reach.

set w_input     [width_of input]
set input_pitch [pitch_of input]
set ring_bottom [expr {[lindex $y_rows 0] - 2.5}]
set ring_top    [expr {[lindex $y_rows end] + $w_input + 3.5}]
set drain_net(A) mid_p
set drain_net(B) mid_n
set gate_net(A)  in_p
set gate_net(B)  in_n

set index 0
foreach row $input_rows y $y_rows {
    set bus(tail)  [list [expr {$y + 1.0}] [expr {$y + 2.8}]]
    set bus(mid_p) [list [expr {$y + 3.8}] [expr {$y + 5.6}]]
    set bus(mid_n) [list [expr {$y + 6.6}] [expr {$y + 8.4}]]
    set gate(in_p) [list [expr {$y + $w_input + 1.0}] [expr {$y + $w_input + 1.6}]]
    set gate(in_n) [list [expr {$y + $w_input + 2.1}] [expr {$y + $w_input + 2.7}]]

    set x 2.5
    set dummy [place input_dummy_left$index input $x $y 1]
    short_dummy $dummy $y $w_input
    foreach s $dummy {bus_via $s $bus(tail)}
    set x [expr {[active_right input $x 1] + 1.15}]

    set k 0
    foreach name $row {
        set strips [place input_$index$k input $x $y]
        set j 0
        foreach s $strips {
            if {$j % 2} {bus_via $s $bus($drain_net($name))} else {bus_via $s $bus(tail)}
            incr j
        }
        gate_stub [expr {[lindex $strips 1] + $input_pitch / 2.0}] $y $w_input $gate($gate_net($name))
        if {$k == 0} {set row_first [lindex $strips 0]}
        set row_last [lindex $strips end]
        set x [expr {[active_right input $x] + 1.15}]
        incr k
    }

    set dummy [place input_dummy_right$index input $x $y 1]
    short_dummy $dummy $y $w_input
    foreach s $dummy {bus_via $s $bus(tail)}
    set row_end [active_right input $x 1]

    # Buses and gate tracks of the row, out to the trunks
    set ring_right  [expr {$row_end + 1.0}]
    set well_right  [expr {$ring_right + 1.5}]
    set trunk(mid_p) [list [expr {$well_right + 1.0}] [expr {$well_right + 1.8}]]
    set trunk(mid_n) [list [expr {$well_right + 2.4}] [expr {$well_right + 3.2}]]
    hband m2 0.0 [expr {$ring_right + 1.0}] $bus(tail)
    hband m2 [expr {$row_first - 0.3}] [hi $trunk(mid_p)] $bus(mid_p)
    hband m2 [expr {$row_first - 0.3}] [hi $trunk(mid_n)] $bus(mid_n)
    hband m2 [lo $trunk(in_p)] [expr {$row_last + 0.3}] $gate(in_p)
    hband m2 [lo $trunk(in_n)] [expr {$row_last + 0.3}] $gate(in_n)
    cross via2 $trunk(mid_p) $bus(mid_p)
    cross via2 $trunk(mid_n) $bus(mid_n)
    cross via2 $trunk(in_p) $gate(in_p)
    cross via2 $trunk(in_n) $gate(in_n)
    foreach band $trunk(tail) {cross via2 $band $bus(tail)}
    foreach x [list 0.5 [expr {$ring_right + 0.5}]] {bus_via $x $bus(tail)}
    set last_tail_bus $bus(tail)
    set last_mid_top  [hi $bus(mid_n)]
    set last_gate_top [hi $gate(in_n)]
    incr index
}

# Well and tie ring, with the middle tie across
rect nwell -0.5 [expr {$ring_bottom - 0.5}] $well_right [expr {$ring_top + 1.5}]
foreach y [list $ring_bottom $ring_top {*}$middle_ties] {
    tie nsd nsc 0.0 $y [expr {$ring_right + 1.0}] [expr {$y + 1.0}]
}
foreach x [list 0.0 $ring_right] {
    tie nsd nsc $x $ring_bottom [expr {$x + 1.0}] [expr {$ring_top + 1.0}]
}

# ----------------------------------------------------------------------------
# NMOS row: sinks, loads, drivers
# ----------------------------------------------------------------------------
# Every source goes straight down to the substrate tie in metal1, every
# drain to a metal2 track between the tie and the row.

set w_sink   [width_of sink]
set w_load   [width_of load]
set w_driver [width_of driver]

# Sinks, one diffusion between two dummies. Even strips are drains. The
# end strips each drain one finger, so P and N take one end each.
set x 1.0
set dummy [place sink_dummy_left sink $x $y_nmos 1]
short_dummy $dummy $y_nmos $w_sink
foreach s $dummy {strip_rail $s $y_nmos $rail_top}

set x [expr {[active_right sink $x 1] + 1.15}]
set sink_strips [place sinks sink $x $y_nmos]
set sink_track(P) high
set sink_track(N) low
set k 0
foreach s $sink_strips {
    if {$k % 2} {
        strip_rail $s $y_nmos $rail_top
    } else {
        set net [lindex $sink_drains [expr {$k / 2}]]
        if {$net eq "R"} {
            diode $s $y_nmos $w_sink
            set sink_diode_x $s
        } else {
            strip_down $s $y_nmos $track($sink_track($net))
        }
    }
    incr k
}
set sink_last [lindex $sink_strips end]
hband m2 [lo $trunk(in_p)] [expr {$sink_last + 0.3}] $track(high)
hband m2 [lo $trunk(in_n)] [expr {$sink_last + 0.3}] $track(low)

# ib_n taken up from the sink gates on both sides of the diode
foreach s [list [expr {$sink_diode_x - 1.19}] [expr {$sink_diode_x + 1.19}]] {
    gate_stub $s $y_nmos $w_sink $channel(ib_n)
}

set x [expr {[active_right sink $x] + 1.15}]
set dummy [place sink_dummy_right sink $x $y_nmos 1]
short_dummy $dummy $y_nmos $w_sink
foreach s $dummy {strip_rail $s $y_nmos $rail_top}
set sink_end [active_right sink $x 1]

# Loads, one diffusion between two dummies, odd strips drains
set x [expr {$sink_end + 1.5}]
set dummy [place load_dummy_left load $x $y_nmos 1]
short_dummy $dummy $y_nmos $w_load
foreach s $dummy {strip_rail $s $y_nmos $rail_top}

set x [expr {[active_right load $x 1] + 1.15}]
set load_strips [place loads load $x $y_nmos]
set load_track(P) high
set load_track(N) low
set k 0
foreach s $load_strips {
    if {$k % 2} {
        strip_down $s $y_nmos $track($load_track([lindex $load_drains [expr {$k / 2}]]))
    } else {
        strip_rail $s $y_nmos $rail_top
    }
    incr k
}
set load_first [lindex $load_strips 0]
set load_last  [lindex $load_strips end]
foreach k {1 5 9 13} {
    set g [expr {[lindex $load_strips $k] + [pitch_of load] / 2.0}]
    gate_stub $g $y_nmos $w_load $channel(load_gate)
}
hband m2 [expr {$load_first - 0.3}] [expr {$load_last + 0.3}] $track(high)
hband m2 [expr {$load_first - 0.3}] [expr {$load_last + 0.3}] $track(low)

set x [expr {[active_right load $x] + 1.15}]
set dummy [place load_dummy_right load $x $y_nmos 1]
short_dummy $dummy $y_nmos $w_load
foreach s $dummy {strip_rail $s $y_nmos $rail_top}
set load_end [active_right load $x 1]

# Drivers, even strips drains, clear of the trunks that come down from the
# input pair
set riser(out_n) [list [expr {$well_right + 3.8}] [expr {$well_right + 4.6}]]
set riser(out_p) [list [expr {$well_right + 5.2}] [expr {$well_right + 6.0}]]
set x [expr {max($load_end + 1.5, [hi $riser(out_p)] + 1.0)}]
foreach side {p n} level {high low} {
    set strips [place driver_$side driver $x $y_nmos]
    set k 0
    foreach s $strips {
        if {$k % 2} {strip_rail $s $y_nmos $rail_top} else {strip_down $s $y_nmos $track($level)}
        incr k
    }
    set driver_first($side) [lindex $strips 0]
    set driver_last($side)  [lindex $strips end]
    hband m2 [expr {$driver_first($side) - 0.3}] [expr {$driver_last($side) + 0.3}] $track($level)
    gate_stub [expr {$driver_first($side) + [pitch_of driver] / 2.0}] $y_nmos $w_driver $channel(mid_$side)
    set x [expr {[active_right driver $x] + 1.15}]
}
set driver_end [expr {$x - 1.15}]

# Load and driver drains up to the channel
set riser(load_p)   [list [expr {$load_first + 0.14}] [expr {$load_first + 0.74}]]
set riser(load_n)   [list [expr {$load_last - 0.74}] [expr {$load_last - 0.14}]]
set riser(driver_p) [list [expr {$driver_first(p) + 0.14}] [expr {$driver_first(p) + 0.74}]]
set riser(driver_n) [list [expr {$driver_last(n) - 0.74}] [expr {$driver_last(n) - 0.14}]]
foreach {name level net} {load_p high mid_p load_n low mid_n driver_p high out_p driver_n low out_n} {
    vband m3 $riser($name) [lo $track($level)] [hi $channel($net)]
    cross via2 $riser($name) $track($level)
    cross via2 $riser($name) $channel($net)
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# Right of the input well, left to right: mid_p, mid_n, out_n, out_p.

vband m3 $trunk(in_p) [lo $track(high)] [expr {$last_gate_top - 1.1}]
vband m3 $trunk(in_n) [lo $track(low)] $last_gate_top
cross via2 $trunk(in_p) $track(high)
cross via2 $trunk(in_n) $track(low)

foreach band $trunk(tail) {
    vband m3 $band [lo $tail_bus] [hi $last_tail_bus]
    cross via2 $band $tail_bus
}

foreach side {p n} {
    vband m3 $trunk(mid_$side) [lo $channel(mid_$side)] $last_mid_top
    cross via2 $trunk(mid_$side) $channel(mid_$side)
    hband m2 [expr {$pullup_first - 0.3}] [expr {max($pullup_last + 0.3, [hi $riser(out_$side)])}] $out_bus($side)
    cross via2 $riser(out_$side) $out_bus($side)
}

# ----------------------------------------------------------------------------
# Sense resistors
# ----------------------------------------------------------------------------
# Side by side right of the drivers, mid ends at the bottom, load_gate ends
# joined at the top.

lassign $sense_size sense_w sense_l
set sense_x(p) [expr {$driver_end + 4.0}]
set sense_x(n) [expr {$sense_x(p) + 2.0}]
set sense_pad(bottom) [expr {[hi $vdd_rail] + 0.5}]
set sense_pad(top)    [expr {$sense_pad(bottom) + $sense_l + 0.48}]
foreach side {p n} {
    box position [expr {$sense_x($side) - $sense_w / 2.0}]um [expr {$sense_pad(bottom) - 0.19}]um
    magic::gencell sg13g2::rppd sense_$side w $sense_w l $sense_l bar 0 guard 0
}

set riser(sense_p)   [list [expr {$sense_x(p) - 0.3}] [expr {$sense_x(p) + 0.3}]]
set riser(sense_n)   [list [expr {$sense_x(n) - 0.3}] [expr {$sense_x(n) + 0.3}]]
set riser(load_gate) [list [expr {$sense_x(n) + 1.6}] [expr {$sense_x(n) + 2.2}]]
foreach side {p n} {
    set band $riser(sense_$side)
    vband m3 $band [lo $channel(mid_$side)] [expr {$sense_pad(bottom) + 0.3}]
    rect m2 [lo $band] [expr {$sense_pad(bottom) - 0.3}] [hi $band] [expr {$sense_pad(bottom) + 0.3}]
    cut via2 [mid $band] $sense_pad(bottom)
    cross via2 $band $channel(mid_$side)
}
set top_pad [list [expr {$sense_pad(top) - 0.3}] [expr {$sense_pad(top) + 0.3}]]
hband m2 [expr {$sense_x(p) - 0.3}] [hi $riser(load_gate)] $top_pad
vband m3 $riser(load_gate) [lo $channel(load_gate)] [hi $top_pad]
cross via2 $riser(load_gate) $top_pad
cross via2 $riser(load_gate) $channel(load_gate)

# ----------------------------------------------------------------------------
# Miller capacitors and zero resistors
# ----------------------------------------------------------------------------
# Cmiller_p below Cmiller_n, bottom plates (metal5) on the outputs. Each top
# plate leaves on TopMetal1 to the right, drops to metal5 and metal4, and
# meets the bottom end of its zero resistor.

lassign $miller_size cap_w cap_l
set plate_w [expr {$cap_w + 1.2}]
set plate_l [expr {$cap_l + 1.2}]
set cap_x   [expr {[hi $riser(out_p)] + 2.0}]
set cap_y(p) [expr {max($ring_bottom, $sense_pad(top) + 2.5)}]
set cap_y(n) [expr {$cap_y(p) + $plate_l + 2.0}]
foreach side {p n} {
    box position ${cap_x}um $cap_y($side)um
    magic::gencell sg13g2::cap_cmim miller_$side w $cap_w l $cap_l wmax 75 lmax 75
}
set plate_right [expr {$cap_x + $plate_w}]

# The island stays right of the sense resistors, so the risers of the zero
# resistors clear the drivers' risers however small the capacitors are.
set island_left [expr {max($plate_right + 1.2, [hi $riser(load_gate)] + 1.0)}]
set island [list $island_left [expr {$island_left + 3.0}]]

# Top plate tabs, near the gap between the two capacitors
set tab(p) [list [expr {$cap_y(p) + $plate_l - 3.3}] [expr {$cap_y(p) + $plate_l - 0.8}]]
set tab(n) [list [expr {$cap_y(n) + 0.8}] [expr {$cap_y(n) + 3.3}]]
set via_x  [expr {[hi $island] - 0.5}]
foreach side {p n} {
    set y1 [lo $tab($side)]
    set y2 [hi $tab($side)]
    rect m6 [expr {$plate_right - 2.0}] $y1 [expr {[lo $island] + 2.1}] $y2
    rect m5 [lo $island] [expr {$y1 - 0.2}] [hi $island] [expr {$y2 + 0.2}]
    rect via5 [expr {[lo $island] + 0.32}] [expr {$y1 + 0.32}] [expr {[lo $island] + 1.78}] [expr {$y2 - 0.32}]
    rect via4 [expr {$via_x - 0.2}] [expr {$y1 + 0.3}] [expr {$via_x + 0.2}] [expr {$y2 - 0.3}]
    rect m4 [expr {$via_x - 0.5}] $y1 [expr {$via_x + 0.5}] $y2
}

# Zero resistors side by side, zero ends at the bottom level with the
# Cmiller_p tab
lassign $zero_size zero_w zero_l
set zero_x(p) [expr {[hi $island] + 2.0}]
set zero_x(n) [expr {$zero_x(p) + 2.5}]
set zero_pad(bottom) [mid $tab(p)]
set zero_pad(top)    [expr {$zero_pad(bottom) + $zero_l + 0.48}]
foreach side {p n} {
    box position [expr {$zero_x($side) - $zero_w / 2.0}]um [expr {$zero_pad(bottom) - 0.19}]um
    magic::gencell sg13g2::rppd zero_$side w $zero_w l $zero_l bar 0 guard 0
}

# zero_p straight across in metal4, zero_n over and down
rect m4 [expr {$via_x - 0.5}] [expr {$zero_pad(bottom) - 0.4}] [expr {$zero_x(p) + 0.4}] [expr {$zero_pad(bottom) + 0.4}]
rect m4 [expr {$via_x - 0.5}] [expr {[mid $tab(n)] - 0.4}] [expr {$zero_x(n) + 0.4}] [expr {[mid $tab(n)] + 0.4}]
rect m4 [expr {$zero_x(n) - 0.4}] [expr {$zero_pad(bottom) - 0.4}] [expr {$zero_x(n) + 0.4}] [expr {[mid $tab(n)] + 0.4}]
foreach side {p n} {
    rect m2 [expr {$zero_x($side) - 0.4}] [expr {$zero_pad(bottom) - 0.3}] [expr {$zero_x($side) + 0.4}] [expr {$zero_pad(bottom) + 0.3}]
    rect m3 [expr {$zero_x($side) - 0.4}] [expr {$zero_pad(bottom) - 0.3}] [expr {$zero_x($side) + 0.4}] [expr {$zero_pad(bottom) + 0.3}]
    cut via2 $zero_x($side) $zero_pad(bottom)
    cut via3 $zero_x($side) $zero_pad(bottom)
}

# mid_p and mid_n up to the top ends, mid_p over the Rzero_n head in metal4
set riser(mid_p) [list [expr {$zero_x(n) + 1.6}] [expr {$zero_x(n) + 2.2}]]
set riser(mid_n) [list [expr {$zero_x(n) + 3.0}] [expr {$zero_x(n) + 3.6}]]
foreach side {p n} {
    vband m3 $riser(mid_$side) [lo $channel(mid_$side)] [expr {$zero_pad(top) + 0.3}]
    cross via2 $riser(mid_$side) $channel(mid_$side)
}
set level [list [expr {$zero_pad(top) - 0.3}] [expr {$zero_pad(top) + 0.3}]]
rect m2 [expr {$zero_x(p) - 0.4}] [lo $level] [expr {$zero_x(p) + 0.4}] [hi $level]
rect m3 [expr {$zero_x(p) - 0.4}] [lo $level] [expr {$zero_x(p) + 0.4}] [hi $level]
cut via2 $zero_x(p) $zero_pad(top)
cut via3 $zero_x(p) $zero_pad(top)
hband m4 [expr {$zero_x(p) - 0.4}] [hi $riser(mid_p)] $level
cross via3 $riser(mid_p) $level
hband m2 [expr {$zero_x(n) - 0.4}] [hi $riser(mid_n)] $level
cross via2 $riser(mid_n) $level
set right_edge [expr {[hi $riser(mid_n)] + 1.0}]

# ----------------------------------------------------------------------------
# Bypass capacitors across the sense resistors
# ----------------------------------------------------------------------------
# Cbypass_p below Cbypass_n, right of the Miller capacitors and above their
# top plate tabs and the zero resistors, which keeps them clear of the tabs
# for any Miller size. Bottom plates (metal5) go right to the load_gate
# riser, top plates leave on TopMetal1 to an island of their own and run in
# metal4 to the mid risers.

lassign $bypass_size bypass_w bypass_l
set bypass_plate_w [expr {$bypass_w + 1.2}]
set bypass_plate_l [expr {$bypass_l + 1.2}]
set bypass_x [expr {$plate_right + 4.0}]
set bypass_y(p) [expr {max([hi $tab(n)], $zero_pad(top)) + 3.0}]
set bypass_y(n) [expr {$bypass_y(p) + $bypass_plate_l + 2.0}]
foreach side {p n} {
    box position ${bypass_x}um $bypass_y($side)um
    magic::gencell sg13g2::cap_cmim bypass_$side w $bypass_w l $bypass_l wmax 75 lmax 75
}
set bypass_right  [expr {$bypass_x + $bypass_plate_w}]
set bypass_island [list [expr {$bypass_right + 1.2}] [expr {$bypass_right + 4.2}]]
set bypass_via_x  [expr {[hi $bypass_island] - 0.5}]

# load_gate riser taken up past both bottom plate tabs
set riser_top [expr {$bypass_y(n) + 2.0}]
vband m3 $riser(load_gate) [hi $top_pad] $riser_top
foreach side {p n} {
    set y [expr {$bypass_y($side) + 1.5}]
    set x [mid $riser(load_gate)]
    rect m5 [expr {$bypass_right - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    cut via3 $x $y
    cut via4 $x $y
}

# Top plates to mid_p and mid_n
foreach side {p n} {
    set y1 [expr {$bypass_y($side) + $bypass_plate_l - 3.3}]
    set y2 [expr {$bypass_y($side) + $bypass_plate_l - 0.8}]
    set y  [expr {($y1 + $y2) / 2.0}]
    rect m6 [expr {$bypass_right - 2.0}] $y1 [expr {[lo $bypass_island] + 2.1}] $y2
    rect m5 [lo $bypass_island] [expr {$y1 - 0.2}] [hi $bypass_island] [expr {$y2 + 0.2}]
    rect via5 [expr {[lo $bypass_island] + 0.32}] [expr {$y1 + 0.32}] [expr {[lo $bypass_island] + 1.78}] [expr {$y2 - 0.32}]
    rect via4 [expr {$bypass_via_x - 0.2}] [expr {$y1 + 0.3}] [expr {$bypass_via_x + 0.2}] [expr {$y2 - 0.3}]
    rect m4 [expr {$bypass_via_x - 0.5}] $y1 [expr {$bypass_via_x + 0.5}] $y2
    set level [list [expr {$y - 0.4}] [expr {$y + 0.4}]]
    hband m4 [expr {$bypass_via_x - 0.5}] [hi $riser(mid_$side)] $level
    vband m3 $riser(mid_$side) [expr {$zero_pad(top) + 0.3}] [hi $level]
    cross via3 $riser(mid_$side) $level
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------

hband m2 $left [expr {$sink_diode_x + 1.6}] $channel(ib_n)
span m2 $channel(load_gate) $riser(load_gate) [list [expr {$load_first - 0.3}] $load_first]
span m2 $channel(mid_p) $riser(load_p) $trunk(mid_p) $riser(sense_p) $riser(mid_p)
span m2 $channel(mid_n) $riser(load_n) $trunk(mid_n) $riser(sense_n) $riser(mid_n)
span m2 $channel(out_p) $riser(driver_p) $riser(out_p)
span m2 $channel(out_n) $riser(driver_n) $riser(out_n)

# ----------------------------------------------------------------------------
# Outputs up to the capacitor bottom plates
# ----------------------------------------------------------------------------

set plate_tab(p) [expr {$cap_y(p) + 1.5}]
set plate_tab(n) [expr {$cap_y(n) + 1.5}]
foreach side {p n} {
    set band $riser(out_$side)
    vband m3 $band [lo $channel(out_$side)] [expr {$plate_tab($side) + 0.5}]
    cross via2 $band $channel(out_$side)
    set x [mid $band]
    set y $plate_tab($side)
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$cap_x + 0.3}] [expr {$y + 0.5}]
    cut via3 $x $y
    cut via4 $x $y
}

# ----------------------------------------------------------------------------
# Substrate tie and vss rail
# ----------------------------------------------------------------------------

tie psd psc $left 0.0 $right_edge $rail_top
rect m2 $left 0.0 $right_edge $rail_top
rect via1 [expr {$left + 0.2}] 0.4 [expr {$right_edge - 0.2}] 0.6

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set top_of_in [expr {$last_gate_top - 1.1}]
pin in_p  m3 [lo $trunk(in_p)] [expr {$top_of_in - 1.0}] [hi $trunk(in_p)] $top_of_in
pin in_n  m3 [lo $trunk(in_n)] [expr {$top_of_in - 1.0}] [hi $trunk(in_n)] $top_of_in
pin out_p m3 [lo $riser(out_p)] [expr {$cap_y(p) - 4.0}] [hi $riser(out_p)] [expr {$cap_y(p) - 3.0}]
pin out_n m3 [lo $riser(out_n)] [expr {$cap_y(p) - 4.0}] [hi $riser(out_n)] [expr {$cap_y(p) - 3.0}]
pin cmc   m2 [expr {$pullup_last + 3.0}] [lo $cmc_track] [expr {$pullup_last + 4.0}] [hi $cmc_track]
pin ib_p  m2 $left [lo $ib_p_track] [expr {$left + 1.0}] [hi $ib_p_track]
pin ib_n  m2 $left [lo $channel(ib_n)] [expr {$left + 1.0}] [hi $channel(ib_n)]
pin vdd   m2 1.0 [lo $vdd_rail] 2.0 [hi $vdd_rail]
pin vss   m2 $left 0.0 [expr {$left + 1.0}] $rail_top

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# save leaves the generated devices unwritten, so writeall is used.

select top cell
writeall force
gds write ../tia_opamp.gds
quit -noprompt
