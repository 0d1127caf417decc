# ---------------------------------------------------------------------------
# levelgate_sampler.tcl    Floorplan and wiring of the compensated sampler
# ---------------------------------------------------------------------------
# The axis of symmetry is x = 0, with the p side on the left. Wiring follows
# one rule everywhere: device pads leave on metal2 (gates) or metal3 (source
# and drain) stubs, tracks run east-west on metal4, risers run north-south on
# metal5, and the capacitor plates are metal5 (bottom) and TopMetal1 (top).

set cell levelgate_sampler
file mkdir build/layout
load ${cell}_draft

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via_at {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {y x1 x2} {
    rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# metal5 riser between two metal4 tracks
proc riser {x y1 y2} {
    rect metal5 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    via_at via4 $x $y1
    via_at via4 $x $y2
}

# via stack from the kit's generator, centred on x, y
set stacks 0
proc stack {bottom top x y} {
    global stacks
    incr stacks
    set size [expr {$top eq "metal7" ? 1.0 : 0.82}]
    box values [expr {$x - $size}]um [expr {$y - $size}]um [expr {$x - $size}]um [expr {$y - $size}]um
    magic::gencell sg13g2::via stack$stacks metalbot $bottom metaltop $top
}

# Gate contacts sit 0.46 um from the channel, not the generator's 0.22 um,
# so that the widened pads below keep 0.21 um of metal2 from the gate straps.
proc fet {name type w l nf x y} {
    global device
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 topc 1 botc 1 \
        conn_gates 1 doports 0 gate_to_polycont 0.46
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set device($name) [list $cx $cy $w $l $nf $x $y $x2]
    set half [expr {($nf - 1) * ($l + 0.38) / 2.0 + $l / 2.0 + 0.19}]
    set gate [expr {$w / 2.0 + 0.46}]
    foreach side {1 -1} {
        set gy [expr {$cy + $side * $gate}]
        rect metal2 [expr {$cx - $half}] [expr {$gy - 0.145}] [expr {$cx + $half}] [expr {$gy + 0.145}]
    }
}

proc pad_xy {name k} {
    global device
    lassign $device($name) cx cy w l nf
    return [list [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}] $cy]
}

# Narrow fingers leave the pads under the metal1 and metal2 minimum areas.
proc pad {name k} {
    global device
    lassign [pad_xy $name $k] px py
    rect metal2 [expr {$px - 0.15}] [expr {$py - 0.25}] [expr {$px + 0.15}] [expr {$py + 0.25}]
    if {[lindex $device($name) 2] < 0.4} {
        rect metal1 [expr {$px - 0.225}] [expr {$py - 0.105}] [expr {$px + 0.225}] [expr {$py + 0.105}]
    }
}

# source or drain pad k to the metal4 track at y
proc sd {name k y} {
    pad $name $k
    lassign [pad_xy $name $k] px py
    via_at via2 $px $py
    rect metal3 [expr {$px - 0.1}] [expr {min($py, $y) - 0.145}] [expr {$px + 0.1}] [expr {max($py, $y) + 0.145}]
    via_at via3 $px $y
}

# gate pad (top or bottom, towards the track) to the metal4 track at y
proc gate {name y {dx 0}} {
    global device
    lassign $device($name) cx cy w
    set side [expr {$y > $cy ? 1 : -1}]
    set gy [expr {$cy + $side * ($w / 2.0 + 0.46)}]
    set gx [expr {$cx + $dx}]
    rect metal2 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$y + $side * 0.145}]
    rect metal3 [expr {$gx - 0.19}] [expr {$y - 0.19}] [expr {$gx + 0.19}] [expr {$y + 0.19}]
    via_at via2 $gx $y
    via_at via3 $gx $y
}

