# twlib.tcl -- row/channel layout generator for Magic (IHP SG13G2), shared by the
# twnotch block layouts (design/{ota,opamp,mux}/layout/*.tcl).
#
# Devices are drawn from Magic paint types (nmos/pmos over ndiff/pdiff, pres, mimcap), so every
# terminal position is known to the script.  Nets come from the block's xschem LVS netlist
# (tw::read_netlist), so the wiring follows the schematic by construction; KLayout LVS checks it.
#
# Floor plan, bottom to top:  row 0, channel 0, row 1, channel 1, ...  and a trunk field on the
# right.  A row holds MOS "stacks" (one or more shared-diffusion strips, fingers in a given
# order), resistors (horizontal) or MIM caps.  Every terminal gets a Metal2 riser straight up into
# the channel above its row, where each net of the row owns one Metal3 track; a net that reaches
# more than one row, or is a port, gets a Metal4 trunk in the trunk field; Metal3 tracks run to it.
# Pins: Metal4 labels on the trunks.  Metal5 is left for a parent cell's jumpers to subcell
# trunks (tw::connect_sub).
#
# The finger order of every stack is written to build/layout/<block>/<cell>_fingers.txt (and is
# checked against the GDS by tests/test_layout_cc.py).

namespace eval tw {
    variable dev          ;# dev(NAME) -> dict (type nets w l ng m)
    variable ports {}
    variable subckt ""
    variable pins {}      ;# current cell: list of {net x y rowidx}
    variable rows {}      ;# list of {y0 ytop}
    variable tracks       ;# per-row dicts
    variable fingers {}
    variable chan_tracks
    variable trunk_info   ;# cell -> dict net -> {x y0 y1}
    variable sub_links {}
    variable xmax 0.0
    variable ycur 0.0
    variable cell ""
    # geometry (um)
    variable SDW 0.42      ;# source/drain region width
    variable BAR 0.36      ;# gate bar height
    variable TAPH 0.36
    variable TRK 0.60      ;# Metal3 track pitch
    variable TRW 0.30
    variable TRUNKP 0.70   ;# Metal4 trunk pitch
    variable TRUNKW 0.30
}

proc tw::snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc tw::um {v} { return [format "%.3fum" [tw::snap $v]] }

proc tw::R {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { set t $x1; set x1 $x2; set x2 $t }
    if {$y2 < $y1} { set t $y1; set y1 $y2; set y2 $t }
    box values [tw::um $x1] [tw::um $y1] [tw::um $x2] [tw::um $y2]
    paint $layer
}

# square contact/via centred at x,y with metal pads: kind = v1 | v2 | v3 | v4
proc tw::via {kind x y} {
    set h 0.10; set p 0.15
    switch $kind {
        v1 { tw::R m1 [expr $x-$p] [expr $y-$p] [expr $x+$p] [expr $y+$p]
             tw::R m2 [expr $x-$p] [expr $y-$p] [expr $x+$p] [expr $y+$p]
             tw::R via1 [expr $x-$h] [expr $y-$h] [expr $x+$h] [expr $y+$h] }
        v2 { tw::R m2 [expr $x-$p] [expr $y-$p] [expr $x+$p] [expr $y+$p]
             tw::R m3 [expr $x-$p] [expr $y-$p] [expr $x+$p] [expr $y+$p]
             tw::R via2 [expr $x-$h] [expr $y-$h] [expr $x+$h] [expr $y+$h] }
        v3 { tw::R m3 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
             tw::R m4 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
             tw::R via3 [expr $x-$h] [expr $y-$h] [expr $x+$h] [expr $y+$h] }
        v4 { tw::R m4 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
             tw::R m5 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
             tw::R via4 [expr $x-$h] [expr $y-$h] [expr $x+$h] [expr $y+$h] }
    }
}

# ------------------------------------------------------------------ netlist
proc tw::sival {s} {
    set s [string tolower [string trim $s]]
    if {[regexp {^([-+0-9.e]+)(meg|[fpnumk]?)$} $s -> n u]} {
        array set mult {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
        return [expr {$n * $mult($u)}]
    }
    error "tw: cannot read value '$s'"
}

# Read one .subckt of an xschem LVS netlist: M (sg13_lv_*), R (rppd), C (cap_cmim), X (subcells).
proc tw::read_netlist {file subckt} {
    variable dev; variable ports
    array unset dev
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set tok [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $tok 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $tok 1] eq $subckt}]
            if {$inside} { set ports [lrange $tok 2 end] }
            continue
        }
        if {$head eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        set name [lindex $tok 0]
        set par [dict create m 1 ng 1]
        foreach t $tok {
            if {[regexp {^([a-zA-Z_]+)=(\S+)$} $t -> k v] && [string is lower $k] && $k in {w l ng m}} {
                dict set par $k [tw::sival $v]
            }
        }
        switch -- [string toupper [string index $name 0]] {
            M { set dev($name) [dict merge $par [dict create type [lindex $tok 5] \
                        nets [dict create d [lindex $tok 1] g [lindex $tok 2] s [lindex $tok 3] b [lindex $tok 4]]]] }
            R { set dev($name) [dict merge $par [dict create type rppd \
                        nets [dict create p [lindex $tok 1] n [lindex $tok 2]]]] }
            C { set dev($name) [dict merge $par [dict create type cap_cmim \
                        nets [dict create p [lindex $tok 1] n [lindex $tok 2]]]] }
            X { set dev($name) [dict create type [lindex $tok end] nets [lrange $tok 1 end-1]] }
            L { set dev($name) [dict merge $par [dict create type inductor \
                        nets [dict create p1 [lindex $tok 1] p2 [lindex $tok 2] sub [lindex $tok 3]]]] }
        }
    }
    if {$ports eq {}} { error "tw: subckt $subckt not found in $file" }
}

proc tw::devices {{pattern *}} {
    variable dev
    return [lsort -dictionary [array names dev $pattern]]
}
proc tw::dget {name key} { variable dev; return [dict get $dev($name) $key] }
proc tw::net {name term} { variable dev; return [dict get $dev($name) nets $term] }

