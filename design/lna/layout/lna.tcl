# LNA core laid out whole (issue 8): the two SCA segments (design/sca/sca.sch coarse, sca_fine.sch
# fine), the tail DAC (design/idac/idac.sch), the LNA core (design/lna/lna_core.sch) with the places
# of its spirals, and the whole "lna" as the benches connect it (design/lna/tb/lna_board.spice):
# core + both SCA segments on the dummy tank ntankd + the DAC (output iref, the replica loop's input).
# Built by src/twnotch/magic.py (`twnotch layout lna`), which sets ::TWLIB, ::TW_OUT,
# ::TW_NETLIST(<cell>) (xschem LVS netlists, spirals as kit inductor devices), ::TW_SPIRAL(<dev>)
# (footprints from twnotch.inductor.design.DESIGN_SPIRALS) and ::TW_FAULT (planted-fault tests).
# Device sizes and nets come from the netlists; only the grouping into rows is written here.
source $::TWLIB
set tw::POWER {vdd vss gnd}
file delete -force [file join $::TW_OUT lna_core_spirals.txt]

proc fing {d} { return [lrepeat [expr {int([tw::dget $d ng] * [tw::dget $d m])}] $d] }
# interleave two equal devices A B as ABBA ABBA ... (common centroid, one shared source strip)
proc abba {a b} {
    set n [expr {int([tw::dget $a ng] * [tw::dget $a m])}]
    set nb [expr {int([tw::dget $b ng] * [tw::dget $b m])}]
    if {$n != $nb} { error "abba: $a has $n fingers, $b has $nb" }
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r [expr {($i % 2) ? $b : $a}] [expr {($i % 2) ? $a : $b}] }
    return $r
}
proc single {label d} { return [list $label [concat D [fing $d] D]] }

# ---------------------------------------------------------------- cell idac
tw::read_netlist $::TW_NETLIST(idac) idac
tw::begin idac
set mir {}; set sw {}
foreach d [tw::devices M*] {
    if {[tw::net $d g] eq [tw::net MMREF g]} { lappend mir $d } else { lappend sw $d }
}
tw::auto_rows n vss $mir 140.0
tw::auto_rows n vss $sw 140.0
tw::res_row [tw::devices R*]
tw::finish $tw::ports
save idac

# ---------------------------------------------------------------- cell lna_core
# RF floor plan: the four spirals in two rows with their pins facing the circuit between them.
#   bottom: Ln, Lnd (mirrored, pins up); above them the notch tank caps Cn/Cnd on the ntank/ntankd
#           pins and a Cdec unit on each supply pin; then the negative-Gm pair midway between the
#           two tank pins (symmetric), the notch stage M2 on the Ln tank pin; bias and resistors;
#           M1 under the Ls pin; Cd on the Ld pin, Cc beside it, Cin; a Cdec unit on the Ld supply
#           pin and one on the Ls ground pin (bottom plate)
#   top:    Ls, Ld (as drawn, pins down)
# The netlist router (tw::finish) connects every pin as in the other blocks (LVS by construction);
# the RF current takes the TopMetal1 straps drawn here, in parallel: spiral stub -> tank/decoupling
# capacitor plate -> via stack onto the device's Metal3 track.  Every spiral stub lands on a device
# terminal (a MIM plate or M1's source track), so the RC extraction has a node at the stub
# (twnotch.lna_layout.extracted_core attaches the spiral model there).
tw::read_netlist $::TW_NETLIST(lna_core) lna_core
tw::begin lna_core
set tw::WIDE {in 4.0 s1 6.0 d1 6.0 ntank 3.0 ntankd 3.0 g1 4.0 g2 2.0 out 3.0}
set tw::CAPRF 1
set tw::PTRW 6.0
set SW 10.0    ;# TopMetal1 strap width (um)