# guard ring, from its left side, to the metal4 track at y. The ring's metal1
# is only as wide as its contacts, so it is widened under the via.
proc bulk {name y} {
    global device
    lassign $device($name) cx cy w l nf x0 y0
    set ring_y [expr {$y0 + 0.5}]
    set stub_x [expr {$x0 - 0.3}]
    rect metal1 [expr {$x0 - 0.15}] [expr {$y0 - 0.05}] [expr {$x0 + 0.15}] [expr {$ring_y + 0.25}]
    via_at via1 $x0 $ring_y
    rect metal2 [expr {$x0 - 0.5}] [expr {$ring_y - 0.145}] [expr {$x0 + 0.13}] [expr {$ring_y + 0.145}]
    via_at via2 $stub_x $ring_y
    rect metal3 [expr {$stub_x - 0.1}] [expr {min($ring_y, $y) - 0.145}] [expr {$stub_x + 0.1}] [expr {max($ring_y, $y) + 0.145}]
    via_at via3 $stub_x $y
}

# metal1 of a substrate ring up to the metal4 track through it
proc tap {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    foreach layer {via1 via2 via3} {via_at $layer $x $y}
}

# p+ tap ring with metal1 on top, drawn as 0.6 um wide segments
proc tap_ring {type contact segments} {
    foreach {x1 y1 x2 y2} $segments {
        rect $type $x1 $y1 $x2 $y2
        rect $contact [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    }
}

proc substrate_ring {type contact x1 y1 x2 y2} {
    set inner_x1 [expr {$x1 + 0.6}]
    set inner_x2 [expr {$x2 - 0.6}]
    tap_ring $type $contact [list $x1 $y1 $x2 [expr {$y1 + 0.6}]  $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                                  $x1 $y1 $inner_x1 $y2  $inner_x2 $y1 $x2 $y2]
}

set ports 0
proc pin {name layer x y} {
    global ports
    incr ports
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    select area label
    port make $ports
}

# ---------------------------------------------------------------------------
# Compensated switches
# ---------------------------------------------------------------------------
# Each switch is two halves of 20 fingers with MD between them, all with the
# source on the left. Even pads are the source (vin), odd pads the drain
# (top plate).

set row_switch  12.0
set track_top   16.0
set track_vin   10.3
set track_sub    9.5

foreach {side half_a md half_b gate_x} {p -36.24 -20.70 -18.08 -1.8  n 21.62 19.00 3.46 1.8} {
    fet xsw${side}a sg13_lv_nmos 0.3 0.3 20 $half_a $row_switch
    fet xmd${side}  sg13_lv_nmos 0.3 0.3 1  $md     $row_switch
    fet xsw${side}b sg13_lv_nmos 0.3 0.3 20 $half_b $row_switch

    foreach half [list xsw${side}a xsw${side}b] {
        for {set k 0} {$k <= 20} {incr k} {
            sd $half $k [expr {$k % 2 ? $track_top : $track_vin}]
        }
        bulk $half $track_sub
    }
    sd xmd${side} 0 $track_vin
    bulk xmd${side} $track_sub

    # MD drain to its own gate
    pad xmd${side} 1
    lassign [pad_xy xmd${side} 1] px py
    lassign $device(xmd${side}) cx cy
    rect metal2 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$cy + 0.61}]

    # gate straps of both halves and MD, then down to the gate node
    set west [expr {min($half_a, $half_b) + 0.5}]
    set east [expr {max($half_a, $half_b) + 14.7}]
    set west [expr {min($west, $gate_x - 0.1)}]
    set east [expr {max($east, $gate_x + 0.1)}]
    rect metal2 $west [expr {$cy + 0.465}] $east [expr {$cy + 0.755}]
}

# ---------------------------------------------------------------------------
# Gate pull-down: cascode and off switch
# ---------------------------------------------------------------------------
set row_pull      3.0
set track_pull_b  7.8
set track_vdd     7.0
set track_gate    1.5
set track_pull    0.7
set track_vss    -0.1