# ------------------------------------------------------------------ cell
proc tw::begin {cellname} {
    variable pins {}; variable rows {}; variable fingers {}; variable xmax 0.0
    variable ycur 0.0; variable cell $cellname; variable sub_links {}
    variable rowpins; array unset rowpins
    load $cellname -silent
    select top cell
    erase
    box values 0 0 0 0
}

# w: width of the pin's Metal2 riser (default the minimum 0.26; wider risers get up to three
# columns of Via2 cuts onto the track)
proc tw::pin {net x y {w 0.26}} {
    variable pins; variable rows
    lappend pins [list $net $x $y [llength $rows] $w]
}

# ------------------------------------------------------------------ MOS stacks
# Fingers: list of device names, "D" for a dummy.  Each device NAME contributes ng*m fingers of
# width w/ng; the list must use each device exactly that many times.  Orientation (which side
# is the source) is chosen per finger to share diffusion with the neighbour (DP, fewest breaks).
proc tw::_finger_nets {f bulk} {
    if {$f eq "D"} { return [list $bulk $bulk $bulk] }
    return [list [tw::net $f g] [tw::net $f s] [tw::net $f d]]
}

proc tw::_orient {flist bulk} {
    # returns list of {left right} per finger, minimising diffusion breaks; dummies take the
    # net of the diffusion they share (their gate is tied to the bulk net: always off)
    set n [llength $flist]
    set opts {}
    foreach f $flist {
        lassign [tw::_finger_nets $f $bulk] g s d
        if {$f eq "D"} { lappend opts [list [list "*" "*"]] } else {
            if {$s eq $d} { lappend opts [list [list $s $d]] } else { lappend opts [list [list $s $d] [list $d $s]] }
        }
    }
    # DP over (finger, option) with cost = breaks; "*" matches anything (dummy copies neighbour)
    set INF 1000000
    set cost {}; set back {}
    for {set i 0} {$i < $n} {incr i} {
        set ci {}; set bi {}
        foreach o [lindex $opts $i] {
            if {$i == 0} { lappend ci 0; lappend bi -1; continue }
            set best $INF; set bj -1
            foreach po [lindex $opts [expr {$i-1}]] pc [lindex $cost end] j [tw::_range [llength [lindex $opts [expr {$i-1}]]]] {
                set r [lindex $po 1]; set l [lindex $o 0]
                set c [expr {$pc + (($r eq $l || $r eq "*" || $l eq "*") ? 0 : 1)}]
                if {$c < $best} { set best $c; set bj $j }
            }
            lappend ci $best; lappend bi $bj
        }
        lappend cost $ci; lappend back $bi
    }
    # backtrack
    set lastc [lindex $cost end]; set k 0; set best $INF
    foreach c $lastc j [tw::_range [llength $lastc]] { if {$c < $best} { set best $c; set k $j } }
    set sel {}
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set sel [linsert $sel 0 [lindex $opts $i $k]]
        set k [lindex $back $i $k]
    }
    # resolve dummies: take the neighbour's shared net
    for {set pass 0} {$pass < 2} {incr pass} {
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $sel $i] l r
            if {$l eq "*" && $i > 0} { set l [lindex $sel [expr {$i-1}] 1] }
            if {$r eq "*" && $i < $n-1} { set r [lindex $sel [expr {$i+1}] 0] }
            if {$l eq "*"} { set l $r }
            if {$r eq "*"} { set r $l }
            lset sel $i [list $l $r]
        }
    }
    return $sel
}
# Common-centroid finger order of devices a and b (finger counts from the netlist), between two
# dummies: equal counts ABBA ABBA ...; ratioed counts (e.g. a 1:2 mirror) a mirror-symmetric order
# with a's fingers spread evenly over each half (Bresenham), the odd one (if any) in the middle,
# each finger on its own diffusion.
proc tw::cc_pattern {a b} {
    set na [expr {int([tw::dget $a ng] * [tw::dget $a m])}]
    set nb [expr {int([tw::dget $b ng] * [tw::dget $b m])}]
    if {$na == $nb && $na % 2 == 0} {
        set p {}
        for {set i 0} {$i < $na / 2} {incr i} { lappend p $a $b $b $a }
        return [concat D $p D]
    }
    if {$na % 2 && $nb % 2} { error "tw::cc_pattern: $a ($na) and $b ($nb) both odd: no 1-D common centroid" }
    set mid {}
    if {$na % 2} { set mid $a; incr na -1 } elseif {$nb % 2} { set mid $b; incr nb -1 }
    set ha [expr {$na / 2}]; set hb [expr {$nb / 2}]; set n [expr {$ha + $hb}]
    set half {}; set placed 0
    for {set i 0} {$i < $n} {incr i} {
        # a's k-th finger at the middle of its share of the half
        if {$placed < $ha && ($i + 0.5) * $ha / double($n) >= $placed + 0.5} {
            lappend half $a; incr placed
        } else { lappend half $b }
    }
    # every finger on its own diffusion ("|" between all): with unequal counts, shared diffusion
    # would put breaks at non-mirrored places and move the centroids apart
    set seq [concat $half $mid [lreverse $half]]
    return [concat D [join $seq " | "] D]
}

proc tw::_range {n} { set r {}; for {set i 0} {$i < $n} {incr i} { lappend r $i }; return $r }