# one MIM unit of device c, MIM left edge xa, row base y0 (tw::cap_row's drawing, CAPRF form);
# returns {xa ya xb yb xright}
proc cap_unit {c xa y0} {
    set w [tw::snap [expr {[tw::dget $c w]*1e6}]]; set l [tw::snap [expr {[tw::dget $c l]*1e6}]]
    set xa [tw::snap $xa]; set ya [expr {$y0 + 1.6}]
    set xb [expr {$xa + $w}]; set yb [expr {$ya + $l}]
    tw::R m5 [expr {$xa-0.6}] [expr {$ya-0.6}] [expr {$xb+0.6}] [expr {$yb+0.6}]
    tw::R mimcap $xa $ya $xb $yb
    tw::R mimcc [expr {$xa+0.2}] [expr {$ya+0.2}] [expr {$xb-0.2}] [expr {$yb-0.2}]
    set xp [expr {$xa + 0.5}]; set yp [expr {$y0 + 0.8}]
    tw::R m5 [expr {$xp-0.7}] [expr {$yp-0.7}] [expr {$xp+0.7}] [expr {$ya}]
    tw::via_array v4 $xp $yp 3 3; tw::via_array v3 $xp $yp 3 3; tw::via_array v2 $xp $yp 3 3
    tw::pin [tw::net $c n] $xp $yp 1.2
    set xt [expr {$xb + 2.6}]
    tw::R m6 [expr {$xb-1.0}] [expr {$ya+0.2}] [expr {$xt+1.0}] [expr {$ya+2.8}]
    tw::R m5 [expr {$xt-0.9}] [expr {$ya+0.3}] [expr {$xt+0.9}] [expr {$ya+2.7}]
    tw::R via5 [expr {$xt-0.5}] [expr {$ya+0.9}] [expr {$xt+0.5}] [expr {$ya+1.9}]
    set ys [expr {$y0 + 0.8}]
    tw::R m5 [expr {$xt-0.7}] [expr {$ys-0.7}] [expr {$xt+0.7}] [expr {$ya+0.3}]
    tw::via_array v4 $xt $ys 3 3; tw::via_array v3 $xt $ys 3 3; tw::via_array v2 $xt $ys 3 3
    tw::pin [tw::net $c p] $xt $ys 1.2
    return [list $xa $ya $xb $yb [expr {$xt + 1.0}]]
}
# a row of MIM units centred at given x: {{dev xcentre} ...}; returns {dev {xa ya xb yb}} per unit
proc caps_at {list} {
    set y0 $tw::ycur; set ytop $y0; set xr 0.0; set res {}
    foreach it $list {
        lassign $it c xc
        set w [expr {[tw::dget $c w]*1e6}]; set l [expr {[tw::dget $c l]*1e6}]
        set g [cap_unit $c [expr {$xc - $w/2.0}] $y0]
        lappend res [lrange $g 0 3]
        set xr [expr {max($xr, [lindex $g 4])}]
        set ytop [expr {max($ytop, [lindex $g 3] + 1.2)}]
    }
    tw::_end_row $y0 $ytop $xr
    return $res
}
# one spiral place: winding centre cx cy; raw 0: mirrored about x (pins above), 1: as drawn (pins
# below).  TopMetal1 stub on each pin (the straps drawn after tw::finish join it to its device; ri is
# unused).  Returns {x_p1 x_p2 y_stub_end} (stub's far end).
proc spiral_at {d cx cy raw {ri ""}} {
    lassign $::TW_SPIRAL($d) half ypin xa xu w ext
    set cx [tw::snap $cx]; set cy [tw::snap $cy]
    set f [open [file join $::TW_OUT lna_core_spirals.txt] a]
    puts $f "$d $cx $cy [expr {$raw ? "r" : "m"}]"
    close $f
    set s [expr {$raw ? -1 : 1}]
    set ypt [expr {$cy - $s * $ypin}]
    foreach {xp term} [list $xa p1 $xu p2] {
        set px [expr {$cx + $xp}]
        set n [tw::net $d $term]
        if {[info exists ::TW_PINNET($d,$term)]} { set n $::TW_PINNET($d,$term) }
        tw::R m6 [expr {$px-$w/2}] [expr {$ypt-$s*2.0}] [expr {$px+$w/2}] [expr {$ypt+$s*7.0}]
        # no via stack down to the router: every stub is strapped on the top metals to its device
        # (a via stack here put the extracted spiral terminal behind ~2 ohm of Via2-Via4 cuts)
        # (Magic's extresist keeps only nodes where current enters or leaves: the stub gets a node from
        # a port label -- gnd, vdd, ntank, ntankd are put on stubs below; s1 and d1 get one in
        # twnotch.lna_layout.extracted_core's extraction run)
    }
    return [list [expr {$cx + $xa}] [expr {$cx + $xu}] [expr {$ypt + $s*7.0}]]
}
# after tw::finish: the Metal3 track of net n in the channel of row ri: {y x0 x1}
proc track_of {ri n} {
    lassign [lindex $tw::rows $ri] y0 ytop ch0 nets
    set yc $ch0; set yt ""
    foreach m $nets {
        set ww [tw::_wide $m]; set pw [tw::_is_power $m]
        if {$ww > 0} { set y [expr {$yc + 0.30 + $ww/2.0}]; set yc [expr {$yc + $ww + 0.60}]
        } elseif {$pw} { set y [expr {$yc + 0.15 + $tw::PTRW/2.0}]; set yc [expr {$yc + $tw::PTRW + 0.30}]
        } else { set y [expr {$yc + 0.275}]; set yc [expr {$yc + $tw::TRK}] }
        if {$m eq $n} { set yt $y }
    }
    if {$yt eq ""} { error "track_of: net $n has no track in row $ri" }
    set xs {}
    foreach p $tw::pins { if {[lindex $p 3] == $ri && [lindex $p 0] eq $n} { lappend xs [lindex $p 1] } }
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {[dict exists $tw::trunk_info($tw::cell) $n]} { set x1 [lindex [dict get $tw::trunk_info($tw::cell) $n] 0] }
    return [list $yt [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $x1]
}
# TopMetal1 strap of width sw from (x, y) vertically to net n's track in row ri, then along the
# track to x_land (clamped into the track), and a via stack (TopVia1, Via4, Via3 arrays) onto it
proc strap_to_track {n x y ri sw {xland ""}} {
    lassign [track_of $ri $n] yt tx0 tx1
    if {$xland eq ""} { set xland $x }
    set ww [tw::_wide $n]; if {$ww <= 0} { set ww 1.2 }
    # a landing beyond the track's ends: the track is extended to it
    if {$xland < $tx0 + 2.0} { tw::R m3 [expr {$xland-2.0}] [expr {$yt-$ww/2.0}] [expr {$tx0+0.5}] [expr {$yt+$ww/2.0}] }
    if {$xland > $tx1 - 2.0} { tw::R m3 [expr {$tx1-0.5}] [expr {$yt-$ww/2.0}] [expr {$xland+2.0}] [expr {$yt+$ww/2.0}] }
    set ny [expr {max(1, int(($ww - 0.40) / 0.45) + 1)}]
    set h [expr {$sw/2.0}]
    tw::R m6 [expr {$x-$h}] $y [expr {$x+$h}] [expr {$yt + ($yt > $y ? 1 : -1) * $h}]
    # along the track only as far as the via stack's pad (straps of two nets may meet head on)
    if {$xland < $x} { set xa [expr {$xland-2.2}]; set xb [expr {$x+$h}] } else { set xa [expr {$x-$h}]; set xb [expr {$xland+2.2}] }
    if {abs($xland-$x) < $h} { set xa [expr {min($xa,$x-$h)}]; set xb [expr {max($xb,$x+$h)}] }
    tw::R m6 $xa [expr {$yt-$h}] $xb [expr {$yt+$h}]
    tw::via_array v3 $xland $yt 3 $ny
    tw::via_array v4 $xland $yt 3 $ny
    tw::R m5 [expr {$xland-2.2}] [expr {$yt-$h+0.5}] [expr {$xland+2.2}] [expr {$yt+$h-0.5}]
    tw::R via5 [expr {$xland-1.6}] [expr {$yt-$h+1.1}] [expr {$xland+1.6}] [expr {$yt+$h-1.1}]
}

# A stack's gate contacted at both ends (the RF input M1 and the notch stage M2: 10 um fingers
# contacted at one end put ~1/3 of a finger's poly in series with the gate): the fingers are carried
# down to a second poly bar under the diffusion, both bars Metal1-strapped and contacted at every
# gate, joined by a Metal2 link in the stack's free left column, and a second gate pin (riser to the
# channel) there, in parallel with tw::stack's right-end one.  label: the stack; n: its gate net; ri: row.
proc gate_both {label n ri} {
    set e [lsearch -index 0 -inline $tw::fingers $label]
    lassign $e lb flist xs yd0 yd1
    lassign [lindex $tw::rows $ri] y0
    set BAR $tw::BAR
    set d [lindex [lsearch -all -inline -not $flist D] 0]
    set lg [expr {[tw::dget $d l]*1e6}]
    set gxs {}
    foreach f $flist x $xs { if {$f ne "D"} { lappend gxs $x } }
    set x0 [expr {[lindex $xs 0] - $lg/2.0 - 1.0}]
    set xl [expr {$x0 + 0.25}]
    set ybt0 [expr {$y0 + $tw::TAPH + 0.30}]
    set ytp0 [expr {$yd1 + 0.40}]
    foreach xc $gxs { tw::R poly [expr {$xc-$lg/2.0}] [expr {$ybt0+$BAR/2.0}] [expr {$xc+$lg/2.0}] $yd0 }
    set xb [expr {[lindex $gxs end] + 0.15}]
    foreach yb0 [list $ybt0 $ytp0] {
        tw::R poly [expr {$xl-0.15}] $yb0 $xb [expr {$yb0+$BAR}]
        tw::R m1 [expr {$xl-0.15}] [expr {$yb0+0.03}] $xb [expr {$yb0+$BAR-0.03}]
        foreach xc [concat $gxs [list $xl]] {
            tw::R pc [expr {$xc-0.08}] [expr {$yb0+0.10}] [expr {$xc+0.08}] [expr {$yb0+$BAR-0.10}]
        }
    }
    # Via1 cuts: along the whole bottom bar (no Metal2 riser crosses it: the source/drain risers go up)
    # under a Metal2 strap, and two at the left end of the top bar
    set yc [expr {$ybt0 + $BAR/2.0}]
    for {set x $xl} {$x < $xb - 0.2} {set x [expr {$x + 0.5}]} { tw::via v1 $x $yc }
    tw::R m2 [expr {$x0-0.3}] [expr {$yc-0.35}] $xb [expr {$yc+0.35}]
    foreach x [list $xl [expr {$xl + 0.45}]] { tw::via v1 $x [expr {$ytp0+$BAR/2.0}] }
    # the link: a 1.3 um Metal2 column in the stack's free left end, bottom bar to top bar
    tw::R m2 [expr {$x0-0.3}] [expr {$yc-0.35}] [expr {$x0+1.0}] [expr {$ytp0+$BAR/2.0+0.15}]
    lappend tw::pins [list $n [expr {$x0+0.35}] [expr {$ytp0+$BAR/2.0}] $ri 1.2]
}
# -- bottom: notch tank spirals (mirrored, pins up)
# planted fault "notch_open": the notch spiral's tank pin left off the ntank wire (an open)
if {$::TW_FAULT eq "notch_open"} { set ::TW_PINNET(LLn,p2) ntank_cut }
set gap [expr {$::TW_FAULT eq "spacing" ? -0.45 : 4.0}]
lassign $::TW_SPIRAL(LLn) hn ypn
set Rn [expr {[lindex $::TW_SPIRAL(LLn) 0] + [lindex $::TW_SPIRAL(LLn) 5]}]
set y0 $tw::ycur
set cyn [expr {$y0 + $Rn}]
set cxn [expr {0.5 + $Rn}]
set cxnd [expr {$cxn + 2*$Rn + $gap}]
# Lnd on the left, Ln on the right: the notch tank pin (and M2 on it) then sits under Ld's drain pin,
# so the notch stage's gate (Cc -> M2) and its output (M2 -> RL) are short local routes
lassign [spiral_at LLnd $cxn $cyn 0] xnd1 xnd2 ysnd
lassign [spiral_at LLn $cxnd $cyn 0] xn1 xn2 ysn
# positional names (left / right spiral's supply and tank pins)
set xL1 $xnd1; set xL2 $xnd2; set ysL $ysnd; set xR1 $xn1; set xR2 $xn2; set ysR $ysn
tw::_end_row $y0 [expr {$cyn - $ypn + [lindex $::TW_SPIRAL(LLn) 5]}] [expr {$cxnd + $Rn}]
set rowN 0
# the spirals are merged into the GDS later: mark their extent (non-electrical comment paint, not
# written to GDS) so that the cell's bounding box, by which the parent places it, covers them
tw::R comment 0.5 $y0 1.5 [expr {$y0+1.0}]
# -- tank caps and supply decoupling on the notch spirals' pins
set ctl [list [list CCdec $xL1] [list CCnd $xL2] [list CCdec $xR1] [list CCn $xR2]]
# the tail node's RF filter cap (replica-loop sense, vtn) in the gap between the left tank cap and the
# right supply Cdec, under the pair
if {[llength [tw::devices CCtf]]} {
    set wtf [expr {[tw::dget CCtf w]*1e6}]
    set ga [expr {$xL2 + [tw::dget CCnd w]*0.5e6 + 3.6 + 1.0 + 3.0}]
    set gb [expr {$xR1 - [tw::dget CCdec w]*0.5e6 - 0.6 - 3.0}]
    if {$gb - $ga < $wtf + 3.6 + 1.0} { error "Ctf ($wtf um) does not fit between Cnd and the Cdec ([expr {$gb-$ga}] um)" }
    lappend ctl [list CCtf [expr {($ga + $gb - 4.6) / 2.0}]]
}
set cn [caps_at $ctl]
set kCn 3; set kCnd 1
set rowCN 1
# -- negative-Gm pair ABBA midway between the tank pins (symmetric), tail beside it
set xmid [expr {($xn2 + $xnd2) / 2.0}]
set tw::RING 1
tw::mos_row n gnd [list [list ngm [concat D [abba MM3 MM4] D]]] [expr {$xmid - 7.0}]
set rowGM 2
set tl [list [single mt MMt]]
if {[llength [tw::devices MMtd]]} { lappend tl [single mtd MMtd] }
tw::mos_row n gnd $tl [expr {$xmid - 12.0}]
set rowT 3
# -- notch stage M2 on the Ln tank pin's column, its bias beside it
tw::mos_row p vdd [list [single m2 MM2] [single mbp MMbp]] [expr {$xn2 - 4.0}]
set rowM2 4
gate_both m2 [tw::net MM2 g] $rowM2
# the top spirals' pins (M1 goes under the Ls source pin, the bias beside it)
lassign $::TW_SPIRAL(LLs) hs yps xas xus ws exs
lassign $::TW_SPIRAL(LLd) hd ypd xad xud wd exd
set Rs [expr {$hs + $exs}]; set Rd [expr {$hd + $exd}]
set cxs [expr {0.5 + $Rs}]
set cxd [expr {$cxs + $Rs + 4.0 + $Rd}]
set xs1 [expr {$cxs + $xas}]; set xs2 [expr {$cxs + $xus}]
set xd1 [expr {$cxd + $xad}]; set xd2 [expr {$cxd + $xud}]
set xm1 [expr {$xs1 + 10.0}]        ;# M1's row start
# -- bias mirrors (M1's) beside M1's column
tw::mos_row n gnd [list [single mb1 MMb1] [single mbn MMbn]] [expr {$xm1 + 45.0}]
set tw::RING 0
# -- resistors at their devices: Rbg1 (g1 end) just right of M1, Rref beside it; RL (out end) and
#    Rbg2 (g2 end) at M2's column
# (tw::res_row with each resistor's x place)
proc res_at {list} { tw::res_row [lmap it $list {lindex $it 0}] [lmap it $list {lindex $it 1}] }
set xrb1 [expr {$xm1 + 17.0}]
set xrl [expr {$xn2 - 8.2}]
set rl [list [list RRbg1 $xrb1] [list RRref [expr {$xrb1 + 23.0}]] [list RRL $xrl] [list RRbg2 [expr {$xrl + 4.7}]]]
res_at $rl
set rowR [expr {[llength $tw::rows] - 1}]
# the tail filter resistor (nt -> vtn, long) in a row of its own, its nt end under the pair
set rowRtf ""
if {[llength [tw::devices RRtf]]} {
    res_at [list [list RRtf [expr {($xn2 + $xnd2) / 2.0 - 8.0}]]]
    set rowRtf [expr {[llength $tw::rows] - 1}]
}
set tw::RING 1
tw::mos_row n gnd [list [single m1 MM1]] $xm1
set tw::RING 0
set rowM1 [expr {[llength $tw::rows] - 1}]
gate_both m1 [tw::net MM1 g] $rowM1
# -- Cdec on the Ls ground pin (bottom plate), Cin, Cdec on the Ld supply pin, Cd on the Ld pin, Cc
set wdec [expr {[tw::dget CCdec w]*1e6}]
set win [expr {[tw::dget CCin w]*1e6}]
set wd [expr {[tw::dget CCd w]*1e6}]; set wc [expr {[tw::dget CCc w]*1e6}]
set xin0 [expr {$xs2 + $wdec/2.0 + 6.0 + $win/2.0}]
set xcc [expr {$xd2 + $wd/2.0 + 6.5 + $wc/2.0}]
set ct [caps_at [list [list CCdec $xs2] [list CCin $xin0] [list CCin [expr {$xin0 + $win + 6.0}]] \
                     [list CCdec $xd1] [list CCd $xd2] [list CCc $xcc]]]
set rowCT [expr {[llength $tw::rows] - 1}]
# -- top: Ls, Ld as drawn (pins down, facing the caps); pins into the rows below's channels
set ytop_caps [lindex [lindex $tw::rows $rowCT] 1]
set ychan [expr {$tw::ycur + 8.0}]
set cys [expr {$ychan - $yps}]
set cyd [expr {$ychan - $ypd}]
set cyt [expr {max($cys, $cyd)}]
spiral_at LLs $cxs $cyt 1 $rowCT
spiral_at LLd $cxd $cyt 1 $rowCT
# s1 has no track in the caps' channel: its stub's pin goes to M1's channel
set tw::pins [lmap p $tw::pins {
    if {[lindex $p 0] eq "s1" && [lindex $p 3] == $rowCT} { lset p 3 $rowM1 }; set p }]
set ypin_s [expr {$cyt + $yps}]
set y0 $tw::ycur
tw::_end_row $y0 [expr {$cyt + $Rd}] [expr {$cxd + $Rd}] 1
tw::R comment [expr {$cxd + $Rd - 1.0}] [expr {$cyt + $Rd - 1.0}] [expr {$cxd + $Rd}] [expr {$cyt + $Rd}]
tw::finish $tw::ports
# the router's rows, nets and pin spans (build/layout/lna/lna_core_rows.txt: where the wires are)
set f [open [file join $::TW_OUT lna_core_rows.txt] w]
foreach r $tw::rows ri [tw::_range [llength $tw::rows]] {
    lassign $r y0 ytop ch0 nets
    foreach n $nets {
        set xs {}
        foreach p $tw::pins { if {[lindex $p 3] == $ri && [lindex $p 0] eq $n} { lappend xs [lindex $p 1] } }
        set tr [expr {[dict exists $tw::trunk_info(lna_core) $n] ? [dict get $tw::trunk_info(lna_core) $n] : "-"}]
        puts $f "row $ri y0 $y0 ytop $ytop ch $ch0 net $n pins [lsort -real $xs] trunk $tr"
    }
}
close $f

# -- RF straps (TopMetal1)
# tank: Ln / Lnd tank stub -> Cn / Cnd top plate -> the pair's drain tracks (mirror images) and M2
lassign [lindex $cn $kCn] a ya b yb
if {$::TW_FAULT ne "notch_open"} {
    tw::R m6 [expr {$xn2-9.0}] [expr {$ysn-1.0}] [expr {$xn2+9.0}] [expr {$ya+$SW}]
}
# landing points on the pair's drain tracks: mirror images about the pair's centre
set gx {}
foreach p $tw::pins { if {[lindex $p 3] == $rowGM && [lindex $p 0] in {ntank ntankd}} { lappend gx [lindex $p 1] } }
set gx0 [tcl::mathfunc::min {*}$gx]; set gx1 [tcl::mathfunc::max {*}$gx]
set gxc [expr {($gx0 + $gx1) / 2.0}]; set gdx [expr {max(3.6, ($gx1 - $gx0) / 2.0 - 2.2)}]
strap_to_track ntank $xn2 [expr {$ya+1.0}] $rowGM $SW [expr {$gxc + $gdx}]
strap_to_track ntank $xn2 [expr {$ya+1.0}] $rowM2 $SW
lassign [lindex $cn $kCnd] a ya b yb
tw::R m6 [expr {$xnd2-9.0}] [expr {$ysnd-1.0}] [expr {$xnd2+9.0}] [expr {$ya+$SW}]
strap_to_track ntankd $xnd2 [expr {$ya+1.0}] $rowGM $SW [expr {$gxc - $gdx}]
# supply pins of the notch spirals -> Cdec top plates
foreach k {0 2} x [list $xL1 $xR1] ys [list $ysL $ysR] {
    lassign [lindex $cn $k] a ya b yb
    tw::R m6 [expr {$x-9.0}] [expr {$ys-1.0}] [expr {$x+9.0}] [expr {$ya+$SW}]
}
# Ls: source stub -> M1's s1 track; ground stub -> Cdec bottom plate (Metal5)
strap_to_track s1 $xs1 [expr {$ypin_s - 5.0}] $rowM1 12.0
lassign [lindex $ct 0] a ya b yb
set ycd0 $yb
tw::R m5 [expr {$xs2-8.0}] [expr {$yb}] [expr {$xs2+8.0}] [expr {$ypin_s - 2.0}]
tw::R via5 [expr {$xs2-7.0}] [expr {$ypin_s - 6.5}] [expr {$xs2+7.0}] [expr {$ypin_s - 2.6}]
# Ld: supply stub -> Cdec top plate; drain stub -> Cd top plate -> M1's d1 track; Cc's plate beside
lassign [lindex $ct 3] a ya b yb
tw::R m6 [expr {$xd1-9.0}] [expr {$yb-$SW}] [expr {$xd1+9.0}] [expr {$cyt + $ypd - 5.0}]
lassign [lindex $ct 4] a ya b yb
tw::R m6 [expr {$xd2-6.0}] [expr {$ya+2.0}] [expr {$xd2+6.0}] [expr {$cyt + $ypd - 5.0}]
set dx {}
foreach p $tw::pins { if {[lindex $p 3] == $rowM1 && [lindex $p 0] eq "d1"} { lappend dx [lindex $p 1] } }
strap_to_track d1 $xd2 [expr {$ya+2.0}] $rowM1 $SW [expr {([tcl::mathfunc::min {*}$dx] + [tcl::mathfunc::max {*}$dx]) / 2.0}]
lassign [lindex $ct 5] a2 ya2 b2 yb2
tw::R m6 [expr {$b-1.0}] [expr {$ya+0.2}] [expr {$a2+2.0}] [expr {$ya+0.2+$SW}]

# Supply and ground on the top metals (the tank currents close through them):
#  gnd: Metal5 bar through the four bottom plates of the notch row (Cdec, Cn, Cdec, Cnd), TopMetal2
#       verticals from it to the top row (left: to the Ls ground pin's Cdec, the gnd port; right: to
#       Cd's bottom plate), TopMetal2 across the top-left, Metal5 through Ld's Cdec plate to Cd
#  vdd: TopMetal2 spine from the Lnd supply pin's Cdec up to the Ld supply pin's Cdec (vdd port),
#       TopMetal2 across the notch row's channel to the Ln supply pin's Cdec (Metal5 under the gnd
#       vertical where they cross)
proc stack57 {x y hw} {
    tw::R m5 [expr {$x-$hw-0.6}] [expr {$y-$hw-0.6}] [expr {$x+$hw+0.6}] [expr {$y+$hw+0.6}]
    tw::R via5 [expr {$x-$hw}] [expr {$y-$hw}] [expr {$x+$hw}] [expr {$y+$hw}]
    tw::R m6 [expr {$x-$hw-1.0}] [expr {$y-$hw-1.0}] [expr {$x+$hw+1.0}] [expr {$y+$hw+1.0}]
    tw::R via6 [expr {$x-$hw}] [expr {$y-$hw}] [expr {$x+$hw}] [expr {$y+$hw}]
    tw::R m7 [expr {$x-$hw-1.0}] [expr {$y-$hw-1.0}] [expr {$x+$hw+1.0}] [expr {$y+$hw+1.0}]
}
proc stack67 {x y hw {hy ""}} {
    if {$hy eq ""} { set hy $hw }
    tw::R m6 [expr {$x-$hw-1.0}] [expr {$y-$hy-1.0}] [expr {$x+$hw+1.0}] [expr {$y+$hy+1.0}]
    tw::R via6 [expr {$x-$hw}] [expr {$y-$hy}] [expr {$x+$hw}] [expr {$y+$hy}]
    tw::R m7 [expr {$x-$hw-1.0}] [expr {$y-$hy-1.0}] [expr {$x+$hw+1.0}] [expr {$y+$hy+1.0}]
}
set GW 10.0
lassign [lindex $tw::rows $rowCN] cY0 cYt cCh
lassign [lindex $tw::rows $rowCT] tY0 tYt tCh
# bottom gnd bar (Metal5) through the notch row's bottom plates
lassign [lindex $cn 0] a0 ya0 b0 yb0
lassign [lindex $cn 3] a3 ya3 b3 yb3
set ygb [expr {$ya0 + 11.0}]
# the bar as tall as the tank caps allow (clear of the top terminals' Metal5 islands at ya+0.3..2.7)
set hmin 1e9
foreach c $cn { lassign $c a ya b yb; set hmin [expr {min($hmin, $yb - $ya)}] }
tw::R m5 [expr {$b0}] [expr {$ya0 + 4.0}] [expr {$a3}] [expr {max($ygb + 5.0, $ya0 + $hmin - 1.0)}]
lassign [lindex $cn 1] a1 ya1 b1 yb1
lassign [lindex $cn 2] a2 ya2 b2 yb2
set xgl [expr {($b0 + 3.6 + $a1 - 0.6) / 2.0}]      ;# between Ln's Cdec (its tab) and Cn
set xgr [expr {($b2 + 3.6 + $a3 - 0.6) / 2.0}]      ;# between Lnd's Cdec and Cnd
stack57 $xgl $ygb 6.0
stack57 $xgr $ygb 6.0
# top row: gnd spots left of Ls's Cdec, between Cin and Ld's Cdec, and left of Cd
lassign [lindex $ct 0] c0a c0ya c0b c0yb
lassign [lindex $ct 2] c2a c2ya c2b c2yb
lassign [lindex $ct 3] c3a c3ya c3b c3yb
lassign [lindex $ct 4] c4a c4ya c4b c4yb
set ygt [expr {$c0ya + 11.0}]
set xtl [expr {$c0a - 0.6 - 9.0}]
set xtm [expr {($c2b + 3.6 + $c3a - 0.6) / 2.0}]
set xtr [expr {($c3b + 3.6 + $c4a - 0.6) / 2.0}]
# (as tall as the plates they join allow, clear of the top terminals' Metal5 islands)
tw::R m5 [expr {$xtl}] [expr {$ygt-5.0}] [expr {$c0a}] [expr {$c0ya + ($c0yb-$c0ya) - 1.0}]
tw::R m5 [expr {$xtm}] [expr {$c0ya + 4.0}] [expr {$c3a}] [expr {$c0ya + min($c2yb-$c2ya, $c3yb-$c3ya) - 1.0}]
tw::R m5 [expr {$c3b}] [expr {$c0ya + 4.0}] [expr {$c4a}] [expr {max($ygt+5.0, $c0ya + ($c4yb-$c4ya) - 1.0)}]
stack57 $xtl $ygt 3.0
stack57 $xtm $ygt 3.0
stack57 $xtr $ygt 3.0
# TopMetal2: left vertical, top-left horizontal, right vertical (the verticals and the bottom piece
# 20 um wide: the notch tanks' and the SCAs' ground currents take them)
set h [expr {$GW/2.0}]
set hg 10.0
# The two notch tanks are driven differentially by the negative-Gm pair: the loop between them closes
# through the supply and the ground of the notch row, so these are joined directly across the row
# (TopMetal2 gnd band above the tank caps' height, over Ctf and the Ln Cdec, from the left stack to the
# right vertical; TopMetal2 vdd band in the channel above).  Both gnd verticals run up to the top row
# (the gnd port is there, and the SCAs' ground current comes through it in the benches); where the
# left one crosses the vdd band, the band steps down onto a short, wide TopMetal1 bridge.
set ygh0 [expr {$ya0 + $hmin + 3.5}]
set ygh1 [expr {$ya0 + 56.0}]
tw::R m7 [expr {$xgl-$hg}] [expr {$ygb-$hg}] [expr {$xgl+$hg}] [expr {$ygt+$h}]
tw::R m7 [expr {$xgl-$hg}] $ygh0 [expr {$xtr+$hg}] $ygh1
tw::R m7 [expr {$xtl-$h}] [expr {$ygt-$h}] [expr {$xtm+$h}] [expr {$ygt+$h}]
# the Ls ground stub on TopMetal2 down to that horizontal (in parallel with its Metal5 strap; the gnd
# port is on that stub)
stack67 $xs2 [expr {$ypin_s - 3.5}] 2.0
tw::R m7 [expr {$xs2-8.0}] [expr {$ygt}] [expr {$xs2+8.0}] [expr {$ypin_s - 3.5}]
tw::R m7 [expr {$xtr-$hg}] [expr {$ygb-$hg}] [expr {$xtr+$hg}] [expr {$ygt+$h}]
tw::R m7 [expr {min($xgr,$xtr)-$hg}] [expr {$ygb-$hg}] [expr {max($xgr,$xtr)+$hg}] [expr {$ygb+$hg}]
# vdd: TopVia2 spots on the TopMetal1 over each supply-pin Cdec (notch row: in its channel; Ld: between
# its Cdec and its stub)
set yvb [expr {$cCh + 6.0}]
foreach k {0 2} x [list $xL1 $xR1] ys [list $ysL $ysR] {
    lassign [lindex $cn $k] a ya b yb
    # (18 um wide, as the stub's strap: 10 um put ~0.1 ohm between the Ln supply and the vdd band)
    tw::R m6 [expr {$x-9.0}] [expr {$yb-$SW}] [expr {$x+9.0}] [expr {$yvb+5.0}]
    stack67 $x $yvb 3.5 4.0
    if {$k == 0} {
        # the left one also straight from the supply stub (0.5 um out of the marker) up to it on
        # TopMetal2 (TopVia2 over the stub's width, ~40 cuts); the right one's TopMetal2 would cut
        # the gnd band, its stub reaches the band through the Cdec plate (TopMetal1)
        set wst [expr {[lindex $::TW_SPIRAL(LLn) 4] / 2.0 - 2.0}]
        stack67 $x [expr {$ys + 1.5}] $wst 4.0
        tw::R m7 [expr {$x-max($h,$wst+1.0)}] [expr {$ys - 3.5}] [expr {$x+max($h,$wst+1.0)}] [expr {$yvb}]
    }
}
set yvt [expr {$c3yb + 5.0}]   ;# clear of the spiral's IND marker (the kit measures d from the TopMetal2 extents)
stack67 $xd1 $yvt 6.0 3.0
set xsp [expr {($xR1 + $xd1) / 2.0}]
tw::R m7 [expr {min($xR1,$xd1)-$h-1.0}] [expr {$yvb-$h}] [expr {max($xR1,$xd1)+$h+1.0}] [expr {$yvb+$h}]
tw::R m7 [expr {$xsp-$hg}] [expr {$yvb-$h}] [expr {$xsp+$hg}] [expr {$yvt+$h}]
tw::R m7 [expr {min($xsp,$xd1)-$hg}] [expr {$yvt-$h}] [expr {max($xsp,$xd1)+$hg}] [expr {$yvt+$h}]
# across the notch row to the Lnd supply pin's Cdec (20 um tall: widened upwards, away from the tank
# plates), on a TopMetal1 bridge under the left gnd vertical
set hv2 [expr {$h + 10.0}]
set xb0 [expr {$xgl - $hg - 14.0}]; set xb1 [expr {$xgl + $hg + 14.0}]
tw::R m7 [expr {$xL1-max($h,$wst+1.0)}] [expr {$yvb-$h}] [expr {$xb0 + 8.0}] [expr {$yvb+$hv2}]
tw::R m7 [expr {$xb1 - 8.0}] [expr {$yvb-$h}] [expr {$xR1}] [expr {$yvb+$hv2}]
tw::R m6 $xb0 [expr {$yvb-$h}] $xb1 [expr {$yvb+$hv2}]
foreach xv [list [expr {$xb0 + 4.0}] [expr {$xb1 - 4.0}]] { stack67 $xv [expr {$yvb + 5.0}] 3.0 9.0 }
# the band's right part doubled on TopMetal1 (free there: the tank straps cross the channel at the Lnd and
# Ln tank pins, outside it), TopVia2 over its length: the differential current of the two notch tanks
# closes through this band (its 20 um of TopMetal2 alone were ~0.29 ohm, extracted)
set xv0 [expr {$xnd2 + $SW/2.0 + 5.0}]
tw::R m6 $xv0 [expr {$yvb-$h}] [expr {$xR1-8.0}] [expr {$yvb+$hv2}]
tw::R via6 [expr {$xv0+1.5}] [expr {$yvb-$h+1.5}] [expr {$xR1-9.5}] [expr {$yvb+$hv2-1.5}]
# the left gnd vertical 29.5 um wide above the vdd band (the gnd port's path down to the notch row;
# 30 um is the widest TopMetal2 without slits, Slt.c.TM2)
tw::R m7 [expr {$xgl-14.75}] [expr {$yvb+$hv2+6.0}] [expr {$xgl+14.75}] [expr {$ygt+$h}]
# input: the two Cin units' top plates joined (TopMetal1), their bottom plates (g1) strapped on
# Metal5 down to M1's gate track
lassign [lindex $ct 1] a ya b yb
lassign [lindex $ct 2] a2 ya2 b2 yb2
tw::R m6 [expr {$b-1.0}] [expr {$yb-$SW}] [expr {$a2+1.0}] [expr {$yb-1.0}]
foreach k {1 2} {
    lassign [lindex $ct $k] a ya b yb
    set xc [expr {($a+$b)/2.0}]
    lassign [track_of $rowM1 g1] yt
    tw::R m5 [expr {$xc-4.0}] [expr {$yt-1.0}] [expr {$xc+4.0}] [expr {$ya}]
    tw::via_array v4 $xc $yt 3 3
    tw::via_array v3 $xc $yt 3 3
}
# ports at the RF reference points, not at the router's trunks: ntank / ntankd on the Cn / Cnd
# plates (the tank node), in on the Cin plate, gnd on the Ls ground pin (the Cdec plate under it),
# vdd on the Ld supply pin (the Cdec plate under it)
proc move_port {n x y layer} {
    lassign [dict get $tw::trunk_info(lna_core) $n] tx tya tyb
    box values [tw::um [expr {$tx-0.1}]] [tw::um $tya] [tw::um [expr {$tx+0.1}]] [tw::um [expr {$tya+0.4}]]
    erase labels
    box values [tw::um [expr {$x-0.1}]] [tw::um [expr {$y-0.1}]] [tw::um [expr {$x+0.1}]] [tw::um [expr {$y+0.1}]]
    label $n FreeSans 0.3 0 0 0 c $layer
    port make [expr {[lsearch $tw::ports $n] + 1}]
    port class inout
    port use [expr {$n eq "vdd" ? "power" : ($n eq "gnd" ? "ground" : "signal")}]
}
# ports on spiral stubs, 2 um out of the marker, where the lead meets the stub: ntank / ntankd (the SCA's
# place) on the Ln / Lnd tank stubs, gnd on the Ls ground stub, vdd on the Ld supply stub; in on a Cin plate
move_port ntank $xn2 [expr {$ysn - 5.0}] metal6
move_port ntankd $xnd2 [expr {$ysnd - 5.0}] metal6
lassign [lindex $ct 1] a ya b yb
move_port in [expr {($a+$b)/2.0}] [expr {($ya+$yb)/2.0}] metal6
move_port gnd $xs2 [expr {$ypin_s - 2.0}] metal6
move_port vdd $xd1 [expr {$cyt + $ypd - 2.0}] metal6
# RF nets whose current takes the straps: the router's Metal3 tracks beyond the last device pin
# and its Metal4 trunk would only be dead-end stubs on the tank / load / input nodes (long thin
# lines: mostly fringe capacitance).  They are erased; a port keeps one thin (0.3 um) track in row
# `keep` and a short trunk there, for the parent's jumper (the SCA feed, the input).
proc cut_tails {n {keep ""}} {
    lassign [dict get $tw::trunk_info(lna_core) $n] tx tya tyb
    set ww [tw::_wide $n]
    foreach r $tw::rows ri [tw::_range [llength $tw::rows]] {
        if {$n ni [lindex $r 3]} continue
        lassign [track_of $ri $n] yt x0 x1
        set xm -1e9
        foreach p $tw::pins { if {[lindex $p 3] == $ri && [lindex $p 0] eq $n} { set xm [expr {max($xm, [lindex $p 1])}] } }
        set xe [expr {$xm + 3.0}]
        box values [tw::um $xe] [tw::um [expr {$yt-$ww/2.0}]] [tw::um [expr {$tx+$ww/2.0+0.5}]] [tw::um [expr {$yt+$ww/2.0}]]
        erase via3
        erase m3
        if {$ri eq $keep} {
            tw::R m3 [expr {$xe-0.5}] [expr {$yt-0.15}] [expr {$tx}] [expr {$yt+0.15}]
            set ykeep $yt
        }
    }
    box values [tw::um [expr {$tx-$ww/2.0-0.3}]] [tw::um [expr {$tya-$ww/2.0-0.7}]] [tw::um [expr {$tx+$ww/2.0+0.3}]] [tw::um [expr {$tyb+$ww/2.0+0.7}]]
    erase via3
    erase m4
    if {[info exists ykeep]} {
        tw::R m4 [expr {$tx-0.15}] [expr {$ykeep-1.6}] [expr {$tx+0.15}] [expr {$ykeep+1.6}]
        tw::via v3 $tx $ykeep
        dict set tw::trunk_info(lna_core) $n [list $tx [expr {$ykeep-1.0}] [expr {$ykeep+1.0}]]
    }
}
# ntank: no array on the notch tank any more (docs/sca.md), so no feed for a parent's jumper either (the
# thin Metal3 feed to the trunk field was ~11 fF of dead end on the notch tank)
cut_tails ntank
cut_tails ntankd $rowCN
cut_tails d1
cut_tails in $rowCT
# Local routes: the netlist router runs every net's Metal3 track from its pins to a Metal4 trunk at
# the cell's right edge (~550 um) -- on the RF nets mostly dead-end fringe capacitance.  g1, g2, out
# and nt are cut back to their pins and joined between rows by a Metal4 link at their own column.
# the pin xs of net n in row ri
proc pins_x {n ri} {
    set xs {}
    foreach p $tw::pins { if {[lindex $p 3] == $ri && [lindex $p 0] eq $n} { lappend xs [lindex $p 1] } }
    return $xs
}
proc track_w {n} {
    set ww [tw::_wide $n]
    if {$ww > 0} { return $ww }
    return [expr {[tw::_is_power $n] ? $tw::PTRW : $tw::TRW}]
}
# cut net n's track in row ri to [min, max] of its pins and the xs in `keep`
proc trim_track {n ri {keep {}}} {
    lassign [track_of $ri $n] yt x0 x1
    set ww [track_w $n]
    set xs [concat [pins_x $n $ri] $keep]
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.7}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.7}]
    # (+0.05: the 0.4 um pads of single cuts stand out of a 0.3 um track)
    set ya [tw::um [expr {$yt-$ww/2.0-0.05}]]; set yb [tw::um [expr {$yt+$ww/2.0+0.05}]]
    box values [tw::um $xb] $ya [tw::um [expr {$x1+$ww/2.0+0.8}]] $yb
    erase via3; erase m3
    if {$xa > $x0} {
        box values [tw::um [expr {$x0-0.5}]] $ya [tw::um $xa] $yb
        erase via3; erase m3
    }
    # extend to the kept xs
    tw::R m3 $xa [expr {$yt-$ww/2.0}] $xb [expr {$yt+$ww/2.0}]
    return $yt
}
# erase net n's Metal4 trunk (and its cuts)
proc erase_trunk {n} {
    lassign [dict get $tw::trunk_info(lna_core) $n] tx tya tyb
    set hw [expr {[track_w $n]/2.0 + 0.5}]
    box values [tw::um [expr {$tx-$hw}]] [tw::um [expr {$tya-[track_w $n]/2.0-0.8}]] [tw::um [expr {$tx+$hw}]] [tw::um [expr {$tyb+[track_w $n]/2.0+0.8}]]
    erase via3; erase m4
    dict unset tw::trunk_info(lna_core) $n
}
# net n local: tracks in rows `rl` cut to their pins and the column x, a Metal4 link of width w at x
# through all of them (Via3 at each track)
# feed: a row whose track keeps a thin (0.3 um) Metal3 feed to a short trunk at the old trunk's place,
# for the parent's jumper (a port of the cell)
proc localize {n x rl {w 0.3} {feed ""} {extra {}}} {
    set ys {}
    lassign [dict get $tw::trunk_info(lna_core) $n] tx
    foreach ri $rl {
        set k [list $x]
        if {[dict exists $extra $ri]} { set k [concat $k [dict get $extra $ri]] }
        set y [trim_track $n $ri $k]
        lappend ys $y
        if {$ri eq $feed} { set yf $y; set xf [tcl::mathfunc::max {*}[concat [pins_x $n $ri] $x]] }
    }
    erase_trunk $n
    if {[info exists yf]} {
        tw::R m3 $xf [expr {$yf-0.15}] $tx [expr {$yf+0.15}]
        tw::R m4 [expr {$tx-0.15}] [expr {$yf-1.6}] [expr {$tx+0.15}] [expr {$yf+1.6}]
        tw::via v3 $tx $yf
        dict set tw::trunk_info(lna_core) $n [list $tx [expr {$yf-1.0}] [expr {$yf+1.0}]]
    }
    set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
    tw::R m4 [expr {$x-$w/2.0}] [expr {$ya-0.3}] [expr {$x+$w/2.0}] [expr {$yb+0.3}]
    set nc [expr {max(1, int(($w - 0.40) / 0.45) + 1)}]
    foreach y $ys {
        set nr [expr {max(1, min(3, int(([track_w $n] - 0.40) / 0.45) + 1))}]
        if {$nc == 1 && $nr == 1} { tw::via v3 $x $y } else { tw::via_array v3 $x $y $nc $nr }
    }
}
# g1: Rbg1's g1 end (res row) -> M1's gate track, which the Cin plates' Metal5 straps land on
set xg1 [lindex [pins_x g1 $rowR] 0]
set keep {}
foreach k {1 2} { lassign [lindex $ct $k] a ya b yb; lappend keep [expr {($a+$b)/2.0}] }
trim_track g1 $rowCT
localize g1 $xg1 [list $rowR $rowM1] 0.3 "" [dict create $rowM1 $keep]
# g2: Cc's bottom plate (top cap row) -> Rbg2 (res row) -> M2's gate (M2 row), at Cc's pin column
set xg2 [lindex [pins_x g2 $rowCT] 0]
localize g2 $xg2 [list $rowM2 $rowR $rowCT] 1.0
# out: RL's out end (res row) -> M2's drain track; the port on that track
set xo [lindex [pins_x out $rowR] 0]
lassign [track_of $rowM2 out] yo
move_port out $xo $yo metal3
localize out $xo [list $rowM2 $rowR] 1.0 $rowM2
# nt: the pair's sources, the tail's drain, the filter resistor, at the resistor's column
if {$rowRtf ne ""} {
    localize nt [lindex [pins_x nt $rowRtf] 0] [list $rowGM $rowT $rowRtf]
}
# the parent places the cell by its bounding box: take it again after the straps
select top cell
set tw::trunk_info(lna_core:bbox) [box values]
select clear
set tw::WIDE {}; set tw::CAPRF 0; set tw::PTRW 1.20
save lna_core