foreach {side cascode off gate_x} {p -12.0 -8.0 -1.8  n 10.47 6.47 1.8} {
    fet xcas${side} sg13_lv_nmos 1 0.13 1 $cascode $row_pull
    fet xoff${side} sg13_lv_nmos 1 0.13 1 $off     $row_pull
    set cascode_pads [expr {$side eq "p" ? {0 1} : {1 0}}]
    sd xcas${side} [lindex $cascode_pads 0] $track_gate
    sd xcas${side} [lindex $cascode_pads 1] $track_pull
    sd xoff${side} [lindex $cascode_pads 1] $track_pull
    sd xoff${side} [lindex $cascode_pads 0] $track_vss
    gate xcas${side} $track_vdd
    gate xoff${side} $track_pull_b
    bulk xcas${side} $track_vss
    bulk xoff${side} $track_vss

    # switch gate strap down to the gate node
    lassign $device(xmd${side}) cx cy
    rect metal2 [expr {$gate_x - 0.1}] [expr {$cy + 0.61}] [expr {$gate_x + 0.1}] [expr {$track_gate - 0.145}]
    rect metal3 [expr {$gate_x - 0.19}] [expr {$track_gate - 0.19}] [expr {$gate_x + 0.19}] [expr {$track_gate + 0.19}]
    via_at via2 $gate_x $track_gate
    via_at via3 $gate_x $track_gate
}
track $track_gate -12.5 -1.6
track $track_gate 1.6 12.5
track $track_pull -12.5 -6.5
track $track_pull 6.5 12.5

# ---------------------------------------------------------------------------
# Thick-oxide island: current sources and reference
# ---------------------------------------------------------------------------
# xdior sits on the axis between the two sources, and xcasr lies on its side
# right under them. The hv ring follows both rows within 1.4 um of their own
# rings, so the thick oxide that the generators draw closes into one island.

set row_source    -10.0
set track_ref      -5.5
set track_vss_low -14.5
set track_vdbl    -15.5
set track_source  -16.3
set track_ref_low -17.1
set track_ibias   -17.9
set track_vdd_low -18.7

fet xsrcp sg13_hv_pmos 1 2 2 -9.02 $row_source
fet xdior sg13_hv_pmos 1 2 1 -1.70 $row_source
fet xsrcn sg13_hv_pmos 1 2 2  3.24 $row_source
foreach side {p n} {
    sd xsrc${side} 0 $track_vdbl
    sd xsrc${side} 2 $track_vdbl
    sd xsrc${side} 1 $track_source
    gate xsrc${side} $track_ref
    bulk xsrc${side} $track_vdbl
}
sd xdior 0 $track_vdbl
bulk xdior $track_vdbl
pad xdior 1
lassign [pad_xy xdior 1] px py
lassign $device(xdior) cx cy
rect metal2 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$cy + 0.96}]
gate xdior $track_ref

# xcasr turned a quarter: source and drain are metal2 strips 0.44 um below
# and above its centre line, the gate pads sit at its two ends
set cascode_x -10.83
set cascode_y -13.44
box values ${cascode_x}um ${cascode_y}um ${cascode_x}um ${cascode_y}um
magic::gencell sg13g2::sg13_hv_nmos xcasr w 20 l 0.5 nf 1 guard 1 topc 1 botc 1 \
    conn_gates 1 doports 0 gate_to_polycont 0.46
select cell xcasr
rotate 90
set cy [expr {$cascode_y + 0.95}]
foreach {x net_y track} [list 0.6 [expr {$cy - 0.44}] $track_ref_low  1.6 [expr {$cy + 0.44}] $track_ibias] {
    via_at via2 $x $net_y
    rect metal3 [expr {$x - 0.1}] [expr {$track - 0.145}] [expr {$x + 0.1}] [expr {$net_y + 0.145}]
    via_at via3 $x $track
}
foreach x {-10.46 10.46} {
    rect metal2 [expr {$x - 0.145}] [expr {$cy - 0.44}] [expr {$x + 0.145}] [expr {$cy + 0.44}]
}

# gate to vdd from its east pad
rect metal2 10.36 $cy 10.56 [expr {$track_vdd_low - 0.145}]
rect metal3 10.27 [expr {$track_vdd_low - 0.19}] 10.65 [expr {$track_vdd_low + 0.19}]
via_at via2 10.46 $track_vdd_low
via_at via3 10.46 $track_vdd_low