# Draw one MOS stack at x0, row base y0.  kind = n|p.  Returns right edge x.
proc tw::stack {kind x0 y0 flist bulk {label ""}} {
    variable SDW; variable BAR; variable TAPH; variable fingers
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set fet  [expr {$kind eq "n" ? "nmos" : "pmos"}]
    # per-finger width / length (all non-dummy fingers of a stack share them)
    # "|" in the pattern forces a diffusion break there (used to keep breaks symmetric)
    set forced {}; set clean {}
    foreach f $flist {
        if {$f eq "|"} { lappend forced [llength $clean] } else { lappend clean $f }
    }
    set flist $clean
    set wf ""; set lg ""
    foreach f $flist {
        if {$f eq "D"} continue
        set w1 [expr {[tw::dget $f w] / [tw::dget $f ng] * 1e6}]
        set l1 [expr {[tw::dget $f l] * 1e6}]
        if {$wf eq ""} { set wf $w1; set lg $l1 } elseif {abs($wf-$w1) > 1e-6 || abs($lg-$l1) > 1e-6} {
            error "tw::stack: $f has finger w=$w1 l=$l1, the stack has w=$wf l=$lg"
        }
    }
    # check finger counts
    foreach f [lsort -unique $flist] {
        if {$f eq "D"} continue
        set need [expr {int([tw::dget $f ng] * [tw::dget $f m])}]
        set have [llength [lsearch -all -exact $flist $f]]
        if {$need != $have} { error "tw::stack: $f needs $need fingers, the pattern has $have" }
    }
    set wf [tw::snap $wf]; set lg [tw::snap $lg]
    # dummies: poly-only fingers (same L, same pitch) beyond the diffusion ends, so they add no
    # device to the netlist; they must sit at the ends
    set nl 0; while {[lindex $flist $nl] eq "D"} { incr nl }
    set nr 0; while {[lindex $flist end-$nr] eq "D"} { incr nr }
    set core [lrange $flist $nl end-$nr]
    if {"D" in $core || $core eq {}} { error "tw::stack: dummies only at the ends ($flist)" }
    # orientation per segment between forced breaks (finger indices relative to core)
    set orient {}; set brk {}; set seg {}
    for {set i 0} {$i < [llength $core]} {incr i} {
        if {[expr {$i + $nl}] in $forced && $seg ne {}} {
            set orient [concat $orient [tw::_orient $seg $bulk]]; set seg {}
            lappend brk $i
        }
        lappend seg [lindex $core $i]
    }
    set orient [concat $orient [tw::_orient $seg $bulk]]
    set gnets {}
    foreach f $core {
        set g [tw::net $f g]
        if {$g ni $gnets} { lappend gnets $g }
    }
    if {[llength $gnets] > 2} { error "tw::stack: more than two gate nets ($gnets) in one stack" }
    set ybt0 [expr {$y0 + $TAPH + 0.30}]          ;# bottom bar
    set yd0  [expr {$ybt0 + $BAR + 0.40}]         ;# diffusion
    set yd1  [expr {$yd0 + $wf}]
    set ytp0 [expr {$yd1 + 0.40}]                 ;# top bar
    set ytp1 [expr {$ytp0 + $BAR}]
    set xl [expr {$x0 + 0.25}]                    ;# bottom-bar riser column
    set x  [expr {$x0 + 1.0}]
    set dgx {}                                    ;# dummy gate centres
    for {set i 0} {$i < $nl} {incr i} {
        lappend dgx [expr {$x + $lg/2.0}]
        set x [expr {$x + $lg + ($i == $nl-1 ? 0.12 : $SDW)}]
    }
    set gx {}                                     ;# gate x centres per finger
    set prev ""
    set islands {}; set isl_start $x
    for {set i 0} {$i < [llength $core]} {incr i} {
        lassign [lindex $orient $i] ln rn
        if {$i == 0} {
            set sdx [list [list $x $ln]]
        } elseif {$ln ne $prev || $i in $brk} {
            # break: end this island, start a new one
            lappend islands [list $isl_start [expr {$x + $SDW}]]
            set x [expr {$x + $SDW + 0.50}]
            set isl_start $x
            lappend sdx [list $x $ln]
        }
        set xg [expr {$x + $SDW}]
        lappend gx [list [expr {$xg + $lg/2.0}] [lindex $core $i]]
        set x [expr {$xg + $lg}]
        lappend sdx [list $x $rn]
        set prev $rn
    }
    lappend islands [list $isl_start [expr {$x + $SDW}]]
    set x [expr {$x + $SDW}]
    for {set i 0} {$i < $nr} {incr i} {
        set x [expr {$x + ($i == 0 ? 0.12 : $SDW)}]
        lappend dgx [expr {$x + $lg/2.0}]
        set x [expr {$x + $lg}]
    }
    set xe $x
    # diffusion, gates, dummy poly
    foreach is $islands { tw::R $diff [lindex $is 0] $yd0 [lindex $is 1] $yd1 }
    foreach xc $dgx { tw::R poly [expr {$xc-$lg/2.0}] [expr {$yd0-0.18}] [expr {$xc+$lg/2.0}] [expr {$yd1+0.18}] }
    foreach g $gx f $core {
        set xc [lindex $g 0]
        set top [expr {[tw::net $f g] eq [lindex $gnets 0]}]
        set ya [expr {$top ? $yd0 - 0.18 : $ybt0 + $BAR/2.0}]
        set yb [expr {$top ? $ytp0 + $BAR/2.0 : $yd1 + 0.18}]
        tw::R poly [expr {$xc-$lg/2.0}] $ya [expr {$xc+$lg/2.0}] $yb
        tw::R $fet [expr {$xc-$lg/2.0}] $yd0 [expr {$xc+$lg/2.0}] $yd1
    }
    # gate bars: poly + poly contacts at each gate + metal1; riser to the channel
    foreach gn $gnets b {0 1} {
        if {$gn eq ""} continue
        set mine {}
        foreach g $gx f $core {
            if {[tw::net $f g] eq $gn} { lappend mine [lindex $g 0] }
        }
        if {$b == 0} { set yb0 $ytp0; set xr [expr {$xe + 0.35}] } else { set yb0 $ybt0; set xr $xl }
        set xa [expr {min([lindex $mine 0], $xr) - 0.15}]
        set xb [expr {max([lindex $mine end], $xr) + 0.15}]
        tw::R poly $xa $yb0 $xb [expr {$yb0+$BAR}]
        tw::R m1 $xa [expr {$yb0+0.03}] $xb [expr {$yb0+$BAR-0.03}]
        foreach xc [concat $mine [list $xr]] {
            tw::R pc [expr {$xc-0.08}] [expr {$yb0+0.10}] [expr {$xc+0.08}] [expr {$yb0+$BAR-0.10}]
        }
        tw::via v1 $xr [expr {$yb0+$BAR/2.0}]
        tw::pin $gn $xr [expr {$yb0+$BAR/2.0}]
    }
    # source/drain contacts, straps, risers
    foreach s $sdx {
        lassign $s xs n
        set xc [expr {$xs + $SDW/2.0}]
        tw::R $dc [expr {$xc-0.08}] [expr {$yd0+0.07}] [expr {$xc+0.08}] [expr {$yd1-0.07}]
        tw::R m1 [expr {$xc-0.13}] [expr {$yd0+0.02}] [expr {$xc+0.13}] [expr {$yd1-0.02}]
        set yv [expr {($yd0+$yd1)/2.0}]
        variable LOWR
        if {$label in $LOWR && [tw::_is_power $n] && $yd1 - $yd0 >= 0.9} {
            # low-resistance supply contact (stacks named in tw::LOWR): a column of Via1 cuts over
            # the finger's width and a 0.9 um Metal2 riser (two columns of Via2 onto the track)
            set nv [expr {max(2, int(($yd1 - $yd0 - 0.5) / 0.45) + 1)}]
            tw::via_array v1 $xc $yv 1 $nv
            tw::pin $n $xc [expr {$yv - ($nv - 1) * 0.225}] 0.9
        } elseif {$yd1 - $yd0 >= 0.9} {
            # two cuts on wide fingers (9 ohm per Via1 cut)
            tw::via_array v1 $xc $yv 1 2
            tw::pin $n $xc [expr {$yv-0.225}]
        } else {
            tw::via v1 $xc $yv
            tw::pin $n $xc $yv
        }
    }
    # record finger order (for the common-centroid test)
    set xs {}
    foreach xc [lrange $dgx 0 [expr {$nl-1}]] { lappend xs [format %.3f $xc] }
    foreach g $gx { lappend xs [format %.3f [lindex $g 0]] }
    foreach xc [lrange $dgx $nl end] { lappend xs [format %.3f $xc] }
    lappend fingers [list $label $flist $xs [format %.3f $yd0] [format %.3f $yd1]]
    return [list $xe [expr {$ytp1}]]
}

