# ============================================================================
# cmfb.tcl  layout of the TIA common-mode feedback
# ============================================================================

# ----------------------------------------------------------------------------
# Unit devices
# ----------------------------------------------------------------------------
#                  type  w     l     nf
set unit(pair)    {pmos  10    1     2}   ;# sense and reference pairs
set unit(mirror)  {pmos  5     1     2}   ;# Mreference, Mtail
set unit(diode)   {pmos  5     0.5   2}   ;# Mcmc
set unit(sink)    {nmos  2     1     2}   ;# NMOS diodes, Mmirror
set unit(cascode) {nmos  4     0.5   4}   ;# Mcascode

# Rows from left to right. D is a dummy, shorted to the row's own rail.
#   pair rows    P Msense_p, N Msense_n, A Mvref_a, B Mvref_b
#   mirror row   R Mreference, T Mtail, then two Mcmc units
#   sink row     S Mdiode_sense, F Mdiode_reference, M Mmirror, then Mcascode
set row(upper)  {D P A N B B N A P D}
set row(lower)  {D N B P A A P B N D}
set row(mirror) {D T T R T T T T R T T D}
set row(sink)   {D M S M F F M S M D}

set pitch  4.0
set first  13.15

# Source/drain strip pitch of the generated devices, by gate length
set strip_pitch(1)   1.38
set strip_pitch(0.5) 0.88

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y1 y2} {
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc via2 {x1 x2 y1 y2} {
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Horizontal band between x1 and x2, vertical band between y1 and y2
proc hband {layer x1 x2 band} {
    rect $layer $x1 [lindex $band 0] $x2 [lindex $band 1]
}

proc vband {layer band y1 y2} {
    rect $layer [lindex $band 0] $y1 [lindex $band 1] $y2
}

# Via1 down the middle of a horizontal M2 track
proc track_via {x track} {
    lassign $track y1 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    via1 $x [expr {$middle - 0.1}] [expr {$middle + 0.1}]
}

# Via1 cuts over the part of a strip under a wide bus
proc bus_via {x bus} {
    lassign $bus y1 y2
    via1 $x [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
}

# Substrate or well tie, 1 um of active with contacts under metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# Places a unit with its first source/drain strip centred on x and the
# bottom of its active area on y. Returns the strip centres.
proc place {name kind x y} {
    global unit strip_pitch
    lassign $unit($kind) type w l nf
    if {$type eq "pmos"} {
        box position [expr {$x - 0.46}]um [expr {$y - 0.31}]um
    } else {
        box position [expr {$x - 0.15}]um [expr {$y - 0.18}]um
    }
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + $i * $strip_pitch($l)}]
    }
    return $strips
}

# Gate strip of a unit whose active area spans y to y + w
proc gate_y {y w} {
    return [list [expr {$y + $w + 0.14}] [expr {$y + $w + 0.30}]]
}

# Metal1 stub from the gate strip up to a gate track
proc gate_stub {x y w track} {
    lassign [gate_y $y $w] g1 g2
    rect m1 [expr {$x - 0.13}] $g1 [expr {$x + 0.13}] [lindex $track 1]
    track_via $x $track
}

# Shorts a dummy's gate strip to its source and drain strips
proc short_dummy {strips y w} {
    rect m1 [expr {[lindex $strips 0] - 0.13}] [expr {$y + $w - 0.3}] \
        [expr {[lindex $strips end] + 0.13}] [expr {$y + $w + 0.30}]
}

# Pad and via on a joined gate strip, with metal2 down to the drain bus
proc diode_tap {x y w bus} {
    lassign [gate_y $y $w] g1 g2
    rect m1 [expr {$x - 0.15}] $g1 [expr {$x + 0.15}] [expr {$g1 + 0.36}]
    via1 $x [expr {$g1 + 0.08}] [expr {$g1 + 0.28}]
    rect m2 [expr {$x - 0.2}] [lindex $bus 1] [expr {$x + 0.2}] [expr {$g1 + 0.33}]
}