# xcasr well tie, from the bottom side of its ring
set tie_x [expr {$cascode_x + 3.0}]
rect metal1 [expr {$tie_x - 0.25}] [expr {$cascode_y - 0.15}] [expr {$tie_x + 0.25}] [expr {$cascode_y + 0.15}]
via_at via1 $tie_x $cascode_y
rect metal2 [expr {$tie_x - 0.145}] [expr {$cascode_y - 0.5}] [expr {$tie_x + 0.145}] [expr {$cascode_y + 0.13}]
via_at via2 $tie_x [expr {$cascode_y - 0.3}]
rect metal3 [expr {$tie_x - 0.1}] [expr {$track_vss_low - 0.145}] [expr {$tie_x + 0.1}] [expr {$cascode_y - 0.155}]
via_at via3 $tie_x $track_vss_low

tap_ring hvpsd hvpsc {
    -11.01  -5.75  11.01  -5.15
    -11.01 -10.6  -10.41  -5.15
     10.41 -10.6   11.01  -5.15
    -12.2  -10.6  -10.41 -10.0
     10.41 -10.6   12.2  -10.0
    -12.2  -14.81 -11.6  -10.0
     11.6  -14.81  12.2  -10.0
    -12.2  -14.81  12.2  -14.21
}
tap -10.9 $track_vss_low

track $track_ref     -9.0 9.0
track $track_vdbl   -54.2 9.0
track $track_source  -7.0 -5.2
track $track_source   5.2  7.0
track $track_ref_low -2.0  1.0
track $track_ibias    1.2 14.0
track $track_vdd_low -56.2 10.8
track $track_vss_low -58.2 58.2
riser -1.5 $track_ref_low $track_ref
riser -5.5 $track_source $track_gate
riser  5.5 $track_source $track_gate

# ---------------------------------------------------------------------------
# Voltage doubler: drivers, level shifters, charge and transfer switches
# ---------------------------------------------------------------------------
# One row, the fa half on the left and the fb half on the right. Gates go up
# to the tracks above the row, sources, drains and wells down to those below.

set row_doubler -34.0
foreach {net offset} {
    p2 7.5  p1 7.5  p1d_b 8.3  p1d 8.3  p2b 9.1  p1b 9.1
    gateab 9.9  gatebb 9.9  gatea 10.7  gateb 11.5
} {
    set up($net) [expr {$row_doubler + $offset}]
}
foreach {net offset} {
    vss -2.0  vdd -2.8  p2b -3.6  p1b -3.6  fabot -4.4  fbbot -4.4
    gatea -5.2  gateb -5.2  gateab -6.0  gatebb -6.0  fa -6.8  fb -6.8
    vdbl -7.6
} {
    set down($net) [expr {$row_doubler + $offset}]
}

# name type w l pad0 pad1 gate well
set doubler {
    xinv2n sg13_lv_nmos 0.5 0.13 vss    p2b    p2     vss
    xinv2p sg13_lv_pmos 1   0.13 vdd    p2b    p2     vdd
    xdrafn sg13_lv_nmos 2   0.13 vss    fabot  p1d_b  vss
    xdrafp sg13_lv_pmos 4   0.13 vdd    fabot  p1d_b  vdd
    xlsa1  sg13_hv_nmos 4   0.45 vss    gatea  p2     vss
    xlsa2  sg13_hv_nmos 4   0.45 vss    gateab p2b    vss
    xlsa3  sg13_hv_pmos 1   0.4  fa     gatea  gateab fa
    xlsa4  sg13_hv_pmos 1   0.4  fa     gateab gatea  fa
    xchga  sg13_hv_pmos 4   0.4  vdd    fa     gatea  fa
    xtrna  sg13_hv_pmos 4   0.4  fa     vdbl   gateb  vdbl
    xtrnb  sg13_hv_pmos 4   0.4  vdbl   fb     gatea  vdbl
    xchgb  sg13_hv_pmos 4   0.4  fb     vdd    gateb  fb
    xlsb4  sg13_hv_pmos 1   0.4  gatebb fb     gateb  fb
    xlsb3  sg13_hv_pmos 1   0.4  gateb  fb     gatebb fb
    xlsb2  sg13_hv_nmos 4   0.45 gatebb vss    p1b    vss
    xlsb1  sg13_hv_nmos 4   0.45 gateb  vss    p1     vss
    xdrbfp sg13_lv_pmos 4   0.13 fbbot  vdd    p1d    vdd
    xdrbfn sg13_lv_nmos 2   0.13 fbbot  vss    p1d    vss
    xinv1p sg13_lv_pmos 1   0.13 p1b    vdd    p1     vdd
    xinv1n sg13_lv_nmos 0.5 0.13 p1b    vss    p1     vss
}