# A row of MOS stacks; kind n|p; bulk net for the tap strip.  stacks: list of {label flist} or
# {label flist x}: with x, the stack starts there (or right after the previous one, if that is further).
proc tw::mos_row {kind bulk stacks {xstart 0.0}} {
    variable ycur; variable TAPH; variable rows
    set y0 [expr {$ycur}]
    set x0 [tw::snap $xstart]
    set x $x0; set ytop $y0
    foreach st $stacks {
        lassign $st label flist xat
        if {$xat ne ""} { set x [tw::snap [expr {max($x, $xat)}]] }
        lassign [tw::stack $kind $x $y0 $flist $bulk $label] xe yt
        set x [expr {$xe + 1.2}]
        set ytop [expr {max($ytop, $yt)}]
    }
    # tap strip along the row, riser at the right end
    set tap  [expr {$kind eq "n" ? "psd" : "nsd"}]
    set tapc [expr {$kind eq "n" ? "psc" : "nsc"}]
    set xr [expr {$x - 0.2}]
    tw::R $tap $x0 $y0 [expr {$xr+0.3}] [expr {$y0+$TAPH}]
    tw::R $tapc [expr {$x0+0.10}] [expr {$y0+0.10}] [expr {$xr+0.2}] [expr {$y0+$TAPH-0.10}]
    tw::R m1 [expr {$x0+0.05}] [expr {$y0+0.05}] [expr {$xr+0.25}] [expr {$y0+$TAPH-0.05}]
    tw::via v1 $xr [expr {$y0+$TAPH/2.0}]
    tw::pin $bulk $xr [expr {$y0+$TAPH/2.0}]
    variable RING
    if {$RING} {
        # guard ring (tw::RING 1): the row's tap strip closed into a ring -- a second strip above
        # the top gate bars and one at each end, all contacted (Activ + Cont + Metal1)
        set yt0 [expr {$ytop + 0.30}]
        set xl0 [expr {$x0 - 0.95}]
        set xr1 [expr {$xr + 0.3}]
        foreach {a b c d} [list $xl0 $y0 $xr1 [expr {$y0+$TAPH}] \
                                $xl0 $yt0 $xr1 [expr {$yt0+$TAPH}] \
                                $xl0 $y0 [expr {$xl0+$TAPH}] [expr {$yt0+$TAPH}] \
                                [expr {$xr1-$TAPH}] $y0 $xr1 [expr {$yt0+$TAPH}]] {
            tw::R $tap $a $b $c $d
            tw::R $tapc [expr {$a+0.10}] [expr {$b+0.10}] [expr {$c-0.10}] [expr {$d-0.10}]
            tw::R m1 [expr {$a+0.05}] [expr {$b+0.05}] [expr {$c-0.05}] [expr {$d-0.05}]
        }
        set ytop [expr {$yt0 + $TAPH}]
        if {$kind eq "p"} {
            tw::R nwell [expr {$xl0-0.35}] [expr {$y0-0.30}] [expr {$xr1+0.45}] [expr {$ytop+0.30}]
            set ytop [expr {$ytop + 0.30}]
        }
    } elseif {$kind eq "p"} {
        # second n-well tie above the top gate bars (latch-up: P+ within 20 um of a tie, LU.a)
        set yt0 [expr {$ytop + 0.30}]
        tw::R $tap $x0 $yt0 [expr {$xr+0.3}] [expr {$yt0+$TAPH}]
        tw::R $tapc [expr {$x0+0.10}] [expr {$yt0+0.10}] [expr {$xr+0.2}] [expr {$yt0+$TAPH-0.10}]
        tw::R m1 [expr {$x0+0.05}] [expr {$yt0+0.05}] [expr {$xr+0.25}] [expr {$yt0+$TAPH-0.05}]
        tw::via v1 $xr [expr {$yt0+$TAPH/2.0}]
        set ytop [expr {$yt0 + $TAPH}]
        tw::R nwell [expr {$x0-0.45}] [expr {$y0-0.30}] [expr {$xr+0.75}] [expr {$ytop+0.30}]
        set ytop [expr {$ytop + 0.30}]
    }
    tw::_end_row $y0 [expr {$ytop + 0.40}] [expr {$xr + 0.8}]
}