# ---------------------------------------------------------------- cells sca, sca_fine
# The two segments of the dummy tank's array (coarse design/sca/sca.sch 4 bits, fine
# design/sca/sca_fine.sch 5 bits, parameters at their symbols' defaults = the benches' values), drawn
# for the tank's Q: a bit's unit capacitors side by side in the cap row, its switch (one stack, dummies
# at the ends) in the row below centred under them; the units' bottom plates (the switch's drain net
# d<k>) join the switch in the channel between the rows (their risers go down into it), so the RF
# current of a bit runs from a plate down a 1.2 um riser, along a wide Metal3 track to its own switch,
# not out to the trunk field and back; the top plates (tank) are one TopMetal1 sheet over the whole
# cap row, the tank port on it.
proc draw_sca {cell dwide} {
    tw::read_netlist $::TW_NETLIST($cell) $cell
    tw::begin $cell
    set tw::CAPRF 1
    set tw::WIDE $dwide
    set caps [tw::devices C*]
    # cap row geometry (tw::cap_row): unit k's MIM from x + 0.6, next unit at x + w + 5.7
    set x 0.6; set ctr [dict create]
    foreach c $caps {
        set w [tw::snap [expr {[tw::dget $c w]*1e6}]]
        set m [expr {int([tw::dget $c m])}]
        set xa0 [expr {$x + 0.6}]
        set x [expr {$x + $m * ($w + 5.7)}]
        dict set ctr [tw::net $c n] [expr {($xa0 + $x - 5.7 + 0.6) / 2.0 - 0.3}]
    }
    # switches under their units (SDW 0.42, dummies at the ends: tw::stack's widths)
    set st {}
    foreach d [tw::devices M*] {
        set dn [tw::net $d d]
        if {![dict exists $ctr $dn]} { set dn [tw::net $d s] }
        set nf [expr {int([tw::dget $d ng] * [tw::dget $d m])}]
        set lg [expr {[tw::dget $d l]*1e6}]
        set sw [expr {1.0 + 2 * ($lg + 0.12) + $nf * (0.42 + $lg) + 0.42}]
        lappend st [list [string tolower $d] [concat D [fing $d] D] [expr {[dict get $ctr $dn] - $sw / 2.0}]]
    }
    tw::mos_row n vss $st
    set rS [expr {[llength $tw::rows] - 1}]
    tw::cap_row $caps
    set rC [expr {[llength $tw::rows] - 1}]
    # the top plates are one net joined by the TopMetal1 sheet drawn below: only the last unit's top
    # terminal (next to the trunk field) keeps its via stack and riser to the router's tank track (the
    # parent's jumper lands on that trunk).  Every other unit's stack, riser and the track along the
    # row were dead-end copies of the sheet: 28 fF (coarse) and 45 fF (fine) of Metal2-Metal4 on the
    # dummy tank (extracted, 2026-12-16), which lowered the notch zeros.
    set tk [tw::net [lindex $caps 0] p]
    set tpins {}
    foreach p $tw::pins { if {[lindex $p 3] == $rC && [lindex $p 0] eq $tk} { lappend tpins $p } }
    set tlast [lindex [lsort -real -index 1 $tpins] end]
    foreach p $tpins {
        if {$p eq $tlast} continue
        lassign $p _ xt ys
        box values [tw::um [expr {$xt-0.8}]] [tw::um [expr {$ys-0.75}]] [tw::um [expr {$xt+0.8}]] [tw::um [expr {$ys+0.75}]]
        erase via2; erase via3; erase via4; erase m2; erase m3; erase m4
        # and its Metal5 riser, up to the island under the tab's TopVia1 (ya + 0.3 = ys + 1.1)
        box values [tw::um [expr {$xt-0.8}]] [tw::um [expr {$ys-0.75}]] [tw::um [expr {$xt+0.8}]] [tw::um [expr {$ys+1.1}]]
        erase m5
    }
    set tw::pins [lmap p $tw::pins { if {[lindex $p 3] == $rC && [lindex $p 0] eq $tk && $p ne $tlast} continue; set p }]
    # the bottom plates join their switch's drain track in the switch row's channel, where the d tracks
    # come last (topmost): a Metal3 drop from each plate's via stack straight down onto its own track
    # (drawn after tw::finish; inside a bit's x span no other d track runs, and the b / vss tracks lie
    # below it).  The plates' pins leave the router.
    set dn [dict keys $ctr]
    set drops {}
    foreach p $tw::pins { if {[lindex $p 3] == $rC && [lindex $p 0] in $dn} { lappend drops $p } }
    set tw::pins [lmap p $tw::pins { if {[lindex $p 3] == $rC && [lindex $p 0] in $dn} continue; set p }]
    lassign [lindex $tw::rows $rS] y0 yt ch nets
    set nets [concat [lmap n $nets { if {$n in $dn} continue; set n }] [lmap n $nets { if {$n ni $dn} continue; set n }]]
    lset tw::rows $rS [list $y0 $yt $ch $nets]
    # the cap row's channel lost the d tracks (its height stays)
    lassign [lindex $tw::rows $rC] y0 yt ch nets
    lset tw::rows $rC [list $y0 $yt $ch [lmap n $nets { if {$n in $dn} continue; set n }]]
    # TopMetal1 sheet over all top plates (0.7 um beyond the MIMs: MIM.e), out to the last unit's tab
    set c0 [lindex $caps 0]
    set w [tw::snap [expr {[tw::dget $c0 w]*1e6}]]; set l [tw::snap [expr {[tw::dget $c0 l]*1e6}]]
    lassign [lindex $tw::rows $rC] cy0
    set ya [expr {$cy0 + 1.6}]
    tw::R m6 0.5 [expr {$ya - 0.7}] [expr {$x - 5.7 + 3.6 + 0.6}] [expr {$ya + max($l, 2.6) + 0.7}]
    tw::finish $tw::ports
    foreach p $drops {
        lassign $p n px py
        lassign [track_of $rS $n] ytr tx0 tx1
        set hw [expr {[tw::_wide $n] / 2.0}]
        tw::R m3 [expr {$px-0.6}] [expr {$ytr-$hw}] [expr {$px+0.6}] [expr {$py+0.7}]
        tw::R m3 [expr {min($px-0.6, $tx0)}] [expr {$ytr-$hw}] [expr {max($px+0.6, $tx1)}] [expr {$ytr+$hw}]
    }
    # the tank port on the sheet (the parent's jumper still lands on the trunk)
    lassign [dict get $tw::trunk_info($cell) tank] tx tya tyb
    box values [tw::um [expr {$tx-0.1}]] [tw::um $tya] [tw::um [expr {$tx+0.1}]] [tw::um [expr {$tya+0.4}]]
    erase labels
    set xl [expr {$x - 5.7 + 3.6}]
    box values [tw::um [expr {$xl-0.1}]] [tw::um [expr {$ya + 0.6}]] [tw::um [expr {$xl+0.1}]] [tw::um [expr {$ya + 0.8}]]
    label tank FreeSans 0.3 0 0 0 c metal6
    port make [expr {[lsearch $tw::ports tank] + 1}]
    port class inout
    port use signal
    set tw::WIDE {}; set tw::CAPRF 0
    save $cell
}

# RF-drawn SCA segments (after lna_core: the same cell-scoped helpers)
draw_sca sca {d0 1.0 d1 1.5 d2 2.0 d3 3.0 vss 6.0}
draw_sca sca_fine {d0 0.6 d1 0.6 d2 0.8 d3 1.0 d4 1.5 vss 6.0}

# ---------------------------------------------------------------- cell lna (the whole)
tw::read_netlist $::TW_NETLIST(lna) lna
tw::begin lna
# port -> net of each instance: ::TW_CONN(<inst>) from twnotch.lna_layout.whole_connections
tw::sub_row idac Xdac $::TW_CONN(Xdac)
tw::sub_row sca_fine Xscaf $::TW_CONN(Xscaf)
tw::sub_row sca Xscad $::TW_CONN(Xscad)
tw::sub_row lna_core Xcore $::TW_CONN(Xcore)
tw::finish $tw::ports
save lna