# devices 2 um apart, the halves 3 um from the axis
set edge -50.0
foreach {name type w l pad0 pad1 gate_net well} $doubler {
    if {$name eq "xtrnb"} {set edge 3.0}
    set margin [expr {$type eq "sg13_hv_pmos" ? 0.77 : 0.46}]
    fet $name $type $w $l 1 [expr {$edge + $margin}] $row_doubler
    sd $name 0 $down($pad0)
    sd $name 1 $down($pad1)
    gate $name $up($gate_net)
    bulk $name $down($well)
    set edge [expr {[lindex $device($name) 7] + 2.0}]
}

foreach net {p2 p2b gateab} {track $up($net) -52.2 -0.5}
foreach net {p2b fabot gatea gateab fa} {track $down($net) -68.5 -0.5}
foreach net {p1 p1b gatebb p1d} {track $up($net) 0.5 52.2}
foreach net {p1b fbbot gateb gatebb fb} {track $down($net) 0.5 68.5}
foreach net {gatea gateb} {track $up($net) -52.2 52.2}
foreach net {vss vdd vdbl} {track $down($net) -96.0 96.0}
track $up(p1d_b) -53.2 -0.5
riser -51.8 $down(p2b)    $up(p2b)
riser -51.0 $down(gatea)  $up(gatea)
riser -50.2 $down(gateab) $up(gateab)
riser  51.8 $down(p1b)    $up(p1b)
riser  51.0 $down(gateb)  $up(gateb)
riser  50.2 $down(gatebb) $up(gatebb)

# ---------------------------------------------------------------------------
# Doubler capacitors
# ---------------------------------------------------------------------------
# The generator stops at 30 um, so each 2.5 pF is two 27.67 um x 30 um units.
# The flying pairs sit at the outer ends under their own halves, the output
# units fill the rest and are strapped plate to plate. Each pair comes up
# through a TopMetal1 stub, a via stack and a metal5 riser (top plate), and
# a metal5 stub (bottom plate).

set cap_width   27.67
set cap_length  30.0
set cap_top    [expr {$row_doubler - 11.0}]
set cap_stack  [expr {$row_doubler - 9.5}]
set cap_upper  [expr {$cap_top - 31.2}]
set cap_lower  [expr {$cap_upper - 33.2}]
set cap_columns {-91.61 -60.74 -29.87 1.0 31.87 62.74}

proc big_cap {name x y} {
    global cap_width cap_length
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $cap_width l $cap_length
}

proc plate_up {x side top_track bottom_track} {
    global cap_top cap_stack
    set top_x    [expr {$x - $side * 6.0}]
    set bottom_x [expr {$x + $side * 6.0}]
    rect metal6 [expr {$top_x - 1.0}] [expr {$cap_top - 1.5}] [expr {$top_x + 1.0}] $cap_stack
    stack metal5 metal6 $top_x $cap_stack
    rect metal5 [expr {$top_x - 0.15}] $cap_stack [expr {$top_x + 0.15}] [expr {$top_track + 0.15}]
    via_at via4 $top_x $top_track
    rect metal5 [expr {$bottom_x - 1.0}] [expr {$cap_top - 1.0}] [expr {$bottom_x + 1.0}] [expr {$bottom_track + 0.15}]
    via_at via4 $bottom_x $bottom_track
}

# plate straps across the 2 um gaps, TopMetal1 at mid height, metal5 below it
proc straps {x1 x2 y} {
    rect metal6 $x1 [expr {$y - 2.0}] $x2 [expr {$y + 2.0}]
    rect metal5 $x1 [expr {$y - 8.0}] $x2 [expr {$y - 5.0}]
}