# A row of horizontal rppd resistors (names); each as drawn: body w x l, poly heads with contacts.
# xs (optional, one per name): each resistor's place (its left poly head at x + 0.02, the body from
# x + 0.45), e.g. beside the device it serves; without it they follow each other from x = 0.5.
proc tw::res_row {names {xs {}}} {
    variable ycur
    if {[llength $xs] && [llength $xs] != [llength $names]} { error "tw::res_row: [llength $names] resistors, [llength $xs] places" }
    set y0 $ycur; set x 0.5; set ytop $y0; set xr $x
    foreach r $names xp0 [lrange [concat $xs [lrepeat [llength $names] ""]] 0 [expr {[llength $names]-1}]] {
        set w [tw::snap [expr {[tw::dget $r w]*1e6}]]; set l [tw::snap [expr {[tw::dget $r l]*1e6}]]
        set ya [expr {$y0 + 0.3}]; set yb [expr {$ya + $w}]; set yc [expr {($ya+$yb)/2.0}]
        if {$xp0 ne ""} { set xa [tw::snap [expr {$xp0 + 0.45}]] } else { set xa [expr {$x + 0.45}] }
        set xb [expr {$xa + $l}]
        tw::R poly [expr {$xa-0.43}] $ya $xa $yb
        tw::R poly $xb $ya [expr {$xb+0.43}] $yb
        tw::R pres $xa $ya $xb $yb
        foreach {xp n} [list [expr {$xa-0.28}] [tw::net $r p] [expr {$xb+0.28}] [tw::net $r n]] {
            tw::R pc [expr {$xp-0.08}] [expr {$ya+0.07}] [expr {$xp+0.08}] [expr {$yb-0.07}]
            tw::R m1 [expr {$xp-0.13}] [expr {$ya+0.02}] [expr {$xp+0.13}] [expr {$yb-0.02}]
            tw::via v1 $xp $yc
            tw::pin $n $xp $yc
        }
        set x [expr {$xb + 1.5}]
        set xr [expr {max($xr, $x)}]
        set ytop [expr {max($ytop, $yb + 0.3)}]
    }
    tw::_end_row $y0 $ytop $xr
}

# A row of MIM caps (cap_cmim, plate nets p = top (TopMetal1), n = bottom (Metal5)).
proc tw::cap_row {names} {
    variable ycur
    set y0 $ycur; set x 0.6; set ytop $y0
    # m > 1: m copies side by side (the kit's LVS adds parallel MIMs up)
    set all {}
    foreach c $names { for {set k 0} {$k < int([tw::dget $c m])} {incr k} { lappend all $c } }
    foreach c $all {
        set w [tw::snap [expr {[tw::dget $c w]*1e6}]]; set l [tw::snap [expr {[tw::dget $c l]*1e6}]]
        set xa [expr {$x + 0.6}]; set ya [expr {$y0 + 1.6}]
        set xb [expr {$xa + $w}]; set yb [expr {$ya + $l}]
        # bottom plate (Metal5), the MIM and its contact (vmim, TopMetal1 over it)
        tw::R m5 [expr {$xa-0.6}] [expr {$ya-0.6}] [expr {$xb+0.6}] [expr {$yb+0.6}]
        tw::R mimcap $xa $ya $xb $yb
        if {min($w, $l) >= 2.0} {
            tw::R mimcc [expr {$xa+0.2}] [expr {$ya+0.2}] [expr {$xb-0.2}] [expr {$yb-0.2}]
        } else {
            # a small unit (the fine SCA's 1.45 um): inset 0.1 so that one Vmim cut fits (MIM.h), and
            # TopMetal1 over the whole plate out to the tab (TM1.a: 1.64 um)
            tw::R mimcc [expr {$xa+0.1}] [expr {$ya+0.1}] [expr {$xb-0.1}] [expr {$yb-0.1}]
            tw::R m6 [expr {$xa+0.1}] [expr {$ya+0.1}] [expr {$xb+3.6}] [expr {max($yb-0.1, $ya+2.8)}]
        }
        # bottom terminal: Metal5 tab down to a via stack at (xa, y0+0.5)
        # (tw::CAPRF 1: 3 x 3 cut arrays and a 1.2 um riser, for plates that carry RF current)
        set xp [expr {$xa + 0.5}]
        if {$tw::CAPRF} {
            set yp [expr {$y0 + 0.8}]
            tw::R m5 [expr {$xp-0.7}] [expr {$yp-0.7}] [expr {$xp+0.7}] [expr {$ya}]
            tw::via_array v4 $xp $yp 3 3; tw::via_array v3 $xp $yp 3 3; tw::via_array v2 $xp $yp 3 3
            tw::pin [tw::net $c n] $xp $yp 1.2
        } else {
            set yp [expr {$y0 + 0.5}]
            tw::R m5 [expr {$xp-0.3}] [expr {$yp-0.3}] [expr {$xp+0.3}] [expr {$ya}]
            tw::via v4 $xp $yp; tw::via v3 $xp $yp; tw::via v2 $xp $yp
            tw::pin [tw::net $c n] $xp $yp
        }
        # top terminal: TopMetal1 tab to the right, TopVia1 onto a Metal5 island, via stack down
        set xt [expr {$xb + 2.6}]; set yt [expr {$ya + 1.5}]
        tw::R m6 [expr {$xb-1.0}] [expr {$ya+0.2}] [expr {$xt+1.0}] [expr {$ya+2.8}]
        tw::R m5 [expr {$xt-0.9}] [expr {$ya+0.3}] [expr {$xt+0.9}] [expr {$ya+2.7}]
        tw::R via5 [expr {$xt-0.5}] [expr {$ya+0.9}] [expr {$xt+0.5}] [expr {$ya+1.9}]
        if {$tw::CAPRF} {
            set ys [expr {$y0 + 0.8}]
            tw::R m5 [expr {$xt-0.7}] [expr {$ys-0.7}] [expr {$xt+0.7}] [expr {$ya+0.3}]
            tw::via_array v4 $xt $ys 3 3; tw::via_array v3 $xt $ys 3 3; tw::via_array v2 $xt $ys 3 3
            tw::pin [tw::net $c p] $xt $ys 1.2
        } else {
            set ys [expr {$y0 + 0.5}]
            tw::R m5 [expr {$xt-0.3}] $ys [expr {$xt+0.3}] [expr {$ya+0.3}]
            tw::via v4 $xt $ys; tw::via v3 $xt $ys; tw::via v2 $xt $ys
            tw::pin [tw::net $c p] $xt $ys
        }
        set x [expr {$xt + 2.5}]
        set ytop [expr {max($ytop, $yb + 1.2)}]
    }
    tw::_end_row $y0 $ytop $x
}