# Metal1 extension of a strip from below its active area down to a track
proc strip_down {x y track} {
    rect m1 [expr {$x - 0.13}] [lindex $track 0] [expr {$x + 0.13}] [expr {$y + 0.2}]
    track_via $x $track
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: substrate tie, sink row, mirror row in the vdd well,
# then the two pair rows in the tail well. Metal2 runs across, metal3 runs
# up. The trunks on the left join the rows.

set trunk(tail)      {0.0 0.8}
set trunk(sense)     {1.6 2.4}
set trunk(reference) {3.2 4.0}
set trunk(in_p)      {4.8 5.6}
set trunk(in_n)      {6.4 7.2}
set trunk(vref)      {8.0 8.8}
set trunk(cmc)       {64.0 64.8}

set y_tie    0.0
set y_sink   7.8
set y_cascode 5.8
set y_mirror 17.0
set y_lower  27.0
set y_upper  41.4

load cmfb
units microns

# The first generator call fails unless the box has been drawn once.
box 0 0 0 0

# ----------------------------------------------------------------------------
# Sink row
# ----------------------------------------------------------------------------

set track(vss)        {6.4 7.0}
set track(sense)      {5.3 5.9}
set track(reference)  {4.2 4.8}
set track(cascode)    {3.1 3.7}
set track(cmc)        {2.0 2.6}
set gate(sense)       {10.7 11.2}
set gate(reference)   {11.7 12.2}
set gate(tail)        {12.7 13.2}

set drain_track(M) cascode
set drain_track(S) sense
set drain_track(F) reference
set gate_track(M)  sense
set gate_track(S)  sense
set gate_track(F)  reference

set w_sink [lindex $unit(sink) 1]
set k 0
foreach name $row(sink) {
    set x [expr {$first + $k * $pitch}]
    set strips [place sink_${name}$k sink $x $y_sink]
    if {$name eq "D"} {
        short_dummy $strips $y_sink $w_sink
        foreach s $strips {strip_down $s $y_sink $track(vss)}
    } else {
        strip_down [lindex $strips 0] $y_sink $track($drain_track($name))
        strip_down [lindex $strips 1] $y_sink $track(vss)
        strip_down [lindex $strips 2] $y_sink $track($drain_track($name))
        gate_stub [lindex $strips 1] $y_sink $w_sink $gate($gate_track($name))
    }
    incr k
}

set w_cascode [lindex $unit(cascode) 1]
set strips [place cascode cascode 55.0 $y_cascode]
foreach s $strips side {drain source drain source drain} {
    strip_down $s $y_cascode $track([expr {$side eq "drain" ? "cmc" : "cascode"}])
}
gate_stub [lindex $strips 2] $y_cascode $w_cascode $gate(tail)

hband m2 12.5 52.5 $track(vss)
hband m2 [lindex $trunk(sense) 0] 52.5 $track(sense)
hband m2 [lindex $trunk(reference) 0] 52.5 $track(reference)
hband m2 12.5 58.0 $track(cascode)
hband m2 54.5 [lindex $trunk(cmc) 1] $track(cmc)
hband m2 [lindex $trunk(sense) 0] 52.5 $gate(sense)
hband m2 [lindex $trunk(reference) 0] 52.5 $gate(reference)
hband m2 [lindex $trunk(tail) 0] 59.0 $gate(tail)

# Substrate tie and vss rail, strapped to the vss track in metal3
tie psd psc 12.5 $y_tie 68.0 [expr {$y_tie + 1.0}]
rect m2 12.5 $y_tie 68.0 [expr {$y_tie + 1.0}]
rect via1 12.7 [expr {$y_tie + 0.4}] 67.8 [expr {$y_tie + 0.6}]
foreach x {30.0 46.0} {
    set x2 [expr {$x + 0.8}]
    vband m3 [list $x $x2] $y_tie [lindex $track(vss) 1]
    via2 $x $x2 $y_tie [expr {$y_tie + 1.0}]
    via2 $x $x2 {*}$track(vss)
}

# ----------------------------------------------------------------------------
# Mirror row, vdd well
# ----------------------------------------------------------------------------

set w_mirror [lindex $unit(mirror) 1]
set bus(vdd)  [list [expr {$y_mirror + 0.3}] [expr {$y_mirror + 1.5}]]
set bus(tail) [list [expr {$y_mirror + 1.9}] [expr {$y_mirror + 3.1}]]
set bus(ib)   [list [expr {$y_mirror + 3.5}] [expr {$y_mirror + 4.7}]]
set bus(cmc)  $bus(ib)

rect nwell 12.0 [expr {$y_mirror - 2.5}] 68.0 [expr {$y_mirror + 5.5}]
tie nsd nsc 13.0 [expr {$y_mirror - 2.0}] 67.0 [expr {$y_mirror - 1.0}]
rect via1 13.2 [expr {$y_mirror - 1.6}] 66.8 [expr {$y_mirror - 1.4}]

set k 0
foreach name $row(mirror) {
    set x [expr {$first + $k * $pitch}]
    set strips [place mirror_${name}$k mirror $x $y_mirror]
    if {$name eq "D"} {
        short_dummy $strips $y_mirror $w_mirror
        foreach s $strips {bus_via $s $bus(vdd)}
    } else {
        set drain [expr {$name eq "R" ? "ib" : "tail"}]
        bus_via [lindex $strips 0] $bus($drain)
        bus_via [lindex $strips 1] $bus(vdd)
        bus_via [lindex $strips 2] $bus($drain)
    }
    if {$name eq "R"} {set diode_x [lindex $strips 1]}
    incr k
}

set k 0
foreach x {62.0 65.0} {
    set strips [place mirror_C$k diode $x $y_mirror]
    bus_via [lindex $strips 0] $bus(cmc)
    bus_via [lindex $strips 1] $bus(vdd)
    bus_via [lindex $strips 2] $bus(cmc)
    incr k
}

# Gates of both mirrors joined in metal1, each with its diode tap
set g [gate_y $y_mirror $w_mirror]
rect m1 [expr {$first + $pitch}] [lindex $g 0] [expr {$first + 10 * $pitch + 2.76}] [lindex $g 1]
diode_tap $diode_x $y_mirror $w_mirror $bus(ib)
rect m1 62.0 [lindex $g 0] 66.76 [lindex $g 1]
diode_tap 63.76 $y_mirror $w_mirror $bus(cmc)

# vdd bus widened down over the well tie
rect m2 12.5 [expr {$y_mirror - 2.0}] 67.5 [lindex $bus(vdd) 1]
hband m2 [lindex $trunk(tail) 0] 60.5 $bus(tail)
hband m2 12.5 60.5 $bus(ib)
hband m2 61.3 67.5 $bus(cmc)

# ----------------------------------------------------------------------------
# Sense and reference pairs, tail well
# ----------------------------------------------------------------------------
# Every device has two units in each row, placed about the row's middle, so
# all four share one centroid.

set w_pair [lindex $unit(pair) 1]
set drain_bus(P) sense
set drain_bus(N) sense
set drain_bus(A) reference
set drain_bus(B) reference
set gate_net(P)  in_p
set gate_net(N)  in_n
set gate_net(A)  vref
set gate_net(B)  vref

set last_x [expr {$first + 9 * $pitch + 2.76}]

# Well tie ring, which keeps the middle of each row within reach of a tie
set ring_bottom [expr {$y_lower - 2.0}]
set ring_top    [expr {$y_upper + 14.2}]
rect nwell 10.0 [expr {$ring_bottom - 0.5}] 55.0 [expr {$ring_top + 1.5}]
tie nsd nsc 11.0 $ring_bottom 54.1 [expr {$ring_bottom + 1.0}]
tie nsd nsc 11.0 $ring_top 54.1 [expr {$ring_top + 1.0}]
foreach x {11.0 53.1} {
    tie nsd nsc $x $ring_bottom [expr {$x + 1.0}] [expr {$ring_top + 1.0}]
}

foreach half {lower upper} {
    set y [set y_$half]
    set pair_bus(tail)      [list [expr {$y + 0.4}] [expr {$y + 2.8}]]
    set pair_bus(sense)     [list [expr {$y + 3.8}] [expr {$y + 6.2}]]
    set pair_bus(reference) [list [expr {$y + 7.2}] [expr {$y + 9.6}]]
    set pair_gate(in_p)     [list [expr {$y + 10.9}] [expr {$y + 11.4}]]
    set pair_gate(in_n)     [list [expr {$y + 11.9}] [expr {$y + 12.4}]]
    set pair_gate(vref)     [list [expr {$y + 12.9}] [expr {$y + 13.4}]]

    set k 0
    foreach name $row($half) {
        set x [expr {$first + $k * $pitch}]
        set strips [place ${half}_${name}$k pair $x $y]
        if {$name eq "D"} {
            short_dummy $strips $y $w_pair
            foreach s $strips {bus_via $s $pair_bus(tail)}
        } else {
            bus_via [lindex $strips 0] $pair_bus($drain_bus($name))
            bus_via [lindex $strips 1] $pair_bus(tail)
            bus_via [lindex $strips 2] $pair_bus($drain_bus($name))
            gate_stub [lindex $strips 1] $y $w_pair $pair_gate($gate_net($name))
        }
        incr k
    }

    foreach x {11.5 53.6} {bus_via $x $pair_bus(tail)}

    hband m2 [lindex $trunk(tail) 0] 54.1 $pair_bus(tail)
    foreach net {sense reference} {
        hband m2 [lindex $trunk($net) 0] $last_x $pair_bus($net)
        via2 {*}$trunk($net) {*}$pair_bus($net)
    }
    via2 {*}$trunk(tail) {*}$pair_bus(tail)
    foreach net {in_p in_n vref} {
        hband m2 [lindex $trunk($net) 0] $last_x $pair_gate($net)
        via2 {*}$trunk($net) {*}$pair_gate($net)
    }
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

set top [expr {$y_upper + 16.0}]
vband m3 $trunk(tail) [lindex $gate(tail) 0] [expr {$y_upper + 2.8}]
vband m3 $trunk(sense) [lindex $track(sense) 0] [expr {$y_upper + 6.2}]
vband m3 $trunk(reference) [lindex $track(reference) 0] [expr {$y_upper + 9.6}]
foreach net {in_p in_n vref} {
    vband m3 $trunk($net) [expr {$y_lower + 10.9}] $top
}
vband m3 $trunk(cmc) [lindex $track(cmc) 0] [lindex $bus(cmc) 1]

via2 {*}$trunk(tail) {*}$bus(tail)
via2 {*}$trunk(tail) {*}$gate(tail)
via2 {*}$trunk(sense) {*}$track(sense)
via2 {*}$trunk(sense) {*}$gate(sense)
via2 {*}$trunk(reference) {*}$track(reference)
via2 {*}$trunk(reference) {*}$gate(reference)
via2 {*}$trunk(cmc) {*}$track(cmc)
via2 {*}$trunk(cmc) {*}$bus(cmc)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

foreach net {in_p in_n vref} {
    pin $net m3 [lindex $trunk($net) 0] [expr {$top - 1.0}] [lindex $trunk($net) 1] $top
}
pin cmc m3 [lindex $trunk(cmc) 0] 8.0 [lindex $trunk(cmc) 1] 9.0
pin ib  m2 40.0 [lindex $bus(ib) 0] 41.0 [lindex $bus(ib) 1]
pin vdd m2 40.0 [expr {$y_mirror - 2.0}] 41.0 [expr {$y_mirror - 1.0}]
pin vss m2 40.0 $y_tie 41.0 [expr {$y_tie + 1.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# save leaves the generated devices unwritten, so writeall is used.

select top cell
writeall force
gds write ../cmfb.gds
quit -noprompt