foreach name {xcfa1 xcfa2 xcout1 xcout2 xcfb2 xcfb1} x $cap_columns {
    big_cap $name $x $cap_upper
}
foreach name {xcout3 xcout4 xcout5 xcout6 xcout7 xcout8} x $cap_columns {
    big_cap $name $x $cap_lower
}

set upper_mid [expr {$cap_upper + 15.6}]
set lower_mid [expr {$cap_lower + 15.6}]
foreach {first side top bottom} {0 1 fa fabot  2 1 vdbl vss  4 -1 fb fbbot} {
    set x1 [lindex $cap_columns $first]
    set x2 [expr {[lindex $cap_columns [expr {$first + 1}]] + $cap_width}]
    straps [expr {$x1 + 14.0}] [expr {$x2 - 14.0}] $upper_mid
    plate_up [expr {$x1 + 29.87}] $side $down($top) $down($bottom)
}
straps [expr {[lindex $cap_columns 0] + 14.0}] [expr {[lindex $cap_columns 5] + 14.0}] $lower_mid
rect metal6 -16.5 $lower_mid -12.5 $upper_mid
rect metal5  12.5 $lower_mid  16.5 $upper_mid

substrate_ring psd psc -96.0 [expr {$cap_lower - 3.1}] 96.0 [expr {$row_doubler + 14.0}]
tap -95.7 $down(vss)

# ---------------------------------------------------------------------------
# Cs1: 2 x 4 common centroid in a ring of dummies
# ---------------------------------------------------------------------------
# A is the p side, B the n side. Both plates leave into the channel between
# the two active rows, where TopMetal2 carries the top plates and metal4 the
# bottom plates, p above n. Row 1 units leave from their left half and row 2
# units from their right half, so the array and its routes map onto
# themselves under a half turn with A and B exchanged.

set columns  {-40 -24 -8 8 24 40}
set rows     {87.09 71.09 47.03 31.03}
set channel   59.06
set bus(p)   [expr {$channel + 2.25}]
set bus(n)   [expr {$channel - 2.25}]
set pattern {
    D D D D D D
    D A B B A D
    D B A A B D
    D D D D D D
}

proc unit_cap {name cx cy} {
    box values [expr {$cx - 7.03}]um [expr {$cy - 7.03}]um [expr {$cx - 7.03}]um [expr {$cy - 7.03}]um
    magic::gencell sg13g2::cap_cmim $name w 12.86 l 12.86
}

set count(A) 0
set count(B) 0
set count(D) 0
foreach cy $rows row {0 1 2 3} {
    foreach cx $columns column {0 1 2 3 4 5} {
        set kind [lindex $pattern [expr {$row * 6 + $column}]]
        incr count($kind)
        switch $kind {
            A {set name xcsp$count(A); set side p}
            B {set name xcsn$count(B); set side n}
            D {set name xdummy$count(D); set side ""}
        }
        unit_cap $name $cx $cy
        if {$side eq ""} continue

        # row 1 leaves downwards from its left half, row 2 upwards from its right half
        set direction [expr {$row == 1 ? -1 : 1}]
        set top_x     [expr {$cx + $direction * 4.5}]
        set bottom_x  [expr {$cx + $direction * 1.5}]
        set edge      [expr {$cy - $direction * 6.23}]
        set y         $bus($side)
        rect metal6 [expr {$top_x - 1.0}] $edge [expr {$top_x + 1.0}] [expr {$y + $direction * 1.0}]
        rect via6 [expr {$top_x - 0.95}] [expr {$y - 0.95}] [expr {$top_x + 0.95}] [expr {$y + 0.95}]
        set edge      [expr {$cy - $direction * 7.0}]
        rect metal5 [expr {$bottom_x - 0.5}] $edge [expr {$bottom_x + 0.5}] [expr {$y + $direction * 0.5}]
        via_at via4 $bottom_x [expr {$y - 0.25}]
        via_at via4 $bottom_x [expr {$y + 0.25}]
    }
}