# A subcell instance placed as a row (its own trunks are joined to ours by Metal5 jumpers).
proc tw::sub_row {subcell instname conn} {
    variable ycur; variable sub_links; variable trunk_info
    set y0 $ycur
    box values [tw::um 0] [tw::um $y0] [tw::um 0] [tw::um $y0]
    getcell $subcell
    identify $instname
    # after getcell the box is the instance's bounding box (microns); the child's own
    # coordinates differ by the offset of its bounding box
    set bb [box values]
    lassign [dict get $trunk_info(${subcell}:bbox)] cx0 cy0 cx1 cy1
    set dx [expr {[lindex $bb 0] - $cx0}]; set dy [expr {[lindex $bb 1] - $cy0}]
    set w [lindex $bb 2]; set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    # conn: list of {subport net}
    foreach pc $conn {
        lassign $pc sp net
        lassign [dict get $trunk_info($subcell) $sp] tx ty0 ty1
        lappend sub_links [list $net [expr {$tx+$dx}] [expr {$ty0+$dy}] [expr {$ty1+$dy}] \
                               [expr {[lindex $bb 1]+1.0}] [expr {[lindex $bb 3]-1.0}]]
    }
    tw::_end_row $y0 [expr {$y0 + $h + 0.5}] [expr {$w}] 1
}

proc tw::_end_row {y0 ytop xright {nochannel 0}} {
    variable rows; variable ycur; variable xmax; variable pins; variable TRK
    set ri [llength $rows]
    set nets {}
    foreach p $pins { if {[lindex $p 3] == $ri && [lindex $p 0] ni $nets} { lappend nets [lindex $p 0] } }
    set ch0 [expr {$ytop + 0.35}]
    set ych [expr {$ch0 + [tw::_chan_height $nets] + 0.35}]
    lappend rows [list $y0 $ytop $ch0 $nets]
    set ycur [expr {$ych + 0.2}]
    set xmax [expr {max($xmax, $xright)}]
}

# Draw risers, tracks, trunks, labels.  ports: nets to label as pins.
proc tw::finish {ports} {
    variable rows; variable pins; variable xmax; variable TRK; variable TRW
    variable TRUNKP; variable TRUNKW; variable trunk_info; variable cell; variable sub_links
    variable PTRW
    variable fingers
    # nets per row
    set netrows [dict create]
    foreach r $rows ri [tw::_range [llength $rows]] {
        foreach n [lindex $r 3] { dict lappend netrows $n $ri }
    }
    foreach l $sub_links { dict lappend netrows [lindex $l 0] sub }
    set trunks {}
    set xt [expr {$xmax + 1.5}]
    foreach n [lsort -dictionary [dict keys $netrows]] {
        if {[llength [dict get $netrows $n]] > 1 || $n in $ports} {
            set ww [tw::_wide $n]
            if {$ww > 0} { set xt [expr {$xt + $ww/2.0 + 0.45}] } elseif {[tw::_is_power $n]} { set xt [expr {$xt + 0.5}] }
            dict set trunks $n [list $xt 1e9 -1e9]
            set xt [expr {$xt + $TRUNKP + ($ww > 0 ? $ww/2.0 + 0.45 : ([tw::_is_power $n] ? 0.9 : 0))}]
        }
    }
    set xend [expr {$xt + 0.5}]
    # tracks per row
    foreach r $rows ri [tw::_range [llength $rows]] {
        lassign $r y0 ytop ch0 nets
        set yc [expr {$ch0}]
        foreach n $nets {
            set pw [tw::_is_power $n]
            set ww [tw::_wide $n]
            set w [expr {$ww > 0 ? $ww : ($pw ? $PTRW : $TRW)}]
            if {$ww > 0} {
                set yt [expr {$yc + 0.30 + $ww/2.0}]
                set yc [expr {$yc + $ww + 0.60}]
            } else {
                set yt [expr {$yc + ($pw ? 0.15 + $PTRW/2.0 : 0.275)}]
                set yc [expr {$yc + ($pw ? $PTRW + 0.30 : $TRK)}]
            }
            set xs {}
            foreach p $pins {
                if {[lindex $p 3] != $ri || [lindex $p 0] ne $n} continue
                lassign $p _ px py _ rw
                if {$rw eq ""} { set rw 0.26 }
                set ncol [expr {$rw > 0.26 ? max(1, min(3, int(($rw - 0.30) / 0.45) + 1)) : 1}]
                if {$ww > 0} {
                    # wide (RF) net: a column of Via2 cuts over the track's width
                    set nv [expr {max(1, int(($ww - 0.30) / 0.45) + 1)}]
                    set hv [expr {($nv - 1) * 0.225}]
                    tw::R m2 [expr {$px-$rw/2}] $py [expr {$px+$rw/2}] [expr {$yt + $hv}]
                    tw::via_array v2 $px $yt $ncol $nv
                } else {
                set ytop [expr {$pw ? $yt + 0.225 : $yt}]
                tw::R m2 [expr {$px-$rw/2}] $py [expr {$px+$rw/2}] $ytop
                if {$pw} { tw::via_array v2 $px $yt $ncol 2 } elseif {$ncol > 1} { tw::via_array v2 $px $yt $ncol 1 } else { tw::via v2 $px $yt }
                }
                lappend xs $px
            }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            if {[dict exists $trunks $n]} {
                lassign [dict get $trunks $n] tx ya yb
                if {$ww > 0} {
                    set nv [expr {max(1, int(($ww - 0.40) / 0.45) + 1)}]
                    set xb [expr {$tx + $ww/2.0}]
                    tw::via_array v3 $tx $yt [expr {min($nv, 3)}] $nv   ;# <= 3 columns (V3.b1)
                } else {
                set xb [expr {$tx + ($pw ? 0.6 : 0.15)}]
                if {$pw} { tw::via_array v3 $tx $yt 2 2 } else { tw::via v3 $tx $yt }
                }
                dict set trunks $n [list $tx [expr {min($ya,$yt)}] [expr {max($yb,$yt)}]]
            }
            tw::R m3 $xa [expr {$yt-$w/2}] $xb [expr {$yt+$w/2}]
            if {$n ni $ports && ![info exists named($n)]} {
                # internal net: named after the schematic (extraction keeps the names the
                # benches probe); the GDS fix-up drops these texts for KLayout LVS
                set named($n) 1
                box values [tw::um $xa] [tw::um [expr {$yt-0.1}]] [tw::um [expr {$xa+0.2}]] [tw::um [expr {$yt+0.1}]]
                label $n FreeSans 0.2 0 0 0 c metal3
            }
        }
    }
    # links to subcell trunks (Metal5 jumpers)
    set used {}
    foreach l $sub_links {
        lassign $l n sx sy0 sy1 by0 by1
        # a free height on the subcell's trunk, as near its middle as possible
        set mid [expr {($sy0+$sy1)/2.0}]; set y ""
        for {set k 0} {$k < 2000} {incr k} {
            set c [tw::snap [expr {$mid + (($k % 2) ? -1 : 1) * ($k/2) * 0.1}]]
            if {$c < $sy0 || $c > $sy1} continue
            if {![tw::_near $used $c 1.3]} { set y $c; break }
        }
        if {$y eq "" && $by0 ne ""} {
            # none: extend the subcell's trunk (Metal4, its own column of the subcell's trunk
            # field) to a free height inside the subcell's box
            set step [expr {$sy1 < ($by0+$by1)/2.0 ? 1 : -1}]
            set c [tw::snap [expr {$step > 0 ? $sy1 : $sy0}]]
            while {$c > $by0 && $c < $by1} {
                if {![tw::_near $used $c 1.3]} { set y $c; break }
                set c [tw::snap [expr {$c + $step * 0.1}]]
            }
            if {$y ne ""} {
                set hw [expr {[tw::_is_power $n] ? 0.6 : 0.15}]
                tw::R m4 [expr {$sx-$hw}] [expr {min($y,$sy0)-0.4}] [expr {$sx+$hw}] [expr {max($y,$sy1)+0.4}]
            }
        }
        if {$y eq ""} { error "tw: no room for a Metal5 jumper on subcell trunk $n" }
        lappend used $y
        lassign [dict get $trunks $n] tx ya yb
        if {[tw::_is_power $n]} {
            tw::via_array v4 $sx $y 2 2; tw::via_array v4 $tx $y 2 2
            tw::R m5 [expr {$sx-0.4}] [expr {$y-0.4}] [expr {$tx+0.4}] [expr {$y+0.4}]
        } else {
            tw::via v4 $sx $y; tw::via v4 $tx $y
            tw::R m5 [expr {$sx-0.15}] [expr {$y-0.15}] [expr {$tx+0.15}] [expr {$y+0.15}]
        }
        dict set trunks $n [list $tx [expr {min($ya,$y)}] [expr {max($yb,$y)}]]
    }
    set ti [dict create]
    foreach n [dict keys $trunks] {
        lassign [dict get $trunks $n] tx ya yb
        if {$yb - $ya < 2.0} { set yb [expr {$ya + 2.0}] }
        set hw [expr {[tw::_wide $n] > 0 ? [tw::_wide $n]/2.0 : ([tw::_is_power $n] ? 0.6 : $TRUNKW/2)}]
        tw::R m4 [expr {$tx-$hw}] [expr {$ya-0.6}] [expr {$tx+$hw}] [expr {$yb+0.6}]
        dict set ti $n [list $tx $ya $yb]
        if {$n in $ports} {
            box values [tw::um [expr {$tx-0.1}]] [tw::um $ya] [tw::um [expr {$tx+0.1}]] [tw::um [expr {$ya+0.4}]]
            label $n FreeSans 0.3 0 0 0 c metal4
            port make [expr {[lsearch $ports $n] + 1}]
            port class inout
            port use [expr {$n eq "vdd" ? "power" : ($n eq "vss" ? "ground" : "signal")}]
        }
    }
    foreach p $ports { if {![dict exists $ti $p]} { error "tw: port $p has no connection in $cell" } }
    set trunk_info($cell) $ti
    select top cell
    set trunk_info(${cell}:bbox) [box values]
    select clear
    return $ti
}
# power nets get wide tracks and trunks, and via arrays where they change layer
namespace eval tw { variable POWER {vdd vss}; variable PTRW 1.20; variable RING 0; variable LOWR {} }
proc tw::_is_power {n} { variable POWER; return [expr {$n in $POWER}] }
# RF nets routed wide (a cell script sets tw::WIDE {net width_um ...}; empty: none): their Metal3
# tracks and Metal4 trunks are width_um wide with cut arrays where they change layer, so that the
# long cell-crossing routes do not add hundreds of ohms in series with the signal path
namespace eval tw { variable WIDE {}; variable CAPRF 0 }
proc tw::_wide {n} {
    variable WIDE
    if {[dict exists $WIDE $n]} { return [dict get $WIDE $n] }
    return 0
}
proc tw::_chan_height {nets} {
    variable TRK; variable PTRW
    set h 0.0
    foreach n $nets {
        set ww [tw::_wide $n]
        set h [expr {$h + ($ww > 0 ? $ww + 0.60 : ([tw::_is_power $n] ? $PTRW + 0.30 : $TRK))}]
    }
    return $h
}
# via array (kind v2|v3|v4) centred at x,y: nx x ny cuts at 0.45 pitch, pads around them
proc tw::via_array {kind x y nx ny} {
    array set lay {v1 {m1 m2 via1} v2 {m2 m3 via2} v3 {m3 m4 via3} v4 {m4 m5 via4}}
    lassign $lay($kind) lo hi cut
    set hx [expr {($nx-1) * 0.225}]; set hy [expr {($ny-1) * 0.225}]
    set p [expr {$kind in {v3 v4} ? 0.2 : 0.15}]
    # one pad per layer over all cuts (separate pads would leave sub-minimum notches)
    foreach l [list $lo $hi] {
        tw::R $l [expr {$x-$hx-$p}] [expr {$y-$hy-$p}] [expr {$x+$hx+$p}] [expr {$y+$hy+$p}]
    }
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {$x + ($i - ($nx-1)/2.0) * 0.45}]; set cy [expr {$y + ($j - ($ny-1)/2.0) * 0.45}]
            tw::R $cut [expr {$cx-0.1}] [expr {$cy-0.1}] [expr {$cx+0.1}] [expr {$cy+0.1}]
        }
    }
}
proc tw::_near {lst y d} { foreach v $lst { if {abs($v-$y) < $d} { return 1 } }; return 0 }