# buses, and the drops to the switch drains
rect metal7 -52.0 [expr {$bus(p) - 1.25}] 20.5 [expr {$bus(p) + 1.25}]
rect metal7 -20.5 [expr {$bus(n) - 1.25}] 52.0 [expr {$bus(n) + 1.25}]
rect metal4 -52.0 [expr {$bus(p) - 0.5}] 23.0 [expr {$bus(p) + 0.5}]
rect metal4 -23.0 [expr {$bus(n) - 0.5}] 52.0 [expr {$bus(n) + 0.5}]
rect metal7 -52.0 [expr {$bus(p) + 1.25}] -50.0 $track_top
rect metal7  50.0 [expr {$bus(n) - 1.25}]  52.0 $track_top
stack metal4 metal7 -51.0 $track_top
stack metal4 metal7  51.0 $track_top
track $track_top -51.5 -3.2
track $track_top   3.2 51.5

# dummy ring: both plates strapped to the neighbours and tied to vss
set ring {0 0  0 1  0 2  0 3  0 4  0 5  1 5  2 5  3 5  3 4  3 3  3 2  3 1  3 0  2 0  1 0  0 0}
for {set i 0} {$i < 16} {incr i} {
    set ax [lindex $columns [lindex $ring [expr {2 * $i + 1}]]]
    set ay [lindex $rows    [lindex $ring [expr {2 * $i}]]]
    set bx [lindex $columns [lindex $ring [expr {2 * $i + 3}]]]
    set by [lindex $rows    [lindex $ring [expr {2 * $i + 2}]]]
    rect metal6 [expr {min($ax, $bx) - 1.0}] [expr {min($ay, $by) - 1.0}] [expr {max($ax, $bx) + 1.0}] [expr {max($ay, $by) + 1.0}]
    rect metal5 [expr {min($ax, $bx) - 1.0}] [expr {min($ay, $by) - 1.0}] [expr {max($ax, $bx) + 1.0}] [expr {max($ay, $by) + 1.0}]
    set mx [expr {($ax + $bx) / 2.0}]
    set my [expr {($ay + $by) / 2.0}]
    rect via5 [expr {$mx - 0.31}] [expr {$my - 0.31}] [expr {$mx + 0.31}] [expr {$my + 0.31}]
}
set track_dummy 21.0
foreach x {-40 40} {
    rect metal5 [expr {$x - 0.5}] [expr {[lindex $rows 3] - 7.0}] [expr {$x + 0.5}] [expr {$track_dummy - 0.15}]
    via_at via4 $x $track_dummy
}

# ---------------------------------------------------------------------------
# Supplies and long risers
# ---------------------------------------------------------------------------
track $track_dummy  -58.2 58.2
track $track_sub    -58.2 58.2
track $track_vss    -58.2 58.2
track $track_vdd    -56.2 56.2
track $track_pull_b -53.2 8.0
foreach x {-58.0 58.0} {
    riser $x $down(vss) $track_dummy
    foreach y [list $track_vss_low $track_vss $track_sub] {via_at via4 $x $y}
}
riser -56.0 $down(vdd) $track_vdd
via_at via4 -56.0 $track_vdd_low
riser -54.0 $down(vdbl) $track_vdbl
riser -53.0 $up(p1d_b) $track_pull_b
track $track_vin -40.0 -3.2
track $track_vin   3.2 40.0

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
pin vdd    metal4 -57.0 $down(vdd)
pin vss    metal4 -57.0 $track_vss
pin en     metal4 -62.0 [expr {$row_doubler + 16.0}]
pin vinp   metal4 -39.5 $track_vin
pin vinn   metal4  39.5 $track_vin
pin p1     metal4  45.0 $up(p1)
pin p2     metal4 -45.0 $up(p2)
pin p1d    metal4  45.0 $up(p1d)
pin p1d_b  metal4 -45.0 $up(p1d_b)
pin ibias  metal4  13.0 $track_ibias
pin topp   metal4 -45.0 $track_top
pin topn   metal4  45.0 $track_top
pin botp   metal4 -51.5 $bus(p)
pin botn   metal4  51.5 $bus(n)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
flatten $cell
load $cell
gds write build/layout/$cell.gds
quit -noprompt