proc tw::write_fingers {file} {
    variable fingers
    set f [open $file w]
    foreach s $fingers {
        lassign $s label flist xs yd0 yd1
        puts $f "$label|[join $flist ,]|[join $xs ,]|$yd0|$yd1"
    }
    close $f
}

# Rows filled automatically, one stack per device (all its fingers, no dummies), kind n|p, up to
# maxw um wide.  For blocks without matching needs (logic, switches).
proc tw::auto_rows {kind bulk names {maxw 120.0}} {
    variable SDW
    set cur {}; set w 0.0
    foreach d $names {
        set nf [expr {int([tw::dget $d ng] * [tw::dget $d m])}]
        set l [expr {[tw::dget $d l] * 1e6}]
        set sw [expr {1.0 + $nf * ($SDW + $l) + $SDW + 0.35 + 1.2 + ($nf > 1 ? $nf * 0.5 : 0)}]
        if {$cur ne {} && $w + $sw > $maxw} {
            tw::mos_row $kind $bulk $cur
            set cur {}; set w 0.0
        }
        lappend cur [list $d [lrepeat $nf $d]]
        set w [expr {$w + $sw}]
    }
    if {$cur ne {}} { tw::mos_row $kind $bulk $cur }
}

# A row of spiral places (inductor devices L..., drawn later into the GDS by twnotch.lna_layout:
# Magic can neither draw nor extract them).  ::TW_SPIRAL(<dev>) = {half ypin xa xu w ext}, the
# spiral's own frame (winding centre 0,0, pins LA at x=xa and LB at x=xu on y=ypin, guard ring ext
# beyond the winding and pins).  Each is placed mirrored about the x axis (pins on top, next to the
# channel above; mirrored, not turned, so that LA stays left of LB: the kit's LVS numbers the
# inductor's terminals by position); on each pin a TopMetal1 stub out of the IND marker, TopVia1 onto Metal5 and a via
# stack down to the Metal2 riser.  The places go to <TW_OUT>/<cell>_spirals.txt ("dev x y").
# gap: room between neighbouring rings.
proc tw::spiral_row {names {gap 4.0} {xstart 0.5}} {
    variable ycur; variable cell
    set y0 $ycur; set x $xstart; set ytop $y0
    set f [open [file join $::TW_OUT ${cell}_spirals.txt] a]
    foreach d $names {
        lassign $::TW_SPIRAL($d) half ypin xa xu w ext
        set R [expr {$half + $ext}]
        set cx [tw::snap [expr {$x + $R}]]; set cy [tw::snap [expr {$y0 + $half + $ext}]]
        puts $f "$d $cx $cy"
        set ypt [expr {$cy - $ypin}]           ;# pins' outer edge (marker edge), mirrored
        foreach {xp term} [list $xa p1 $xu p2] {
            set px [expr {$cx + $xp}]
            set n [tw::net $d $term]
            if {[info exists ::TW_PINNET($d,$term)]} { set n $::TW_PINNET($d,$term) }
            # TopMetal1 stub, width of the lead, 2 um into the pin, 7 um out of the marker
            tw::R m6 [expr {$px-$w/2}] [expr {$ypt-2.0}] [expr {$px+$w/2}] [expr {$ypt+7.0}]
            # TopVia1 onto Metal5, down to Metal2 with via arrays (3 x 3)
            set yv [expr {$ypt + 4.0}]
            set hw [expr {min($w/2 - 0.5, 3.0)}]
            tw::R m5 [expr {$px-$hw-0.6}] [expr {$yv-2.2}] [expr {$px+$hw+0.6}] [expr {$yv+2.2}]
            tw::R via5 [expr {$px-$hw}] [expr {$yv-1.6}] [expr {$px+$hw}] [expr {$yv+1.6}]
            tw::via_array v4 $px $yv 3 3
            tw::via_array v3 $px $yv 3 3
            if {[tw::_wide $n] > 0} {
                # wide (RF) net: three Metal2 risers from the stack up to the track
                tw::via_array v2 $px $yv 5 3
                foreach dx {-0.68 0.0 0.68} { tw::pin $n [expr {$px + $dx}] $yv }
            } else {
                tw::via_array v2 $px $yv 3 3
                tw::pin $n $px $yv
            }
        }
        set x [expr {$cx + $R + $gap}]
        set ytop [expr {max($ytop, $ypt + $ext)}]
    }
    close $f
    tw::_end_row $y0 $ytop $x
}
