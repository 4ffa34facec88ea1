# falmix core layout

# Set the device sizes from the leaves: total width, length, fingers or segments.
# Each MOS pair is split into two halves, so gm_nf, pd_nf, qd_nf and pm_nf must be even.
# A resistor chain with an even _seg has both ends at its bottom. With an odd _seg the top end
# drops past the body, which needs units at least 1.2 um wide. rd_w 0 leaves R_D out.
# rl_seg must stay even: both R_L heads sit at the bottom, under the VDD strap.
set gm_w 54;     set gm_l 0.2;    set gm_nf 12
set pd_w 24;     set pd_l 0.13;   set pd_nf 16
set pdc_w 18;    set pdc_l 18
set pdr_w 0.5;   set pdr_l 110;   set pdr_seg 8
set qd_w 30;     set qd_l 0.13;   set qd_nf 10
set qdum_nf 4
set pm_w 1260;   set pm_l 0.3;    set pm_nf 126
set rl_kind rsil; set rl_w 2;     set rl_l 214;   set rl_seg 4
set rs_kind rppd; set rs_w 20;    set rs_l 1.27;  set rs_seg 1
set rd_kind rppd; set rd_w 2;     set rd_l 40;    set rd_seg 2
set tr_w 1.0;    set tr_l 10.1
set tp_wf 4;     set tp_l 0.13
set inv_pw 1;    set inv_nw 0.5;  set inv_l 0.13

# Set the cuts a level of each gm drain and quad strip drop. Their current alone needs one, but
# the X path's drop at one cut a level was 14 mV on the RC extraction at ss_hot, which lowers
# gm's V_DS. The quad's strips take two, because three leave its Metal2 bars 0.2 um apart.
set gm_cuts 3
set qd_cuts 2

# Set the design currents at 85 C in mA, the worst corner of each: gm a side (ff_hot with the
# LO running), a quad switch with the LO stopped on it, R_L at ff_cold, the load PMOS at ss_hot
set i_gm 1.6
set i_switch 1.6
set i_rl 0.82
set i_pm 1.1
set i_trim 0.2
set i_vdd 3.2

# Set the current limits of the process specification, section 2.15 (maximum current
# densities, 11 years at 105 C): mA per um of width above the narrow range, mA in the narrow
# range, and mA per cut
array set j_wide {metal1 1.0 metal2 2.0 metal3 2.0 metal4 2.0 metal5 2.0 metal6 15.0}
array set i_narrow {metal1 0.36 metal2 0.6 metal3 0.6 metal4 0.6 metal5 0.6}
array set w_narrow {metal1 0.36 metal2 0.3 metal3 0.3 metal4 0.3 metal5 0.3}
array set i_cut {contact 0.3 via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4}

# Set the typical sheet resistances (ohm/sq, section 2.13) and cut resistances (ohm, section 2.14)
array set r_sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018}
array set r_cut {contact 17 via1 9 via2 9 via3 9 via4 9 via5 2.2}

# Keep gm's ground within 2 mV at 3.1 mA
set r_gnd_max 0.65

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
snap internal
load core -force
set devices {}
set drops {}
set buses {}
set checks {}
set failures 0
set ties 0
set ytop 0

# Paint a rectangle or a centred pad, in microns
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}
proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}]
}

# Count the cuts that Magic writes into a via rectangle
proc ncut {via w h} {
    if {$via eq "via5"} {
        set size 0.42; set space 0.42
    } elseif {$via eq "contact"} {
        set size 0.16; set space 0.18
    } else {
        set size 0.19
        set space [expr {$w > 1.42 && $h > 1.42 ? 0.29 : 0.22}]
    }
    if {$w < $size || $h < $size} { return 0 }
    set nx [expr {int(floor(($w + $space) / ($size + $space) + 1e-6))}]
    set ny [expr {int(floor(($h + $space) / ($size + $space) + 1e-6))}]
    expr {$nx * $ny}
}

# Paint a via array with both metals around it, and return its cut count.
# Metals reach 0.06 um past the array (0.42 um of TopMetal1 past TopVia1).
proc cuts {via x0 y0 x1 y1} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5} $via]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6} $via]
    set e [expr {$via eq "via5" ? 0.42 : 0.06}]
    rect $below [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    rect $above [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    rect $via $x0 $y0 $x1 $y1
    ncut $via [expr {abs($x1 - $x0)}] [expr {abs($y1 - $y0)}]
}

# Stack via arrays over one rectangle from metal level a up to level b, and return the least count
proc stack {x0 y0 x1 y1 a b} {
    set least 1000000
    for {set k $a} {$k < $b} {incr k} {
        set n [cuts via$k $x0 $y0 $x1 $y1]
        set least [expr {min($least, $n)}]
    }
    return $least
}

# Record a joint or wire against its limit: kind is a cut layer (count) or a metal (width)
proc check {what current kind amount} {
    global checks failures i_cut j_wide i_narrow w_narrow
    if {[info exists i_cut($kind)]} {
        set limit [expr {$amount * $i_cut($kind)}]
        set size "$amount cuts $kind"
    } elseif {[info exists i_narrow($kind)] && $amount <= $w_narrow($kind)} {
        set limit $i_narrow($kind)
        set size [format "%.2f um %s" $amount $kind]
    } else {
        set limit [expr {$amount * $j_wide($kind)}]
        set size [format "%.2f um %s" $amount $kind]
    }
    set verdict [expr {$current <= $limit ? "ok" : "OVER"}]
    if {$verdict ne "ok"} { incr failures }
    lappend checks [format "  %-34s %5.2f mA  %-22s limit %6.2f mA  %s" $what $current $size $limit $verdict]
}

# Place a generated cell with its centre at x y
proc place {name gen x y args} {
    global devices
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set b [box values]
    set wx [expr {[lindex $b 2] - [lindex $b 0]}]
    set wy [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {$x - $wx/2.0}]um [expr {$y - $wy/2.0}]um
    select clear
    lappend devices $name
    return [list $wx $wy]
}

# Request an M3 drop from x y to a named bus, up or down, with the cuts a level that a pad h um
# tall holds. From Metal1 the Metal2 pad and the drop start lie outward, clear of the device's bars.
proc drop {bus x y dir {from m2} {h 0.3}} {
    global drops
    set s [expr {$dir eq "up" ? 1 : -1}]
    switch $from {
        m1 {
            pad via1 $x $y 0.29 0.21
            rect metal2 [expr {$x - 0.15}] [expr {$y - $s * 0.105}] [expr {$x + 0.15}] [expr {$y + $s * 0.5}]
            lappend drops [list $bus $x [expr {$y + $s * 0.3}] $dir via2]
        }
        m2 { lappend drops [list $bus $x $y $dir via2 $h] }
        m4 { lappend drops [list $bus $x $y $dir via3] }
    }
}

# Open a channel of Metal4 buses upward from the cursor, each {name width}. A channel lists
# the buses of the row below first, so that drops from the two rows never share Metal3.
proc channel {list} {
    global buses ytop
    set y [expr {$ytop + 0.8}]
    foreach b $list {
        lassign $b name width
        set yc [expr {$y + $width / 2.0}]
        lappend buses [list $name $yc $width]
        set y [expr {$y + $width + 0.6}]
    }
    set ytop [expr {$y + 0.2}]
}

# Look up a bus by name: its centre and width
proc bus {name} {
    global buses
    foreach b $buses { if {[lindex $b 0] eq $name} { return [lrange $b 1 2] } }
    error "no bus $name"
}

# Stretch a bus over x
set span {}
proc widen {name x} {
    global span
    if {[dict exists $span $name]} {
        lassign [dict get $span $name] a b
        dict set span $name [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $name [list $x $x]
    }
}

# Join two buses of one net by a Metal5 strap at x, with Via4 arrays at both ends
proc strap {what current x from to width} {
    lassign [bus $from] ya wa
    lassign [bus $to] yb wb
    set hw [expr {$width / 2.0}]
    rect metal5 [expr {$x - $hw}] $ya [expr {$x + $hw}] $yb
    set n 1000000
    foreach y [list $ya $yb] w [list $wa $wb] {
        set n [expr {min($n, [cuts via4 [expr {$x - $hw + 0.06}] [expr {$y - $w/2.0 + 0.06}] [expr {$x + $hw - 0.06}] [expr {$y + $w/2.0 - 0.06}]])}]
    }
    widen $from [expr {$x - $hw}]; widen $from [expr {$x + $hw}]
    widen $to [expr {$x - $hw}]; widen $to [expr {$x + $hw}]
    check "$what via4" $current via4 $n
    check "$what strap" $current metal5 $width
    return $n
}

# Run a Metal5 strap from a pad at x y down or up to a bus, with a Via4 array at the bus
proc feed {what current x y to width} {
    lassign [bus $to] yb wb
    set hw [expr {$width / 2.0}]
    rect metal5 [expr {$x - $hw}] $y [expr {$x + $hw}] $yb
    set n [cuts via4 [expr {$x - $hw + 0.06}] [expr {$yb - $wb/2.0 + 0.06}] [expr {$x + $hw - 0.06}] [expr {$yb + $wb/2.0 - 0.06}]]
    widen $to [expr {$x - $hw}]; widen $to [expr {$x + $hw}]
    check "$what via4" $current via4 $n
    check "$what strap" $current metal5 $width
    return $n
}

# Compute a MOS finger pitch and its cell size with the guard ring
proc mos_pitch {l} { expr {$l + 0.38} }
proc mos_size {wf l nf} { list [expr {$nf * [mos_pitch $l] + 1.94}] [expr {$wf + 2.1}] }

# Draw a MOS device. Even and odd strips each carry {net dir bus}, gate is {net dir bus index ...}
# and ring is {net dir bus}. A set on the ring's net is joined to the ring ties in Metal2.
# With plate set, the strips going down are joined by a source plate (Via1 columns, a Metal2 and
# a Metal3 plate with Via2 and Via3 arrays) that runs to their bus around the gate drops; the
# result is the cut count of each level. ncuts sets the cuts a level of each strip's drop.
proc mos {name type wf l nf x y even odd gate ring {plate 0} {ncuts 1}} {
    set p [mos_pitch $l]
    place $name sg13_lv_$type $x $y w $wf l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set x0 [expr {$x - $nf * $p / 2.0}]
    set rx [expr {$nf * $p / 2.0 + 0.51}]
    lassign $gate gnet gdir gbus
    lassign $ring rnet rdir rbus

    # Choose the bar heights: a set going down takes the lower bar, and a narrow finger has
    # both bars at its centre, offset from the gate
    if {$wf < 1.2} {
        set s [expr {$gdir eq "up" ? -1 : 1}]
        set yv $y
        set ye [expr {$y + $s * 0.105}]; set yo $ye
    } else {
        set yv {}
        set ye [expr {$y + $wf / 4.0}]; set yo [expr {$y - $wf / 4.0}]
        if {[lindex $even 1] eq "down" && [lindex $odd 1] eq "up"} {
            set ye [expr {$y - $wf / 4.0}]; set yo [expr {$y + $wf / 4.0}]
        }
    }

    # Widen single-finger gate straps to the Metal1 minimum area
    if {$nf == 1} {
        foreach s {-1 1} { pad metal1 $x [expr {$y + $s * ($wf / 2.0 + 0.22)}] 0.6 0.16 }
    }

    # Drop the gate and block the strips beside it
    set blocked {}
    set gates {}
    foreach g [lrange $gate 3 end] {
        set gx [expr {$x0 + ($g + 0.5) * $p}]
        set gy [expr {$gdir eq "up" ? $y + $wf / 2.0 + 0.22 : $y - $wf / 2.0 - 0.22}]
        drop $gbus $gx $gy $gdir m1
        lappend gates $gx
        lappend blocked $gdir:$g $gdir:[expr {$g + 1}]
    }

    # Join sources and drains in Metal2 bars, and drop from every free strip
    set todo {}
    set result {}
    foreach {set yb first} [list $even $ye 0 $odd $yo 1] {
        lassign $set net dir sbus
        set xa [expr {$x0 + $first * $p - 0.15}]
        set xb [expr {$x0 + $first * $p + 0.15}]
        set platehere [expr {$plate && $dir eq "down"}]
        for {set i $first} {$i <= $nf} {incr i 2} {
            set sx [expr {$x0 + $i * $p}]
            if {$platehere} {
                lappend result [cuts via1 [expr {$sx - 0.1}] [expr {$y - $wf / 2.0 + 0.2}] [expr {$sx + 0.1}] [expr {$y - 0.25}]]
            } else {
                set h [lindex {0 0.3 0.7 1.1} $ncuts]
                pad via1 $sx [expr {$yv eq {} ? $yb : $yv}] 0.26 [expr {max($h, 0.29)}]
                if {"$dir:$i" ni $blocked} { lappend todo [list $sbus $sx $yb $dir m2 $h] }
            }
            set xb [expr {$sx + 0.15}]
        }
        if {$net eq $rnet} {
            if {$first == 0 || $wf >= 1.2} { set xa [expr {$x - $rx}] }
            if {$first == 1 || $wf >= 1.2} { set xb [expr {$x + $rx}] }
        }
        if {$platehere} {
            set result [list [tcl::mathfunc::min {*}$result]]
            lappend result [plate $sbus [expr {$xa - 0.15}] [expr {$y - $wf / 2.0 + 0.15}] [expr {$xb + 0.15}] [expr {$y - 0.15}] $gates]
        } else {
            set hb [lindex {0 0.25 0.45 0.65} $ncuts]
            rect metal2 $xa [expr {$yb - $hb}] $xb [expr {$yb + $hb}]
        }
    }
    foreach t $todo { drop {*}$t }

    # Tie the guard ring on both sides
    foreach side {-1 1} {
        set tx [expr {$x + $side * $rx}]
        pad via1 $tx $y 0.21 0.29
        rect metal2 [expr {$tx - 0.15}] [expr {min($y, $ye, $yo) - 0.25}] [expr {$tx + 0.15}] [expr {max($y, $ye, $yo) + 0.25}]
        if {!$plate} { drop $rbus $tx $y $rdir }
    }
    return $result
}

# Draw a source plate over x0 y0 x1 y1 in Metal2 and Metal3 and run its Metal3 down to a bus,
# leaving a slot around each gate drop. Return the Via2 and Via3 counts.
proc plate {bus x0 y0 x1 y1 gates} {
    lassign [bus $bus] yb wb
    set n2 [cuts via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.06}] [expr {$x1 - 0.1}] [expr {$y1 - 0.06}]]
    set edges [list $x0]
    foreach gx [lsort -real $gates] { lappend edges [expr {$gx - 0.42}] [expr {$gx + 0.42}] }
    lappend edges $x1
    set n3 0
    foreach {a b} $edges {
        rect metal3 $a [expr {$yb - $wb / 2.0}] $b $y0
        incr n3 [cuts via3 [expr {$a + 0.06}] [expr {$yb - $wb / 2.0 + 0.06}] [expr {$b - 0.06}] [expr {$yb + $wb / 2.0 - 0.06}]]
    }
    widen $bus $x0; widen $bus $x1
    list $n2 $n3
}

# Compute a resistor unit pitch, head offset and cell size
proc res_pitch {kind w} { expr {$w + ($kind eq "rsil" ? 0.18 : 0.48)} }
proc res_term {kind l} { expr {$l / 2.0 + ($kind eq "rsil" ? 0.2 : 0.245)} }
proc res_size {kind w l nx} {
    list [expr {($nx - 1) * [res_pitch $kind $w] + $w + ($kind eq "rsil" ? 0.0 : 2.04)}] [expr {$l + ($kind eq "rsil" ? 0.7 : 2.9)}]
}

# Tie an rppd guard ring to a VSS bus from both sides, by default near its end toward the bus
proc ringtie {x y wx wy bus dir {ty {}}} {
    set s [expr {$dir eq "up" ? 1 : -1}]
    if {$ty eq {}} { set ty [expr {$y + $s * ($wy / 2.0 - 1.2)}] }
    foreach side {-1 1} {
        set tx [expr {$x + $side * ($wx / 2.0 - 0.46)}]
        pad metal1 $tx $ty 0.36 0.6
        pad via1 $tx $ty 0.26 0.29
        pad metal2 $tx $ty 0.3 0.5
        drop $bus $tx $ty $dir
    }
    return 2
}

# Draw a series chain of nx rppd units, joined in Metal1, with its ring tied to VSS.
# An even chain has both ends at the bottom. An odd chain drops its top end down past the
# body, a quarter width off the bottom drop.
proc chain {name kind w l nx x y busa busb ringbus ringdir} {
    set p [res_pitch $kind $w]
    set t [res_term $kind $l]
    lassign [place $name $kind $x $y w $w l $l nx $nx bar 0 vias 0 guard 1] wx wy
    set x0 [expr {$x - ($nx - 1) * $p / 2.0}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set yj [expr {$i % 2 ? $y - $t : $y + $t}]
        rect metal1 [expr {$x0 + $i * $p}] [expr {$yj - 0.105}] [expr {$x0 + ($i + 1) * $p}] [expr {$yj + 0.105}]
    }
    if {$nx % 2} {
        set off [expr {$w / 4.0}]
        drop $busa [expr {$x0 - $off}] [expr {$y - $t}] down m1
        drop $busb [expr {$x0 + ($nx - 1) * $p + $off}] [expr {$y + $t}] down m1
    } else {
        drop $busa $x0 [expr {$y - $t}] down m1
        drop $busb [expr {$x0 + ($nx - 1) * $p}] [expr {$y - $t}] down m1
    }
    ringtie $x $y $wx $wy $ringbus $ringdir
}

# Draw a p+ substrate tap ring in Metal1 around a box, gap um outside it
proc tapring {x0 y0 x1 y1 gap} {
    set a [expr {$x0 - $gap - 0.4}]; set b [expr {$y0 - $gap - 0.4}]
    set c [expr {$x1 + $gap + 0.4}]; set d [expr {$y1 + $gap + 0.4}]
    foreach {u0 v0 u1 v1} [list $a $b $c [expr {$b + 0.4}] $a [expr {$d - 0.4}] $c $d \
                               $a $b [expr {$a + 0.4}] $d [expr {$c - 0.4}] $b $c $d] {
        rect psd $u0 $v0 $u1 $v1
        rect metal1 [expr {$u0 + 0.02}] [expr {$v0 + 0.02}] [expr {$u1 - 0.02}] [expr {$v1 - 0.02}]
        rect psc [expr {$u0 + 0.12}] [expr {$v0 + 0.12}] [expr {$u1 - 0.12}] [expr {$v1 - 0.12}]
    }
    list $a $b $c $d
}

# Draw a MIM capacitor with bottom plate tabs below and a top plate tab above.
# The top plate via sits 3 um off the plate, clear of the MIM vias (TopVia1 space 1.12 um).
proc mim {name w l x y bustop busbot} {
    place $name cap_cmim $x $y w $w l $l
    set hy [expr {$l / 2.0 + 0.6}]
    foreach dx {-4 0 4} {
        set tx [expr {$x + $dx}]
        rect metal5 [expr {$tx - 0.6}] [expr {$y - $hy - 1.6}] [expr {$tx + 0.6}] [expr {$y - $hy + 0.1}]
        pad via4 $tx [expr {$y - $hy - 1.0}] 0.3 0.3
        pad metal4 $tx [expr {$y - $hy - 1.0}] 0.6 0.6
        drop $busbot $tx [expr {$y - $hy - 1.0}] down m4
    }
    set ty [expr {$y + $l / 2.0 - 0.2}]
    rect metal6 [expr {$x - 2.5}] [expr {$ty - 0.5}] [expr {$x + 2.5}] [expr {$ty + 4.6}]
    foreach dx {-1.4 1.4} {
        set tx [expr {$x + $dx}]
        pad via5 $tx [expr {$ty + 3.6}] 0.9 0.9
        pad metal5 $tx [expr {$ty + 3.6}] 1.4 1.4
        pad via4 $tx [expr {$ty + 3.6}] 0.3 0.3
        pad metal4 $tx [expr {$ty + 3.6}] 0.6 0.6
        drop $bustop $tx [expr {$ty + 3.6}] up m4
    }
    return [expr {$ty + 4.6}]
}

# Spread a row of widths with a gap between them, centred on x = 0
proc xs {widths gap} {
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {-$total / 2.0}]
    set r {}
    foreach w $widths { lappend r [expr {$x + $w / 2.0}]; set x [expr {$x + $w + $gap}] }
    return $r
}

puts "core: placing devices"

# Open the bottom channel, gm's ground plate nearest the row
channel {{aGP 0.8} {aGN 0.8} {aGAP 0.8} {aGAN 0.8} {aVBA 0.8} {aVSS 3.0}}

# Place row 1: gm and PDHC pairs in common centroid, PDHC resistors and capacitors outside.
# gm's sources go down a plate into the ground bus, and its gates beside them through slots.
set gm_h [expr {$gm_nf / 2}]; set gm_wf [expr {double($gm_w) / $gm_nf}]; set gm_g [expr {($gm_h - 1) / 2}]
set pd_h [expr {$pd_nf / 2}]; set pd_wf [expr {double($pd_w) / $pd_nf}]; set pd_g [expr {($pd_h - 1) / 2}]
lassign [mos_size $gm_wf $gm_l $gm_h] gmx gmy
lassign [mos_size $pd_wf $pd_l $pd_h] pdx pdy
lassign [res_size rppd $pdr_w [expr {double($pdr_l) / $pdr_seg}] $pdr_seg] prx pry
set capx [expr {$pdc_w + 1.2}]
set y1 [expr {$ytop + 1.0}]
set order {cap pdr pdA pdB gmA gmB gmB gmA pdB pdA pdr cap}
set widths {}
foreach d $order {
    lappend widths [dict get [list cap $capx pdr $prx pdA $pdx pdB $pdx gmA $gmx gmB $gmx] $d]
}
set k 0
set gmplates {}
set gmx_all {}
foreach d $order x [xs $widths 1.5] {
    set side [expr {$x < 0 ? "P" : "N"}]
    switch $d {
        gmA - gmB {
            set xnet [expr {$d eq "gmA" ? "XP" : "XN"}]
            set gnet [expr {$d eq "gmA" ? "GP" : "GN"}]
            lappend gmplates [mos gm[incr k] nmos $gm_wf $gm_l $gm_h $x [expr {$y1 + $gmy/2}] {VSS down aVSS} [list $xnet up b${xnet}g] [list $gnet down a$gnet $gm_g] {VSS down aVSS} 1 $gm_cuts]
            lappend gmx_all $x
        }
        pdA { mos pd[incr k] nmos $pd_wf $pd_l $pd_h $x [expr {$y1 + $pdy/2}] {VSS down aVSS} {XP up bXPg} [list GAP down aGAP $pd_g] {VSS down aVSS} }
        pdB { mos pd[incr k] nmos $pd_wf $pd_l $pd_h $x [expr {$y1 + $pdy/2}] {VSS down aVSS} {XN up bXNg} [list GAN down aGAN $pd_g] {VSS down aVSS} }
        pdr {
            set g [expr {$side eq "P" ? "aGAP" : "aGAN"}]
            incr ties [chain pdr$side rppd $pdr_w [expr {double($pdr_l) / $pdr_seg}] $pdr_seg $x [expr {$y1 + $pry/2}] $g aVBA aVSS down]
        }
        cap {
            # Each capacitor couples the opposite X node into its own side's gate
            if {$side eq "P"} { set t bXNg; set b aGAP } else { set t bXPg; set b aGAN }
            set ycap [expr {$y1 + 2.5 + $capx/2}]
            set capt [mim cap$side $pdc_w $pdc_l $x $ycap $t $b]
        }
    }
}
set ytop [expr {max($y1 + $pry, $capt, $y1 + $gmy) + 0.6}]

# Bridge the two middle gm plates and bring out the sense wire from the bridge's centre
set gm_bottom [expr {$y1 + $gmy/2 - $gm_wf/2.0 + 0.15}]
set inner [lsort -real -index 0 [lmap x $gmx_all {list [expr {abs($x)}] $x}]]
set xbridge [expr {[lindex $inner 0 0] - $gm_h * [mos_pitch $gm_l] / 2.0 - 0.66 + 0.5}]
lassign [bus aVSS] yvss wvss
set ybridge [expr {$yvss + $wvss/2.0 + 0.5}]
rect metal3 [expr {-$xbridge}] [expr {$ybridge - 0.3}] $xbridge [expr {$ybridge + 0.3}]
set wsense 0.6
rect metal3 [expr {-$wsense/2.0}] 0 [expr {$wsense/2.0}] $ybridge

# Open the X-node channel: gm and PDHC drains below, quad sources, gates and ties above
channel {{bXPg 1.0} {bXNg 1.0} {bXPq 1.0} {bXNq 1.0} {bLOQP 0.8} {bLOQN 0.8} {bVSS 0.8}}

# Place row 2: the switching quad, mirrored, with dummies
set qd_h [expr {$qd_nf / 2}]; set qd_wf [expr {double($qd_w) / $qd_nf}]; set qd_g [expr {($qd_h - 1) / 2}]
lassign [mos_size $qd_wf $qd_l $qd_h] qx qy
lassign [mos_size $qd_wf $qd_l $qdum_nf] qdx qdy
set y2 [expr {$ytop + 0.6 + $qy/2}]
set order {D 1 2 3 4 4 3 2 1 D}
set widths [lmap d $order {expr {$d eq "D" ? $qdx : $qx}}]
set k 0
set quadx {}
foreach d $order x [xs $widths 1.0] {
    incr k
    switch $d {
        D { mos qdum$k nmos $qd_wf $qd_l $qdum_nf $x $y2 {VSS down bVSS} {VSS down bVSS} {VSS down bVSS 0} {VSS down bVSS} }
        1 { mos quad$k nmos $qd_wf $qd_l $qd_h $x $y2 {XP down bXPq} {IFP up cIFPq} [list LOQP down bLOQP $qd_g] {VSS down bVSS} 0 $qd_cuts }
        2 { mos quad$k nmos $qd_wf $qd_l $qd_h $x $y2 {XP down bXPq} {IFN up cIFNq} [list LOQN down bLOQN $qd_g] {VSS down bVSS} 0 $qd_cuts }
        3 { mos quad$k nmos $qd_wf $qd_l $qd_h $x $y2 {XN down bXNq} {IFP up cIFPq} [list LOQN down bLOQN $qd_g] {VSS down bVSS} 0 $qd_cuts }
        4 { mos quad$k nmos $qd_wf $qd_l $qd_h $x $y2 {XN down bXNq} {IFN up cIFNq} [list LOQP down bLOQP $qd_g] {VSS down bVSS} 0 $qd_cuts }
    }
    if {$d ne "D"} { lappend quadx $x }
}
set ytop [expr {$y2 + $qy/2 + 0.6}]

# Join the X buses under the quad, mirrored: XP left of centre and XN at its mirror place
set xq1 [expr {abs([lindex $quadx 1])}]
set xq2 [expr {abs([lindex $quadx 2])}]
foreach {net xa xb} [list XP [expr {-$xq1}] $xq2 XN [expr {-$xq2}] $xq1] {
    foreach xj [list $xa $xb] { strap "$net join at [format %.1f $xj]" $i_gm $xj b${net}g b${net}q 1.6 }
}

# Open the IF channel: quad drains below, load drains and gates above
channel {{cIFPq 1.0} {cIFNq 1.0} {cIFPl 1.0} {cIFNl 1.0} {cVCTRL 0.8} {cVSS 0.8}}

# Place row 3: load PMOS halves in common centroid, R_D in the middle
set pm_h [expr {$pm_nf / 2}]; set pm_wf [expr {double($pm_w) / $pm_nf}]; set pm_g [expr {($pm_h - 1) / 2}]
lassign [mos_size $pm_wf $pm_l $pm_h] pmx pmy
lassign [res_size $rd_kind [expr {max($rd_w, 1)}] [expr {double($rd_l) / $rd_seg}] $rd_seg] rdx rdy
set row3 [expr {$rd_w > 0 ? max($pmy, $rdy) : $pmy}]
set y3 [expr {$ytop + 0.6 + $row3/2}]
set k 0
foreach d {A B R B A} x [xs [list $pmx $pmx $rdx $pmx $pmx] 2.5] {
    incr k
    switch $d {
        A { mos load$k pmos $pm_wf $pm_l $pm_h $x $y3 {SP up dSP} {IFP down cIFPl} [list VCTRL down cVCTRL $pm_g] {SP up dSP} }
        B { mos load$k pmos $pm_wf $pm_l $pm_h $x $y3 {SN up dSN} {IFN down cIFNl} [list VCTRL down cVCTRL $pm_g] {SN up dSN} }
        R { if {$rd_w > 0} { incr ties [chain rd $rd_kind $rd_w [expr {double($rd_l) / $rd_seg}] $rd_seg $x $y3 cIFPl cIFNl cVSS down] } }
    }
}
set ytop [expr {$y3 + $row3/2 + 0.6}]

# Join the quad's IF buses to the load's, mirrored like the X joins
set xi1 [expr {$pmx + 1.25 + $rdx / 2.0}]
set xi2 [expr {$xi1 + 4.0}]
foreach {net xa xb} [list IFP [expr {-$xi1}] $xi2 IFN [expr {-$xi2}] $xi1] {
    foreach xj [list $xa $xb] { strap "$net join at [format %.1f $xj]" [expr {$i_rl + $i_pm}] $xj c${net}q c${net}l 1.6 }
}

# Open the channel below the trim row. S runs to the outer load halves and SN to the inner ones,
# so the S buses' widths follow those distances from the centre line: both halves then see the
# same source wiring.
channel {{dSP 3.4} {dSN 1.2} {dVDD 1.4} {dVSS 0.8} {dGP0 0.8} {dGP1 0.8} {dGP2 0.8} {dGP3 0.8} {dGP4 0.8}}

# Place row 4: trim PMOS mirrored about the centre, the code inverters to their left. The
# switches' strips drop with two cuts a level and the two largest bits with three, which brings
# each bit's wiring near its share of the branch resistance.
lassign [mos_size $inv_pw $inv_l 1] ipx ipy
lassign [mos_size $inv_nw $inv_l 1] inx iny
set order {}
set widths {}
foreach b {4 3 2 1 0} { lappend order TP$b; lappend widths [lindex [mos_size $tp_wf $tp_l [expr {1 << $b}]] 0] }
foreach b {0 1 2 3 4} { lappend order TN$b; lappend widths [lindex [mos_size $tp_wf $tp_l [expr {1 << $b}]] 0] }
set xpos [xs $widths 2.5]
set xi [expr {[lindex $xpos 0] - [lindex $widths 0] / 2.0 - 2.5}]
foreach b {4 3 2 1 0} {
    set xi [expr {$xi - $inx / 2.0}]
    set order [linsert $order 0 IN$b]; set xpos [linsert $xpos 0 $xi]
    set xi [expr {$xi - $inx / 2.0 - 2.5 - $ipx / 2.0}]
    set order [linsert $order 0 IP$b]; set xpos [linsert $xpos 0 $xi]
    set xi [expr {$xi - $ipx / 2.0 - 2.5}]
}
set tpy [lindex [mos_size $tp_wf $tp_l 1] 1]
set y4 [expr {$ytop + 0.6 + $tpy/2}]
foreach d $order x $xpos {
    set b [string index $d end]
    if {[string match TN* $d]} { set xtrim_$b $x }
    switch -glob $d {
        IP* { mos inv_p$b pmos $inv_pw $inv_l 1 $x $y4 [list GP$b down dGP$b] {VDD down dVDD} [list TRIM$b up eTRIM$b 0] {VDD down dVDD} }
        IN* { mos inv_n$b nmos $inv_nw $inv_l 1 $x $y4 [list GP$b down dGP$b] {VSS down dVSS} [list TRIM$b up eTRIM$b 0] {VSS down dVSS} }
        TP* { mos trim_p$b pmos $tp_wf $tp_l [expr {1 << $b}] $x $y4 {VDD down dVDD} [list TP$b up eTP${b}lo] [list GP$b down dGP$b 0] {VDD down dVDD} 0 [expr {$b < 3 ? 2 : 3}] }
        TN* {
            # Hold the IFN-side switches at code 15
            set g [expr {$b == 4 ? "VDD" : "VSS"}]
            mos trim_n$b pmos $tp_wf $tp_l [expr {1 << $b}] $x $y4 {VDD down dVDD} [list TN$b up eTN${b}lo] [list $g down d$g 0] {VDD down dVDD} 0 [expr {$b < 3 ? 2 : 3}]
        }
    }
}
set ytop [expr {$y4 + $tpy/2 + 0.6}]

# Open the channel below the resistors: trim drains and code pins below, ring ties and the
# trim arrays' taps above
# The taps' wiring is shared by all units of a bit, so its bus and join widen with the bit's
# weight to keep the binary ratio: 16 units share bit 4's.
set tapw {0.8 0.8 0.8 1.2 1.6}
set joinw {1.2 1.2 1.2 2.0 3.0}
set names {}
foreach b {0 1 2 3 4} { lappend names [list eTP${b}lo [lindex $tapw $b]] }
foreach b {0 1 2 3 4} { lappend names [list eTN${b}lo [lindex $tapw $b]] }
foreach b {0 1 2 3 4} { lappend names [list eTRIM$b 0.8] }
lappend names {eVSS 0.8}
foreach b {0 1 2 3 4} { lappend names [list eTP${b}hi [lindex $tapw $b]] }
foreach b {0 1 2 3 4} { lappend names [list eTN${b}hi [lindex $tapw $b]] }
channel $names

# Size row 5: R_L with its tap ring, trim arrays and R_S. Each trim array interleaves its bits
# symmetrically about its centre, in units of the least significant bit.
set bits {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set rlseg [expr {double($rl_l) / $rl_seg}]
lassign [res_size $rl_kind $rl_w $rlseg $rl_seg] rlx rly
lassign [res_size $rs_kind $rs_w [expr {double($rs_l) / $rs_seg}] $rs_seg] rsx rsy
lassign [res_size rppd $tr_w $tr_l [llength $bits]] trx try
set rlring 2.4
set rowx [xs [list [expr {$rlx + 2 * $rlring}] $trx $rsx $rsx $trx [expr {$rlx + 2 * $rlring}]] 3.0]

# Join the two copies of each trim tap halfway between its array and its switch, P bits left of
# centre and N bits at their mirror places
set xtr [expr {abs([lindex $rowx 1])}]
foreach b {0 1 2 3 4} {
    set xt [expr {($xtr + [set xtrim_$b]) / 2.0}]
    strap "TP$b join" [expr {$i_trim * (1 << $b) / 31.0}] [expr {-$xt}] eTP${b}lo eTP${b}hi [lindex $joinw $b]
    strap "TN$b join" [expr {$i_trim * (1 << $b) / 31.0}] $xt eTN${b}lo eTN${b}hi [lindex $joinw $b]
}

# Place row 5 mirrored, with every bottom head on one line. Each trim array has its tap end at
# the top and its S end on R_S's bottom strap.
set yhead [expr {$ytop + 3.6}]
set vddband [list [expr {$yhead - 1.6}] [expr {$yhead + 3.4}]]
set rs_vdd_cuts {}
set rs_sp_cuts {}
set rl_vdd_cuts {}
set rl_if_cuts {}
foreach d {RL TR RS RS TR RL} x $rowx {
    set side [expr {$x < 0 ? "P" : "N"}]
    set out [expr {$side eq "P" ? -1 : 1}]
    switch $d {
        RL {
            # Mirror the chain: the IF head on the outer unit, the VDD head on the inner one
            set t [res_term rsil $rlseg]
            set yc [expr {$yhead + $t}]
            lassign [place rl$side rsil $x $yc w $rl_w l $rlseg nx $rl_seg bar 0 vias 0 guard 0] wx wy
            set p [res_pitch rsil $rl_w]
            set x0 [expr {$x - ($rl_seg - 1) * $p / 2.0}]
            for {set i 0} {$i < $rl_seg - 1} {incr i} {
                set yj [expr {$i % 2 ? $yc - $t : $yc + $t}]
                set s [expr {$i % 2 ? -1 : 1}]
                rect metal1 [expr {$x0 + $i * $p - $rl_w/2.0 + 0.02}] [expr {$yj - $s * 0.45}] [expr {$x0 + ($i + 1) * $p + $rl_w/2.0 - 0.02}] [expr {$yj + $s * 0.55}]
            }
            check "R_L joint" $i_rl metal1 1.0
            set ends [list $x0 [expr {$x0 + ($rl_seg - 1) * $p}]]
            if {$side eq "N"} { set ends [lreverse $ends] }
            lassign $ends xif xvdd
            foreach xh [list $xif $xvdd] { rect metal1 [expr {$xh - $rl_w/2.0 + 0.02}] [expr {$yhead - 0.55}] [expr {$xh + $rl_w/2.0 - 0.02}] [expr {$yhead + 0.45}] }
            set hx0 [expr {$rl_w/2.0 - 0.12}]
            lappend rl_if_cuts [cuts via1 [expr {$xif - $hx0}] [expr {$yhead - 0.45}] [expr {$xif + $hx0}] [expr {$yhead + 0.35}]]
            lappend rl_if_cuts [stack [expr {$xif - $hx0}] [expr {$yhead - 1.8}] [expr {$xif + $hx0}] [expr {$yhead + 0.5}] 2 5]
            lappend rl_vdd_cuts [cuts via1 [expr {$xvdd - $hx0}] [expr {$yhead - 0.45}] [expr {$xvdd + $hx0}] [expr {$yhead + 0.35}]]
            lappend rl_vdd_cuts [stack [expr {$xvdd - $hx0}] [expr {$yhead - 1.8}] [expr {$xvdd + $hx0}] [expr {$yhead + 0.5}] 2 5]
            lappend rl_vdd_cuts [cuts via5 [expr {$xvdd - $hx0}] [expr {$yhead - 1.8}] [expr {$xvdd + $hx0}] [expr {$yhead + 0.5}]]
            feed "R_L$side to IF$side" $i_rl $xif [expr {$yhead + 0.5}] cIF${side}l 4.0

            # Ring the rsil with a substrate tap outside its EXTBlock, tied from both lower corners
            lassign [tapring [expr {$x - $wx/2.0}] [expr {$yc - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$yc + $wy/2.0}] [expr {$rlring - 0.4}]] ra rb rc rd
            foreach tx [list [expr {$ra + 0.2}] [expr {$rc - 0.2}]] {
                pad via1 $tx [expr {$rb + 0.2}] 0.26 0.29
                pad metal2 $tx [expr {$rb + 0.2}] 0.3 0.5
                drop eVSS $tx [expr {$rb + 0.2}] down
                incr ties
            }
        }
        RS {
            # Contact both heads across the width: VDD up the stack, S on its strap
            set t [res_term rppd $rs_l]
            set yc [expr {$yhead + $t}]
            lassign [place rs$side rppd $x $yc w $rs_w l $rs_l nx 1 bar 0 vias 0 guard 1] wx wy
            set hx [expr {$rs_w/2.0 - 0.02}]
            set ytop_head [expr {$yc + $t}]
            rect metal1 [expr {$x - $hx}] [expr {$ytop_head - 0.08}] [expr {$x + $hx}] [expr {$ytop_head + 0.38}]
            rect metal1 [expr {$x - $hx}] [expr {$yhead - 0.38}] [expr {$x + $hx}] [expr {$yhead + 0.08}]
            lappend rs_vdd_cuts [cuts via1 [expr {$x - $hx + 0.06}] [expr {$ytop_head - 0.02}] [expr {$x + $hx - 0.06}] [expr {$ytop_head + 0.32}]]
            lappend rs_vdd_cuts [stack [expr {$x - $hx + 0.06}] [expr {$ytop_head - 0.02}] [expr {$x + $hx - 0.06}] [expr {$ytop_head + 1.2}] 2 5]
            lappend rs_vdd_cuts [cuts via5 [expr {$x - $hx + 0.06}] [expr {$ytop_head - 0.02}] [expr {$x + $hx - 0.06}] [expr {$ytop_head + 1.2}]]
            lappend rs_sp_cuts [cuts via1 [expr {$x - $hx + 0.06}] [expr {$yhead - 0.32}] [expr {$x + $hx - 0.06}] [expr {$yhead + 0.02}]]
            incr ties [ringtie $x $yc $wx $wy eVSS down [expr {$yc + 1.0}]]

            # Feed S from the strap's inner end down to its bus in the load channel
            set xs0 [expr {$x - $out * ($hx - 0.1)}]
            set xs1 [expr {$xs0 + $out * 3.0}]
            lappend rs_sp_cuts [stack [expr {min($xs0, $xs1)}] [expr {$yhead - 1.6}] [expr {max($xs0, $xs1)}] [expr {$yhead + 0.02}] 2 5]
            feed "S$side from R_S" $i_pm [expr {($xs0 + $xs1) / 2.0}] [expr {$yhead - 1.6}] dS$side 3.0
            set sfeed [expr {$yhead - 1.6 - [lindex [bus dS$side] 0]}]
            set rsx_$side $x
        }
        TR {
            set t [res_term rppd $tr_l]
            set yc [expr {$yhead + $t}]
            set p [res_pitch rppd $tr_w]
            lassign [place trim_r$side rppd $x $yc w $tr_w l $tr_l nx [llength $bits] bar 0 vias 0 guard 1] wx wy
            set x0 [expr {$x - ([llength $bits] - 1) * $p / 2.0}]
            set i 0
            foreach b $bits {
                set ux [expr {$x0 + $i * $p}]
                set tn [expr {$side eq "P" ? "eTP${b}hi" : "eTN${b}hi"}]
                pad via1 $ux $yhead 0.29 0.21
                pad via1 $ux [expr {$yc + $t}] 0.29 0.21
                rect metal2 [expr {$ux - 0.15}] [expr {$yc + $t - 0.105}] [expr {$ux + 0.15}] [expr {$yc + $t + 0.5}]
                lappend drops [list $tn $ux [expr {$yc + $t + 0.3}] down via2]
                incr i
            }
            incr ties [ringtie $x $yc $wx $wy eVSS down $yc]
            set trx0_$side [expr {$x0 - 0.3}]
            set trx1_$side [expr {$x0 + ([llength $bits] - 1) * $p + 0.3}]
        }
    }
}

# Run each S strap in Metal2 along the bottom heads from its trim array to its R_S
foreach side {P N} {
    set a [expr {min([set trx0_$side], [set rsx_$side] - $rs_w/2.0)}]
    set b [expr {max([set trx1_$side], [set rsx_$side] + $rs_w/2.0)}]
    rect metal2 $a [expr {$yhead - 1.6}] $b [expr {$yhead + 0.15}]
}
check "S strap (Metal2)" $i_pm metal2 1.75
set ytop [expr {$yhead + max($rly, $rsy, $try) + 2 * $rlring}]

# Carry VDD on a TopMetal1 band over the bottom heads, fed to the trim row's bus by straps
lassign $vddband vb0 vb1
set cellx0 [expr {[lindex $rowx 0] - ($rlx + 2 * $rlring) / 2.0}]
set cellx1 [expr {-$cellx0}]
rect metal6 $cellx0 $vb0 $cellx1 $vb1
foreach xv {-16.0 16.0} {
    feed "VDD to trim row at $xv" $i_trim $xv [expr {$vb0 + 0.6}] dVDD 1.6
    check "VDD to trim row at $xv TopVia1" $i_trim via5 [cuts via5 [expr {$xv - 0.62}] [expr {$vb0 + 0.3}] [expr {$xv + 0.62}] [expr {$vb0 + 1.6}]]
}

# Carry VSS on a TopMetal1 strap over gm's ground bus, with Via4 and TopVia1 arrays along it
lassign [bus aVSS] yvss wvss
set xg [expr {[lindex [dict get $span aVSS] 1] + 0.3}]
rect metal6 [expr {-$xg}] [expr {$yvss - $wvss/2.0}] $xg [expr {$yvss + $wvss/2.0}]
set vss_v4 [cuts via4 [expr {-$xg + 0.06}] [expr {$yvss - $wvss/2.0 + 0.06}] [expr {$xg - 0.06}] [expr {$yvss + $wvss/2.0 - 0.06}]]
set vss_v5 [cuts via5 [expr {-$xg + 0.42}] [expr {$yvss - $wvss/2.0 + 0.42}] [expr {$xg - 0.42}] [expr {$yvss + $wvss/2.0 - 0.42}]]

# Tie the upper VSS buses to gm's ground by Metal5 spines at both edges
foreach xspine [list [expr {$cellx0 - 2.0}] [expr {$cellx1 + 2.0}]] {
    rect metal5 [expr {$xspine - 0.5}] [lindex [bus aVSS] 0] [expr {$xspine + 0.5}] [lindex [bus eVSS] 0]
    foreach b {aVSS bVSS cVSS dVSS eVSS} {
        lassign [bus $b] yb wb
        cuts via4 [expr {$xspine - 0.44}] [expr {$yb - $wb/2.0 + 0.06}] [expr {$xspine + 0.44}] [expr {$yb + $wb/2.0 - 0.06}]
        widen $b [expr {$xspine - 0.5}]; widen $b [expr {$xspine + 0.5}]
    }
}

puts "core: routing [llength $drops] drops"

# Resolve each drop to its named bus, which must lie in its direction
set resolved {}
foreach d $drops {
    lassign $d name x y dir start h
    if {$h eq {}} { set h 0.3 }
    lassign [bus $name] by bw
    if {($dir eq "up" && $by <= $y) || ($dir eq "down" && $by >= $y)} { error "bus $name is not $dir from $x $y" }
    lappend resolved [list $x $y $start $by $h]
    widen $name $x
}

# Paint each bus over the span of its drops and straps
dict for {name ab} $span {
    lassign $ab a z
    lassign [bus $name] y w
    rect metal4 [expr {$a - 0.6}] [expr {$y - $w/2.0}] [expr {$z + 0.6}] [expr {$y + $w/2.0}]
}

# Paint the drops
foreach r $resolved {
    lassign $r x y start by h
    pad $start $x $y 0.3 $h
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$by + 0.15}]
    pad via3 $x $by 0.3 $h
}

# Label the signal ports at the left end of their first bus, the supplies on TopMetal1 and the
# gm sense wire at the cell's bottom edge
set ports {VDD VSS GP GN VBA LOQP LOQN IFP IFN VCTRL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GMSENSE}
set k 0
foreach n $ports {
    incr k
    switch $n {
        VDD { box -1um [expr {$vb0 + 0.5}]um 1um [expr {$vb1 - 0.5}]um; label $n c metal6 }
        VSS { box -1um [expr {$yvss - 0.5}]um 1um [expr {$yvss + 0.5}]um; label $n c metal6 }
        GMSENSE { box -0.3um 0um 0.3um 0.4um; label $n c metal3 }
        default {
            set name [lindex [lsearch -inline -all -regexp [dict keys $span] "^.${n}(q|l|g)?\$"] 0]
            lassign [dict get $span $name] a
            lassign [bus $name] by
            box [expr {$a - 0.5}]um [expr {$by - 0.3}]um [expr {$a - 0.1}]um [expr {$by + 0.3}]um
            label $n c metal4
        }
    }
    port make $k
}

# Label the X nodes for probes
foreach n {XP XN} {
    lassign [dict get $span b${n}g] a
    lassign [bus b${n}g] by
    box [expr {$a - 0.5}]um [expr {$by - 0.3}]um [expr {$a - 0.1}]um [expr {$by + 0.3}]um
    label $n c metal4
}

# Check the supply joints
set n1 [tcl::mathfunc::min {*}[lmap r $gmplates {lindex $r 0}]]
set n2 [tcl::mathfunc::min {*}[lmap r $gmplates {lindex $r 1 0}]]
set n3 [tcl::mathfunc::min {*}[lmap r $gmplates {lindex $r 1 1}]]
set strip [expr {$i_gm / $gm_nf * 2.0}]
check "gm source strip via1" $strip via1 $n1
check "gm half plate via2" [expr {$i_gm / 2.0}] via2 $n2
check "gm half plate via3" [expr {$i_gm / 2.0}] via3 $n3
check "gm ground via4" [expr {2 * $i_gm}] via4 $vss_v4
check "gm ground TopVia1" [expr {2 * $i_gm}] via5 $vss_v5
check "gm ground bus (Metal4)" [expr {$i_gm}] metal4 $wvss
check "gm drain strip, each level" $strip via1 [ncut via1 0.26 [lindex {0 0.3 0.7 1.1} $gm_cuts]]
check "quad strip, each level" [expr {$i_switch / $qd_nf * 2.0}] via1 [ncut via1 0.26 [lindex {0 0.3 0.7 1.1} $qd_cuts]]
check "PMOS strip, each level" [expr {$i_pm / $pm_nf * 2.0}] via1 1
check "X bus (Metal4)" $i_gm metal4 1.0
check "IF bus (Metal4)" [expr {$i_rl + $i_pm}] metal4 1.0
check "S bus (Metal4)" $i_pm metal4 1.2
check "R_L head contacts" $i_rl contact [ncut contact [expr {$rl_w - 0.2}] 0.16]
check "R_L IF head Via1" $i_rl via1 [lindex $rl_if_cuts 0]
check "R_L IF head Via2 to Via4" $i_rl via2 [lindex $rl_if_cuts 1]
check "R_L VDD head Via1" $i_rl via1 [lindex $rl_vdd_cuts 0]
check "R_L VDD head Via2 to Via4" $i_rl via2 [lindex $rl_vdd_cuts 1]
check "R_L VDD head TopVia1" $i_rl via5 [lindex $rl_vdd_cuts 2]
check "R_S head contacts" $i_pm contact [ncut contact [expr {$rs_w - 0.2}] 0.16]
check "R_S VDD head Via1" $i_pm via1 [lindex $rs_vdd_cuts 0]
check "R_S VDD head Via2 to Via4" $i_pm via2 [lindex $rs_vdd_cuts 1]
check "R_S VDD head TopVia1" $i_pm via5 [lindex $rs_vdd_cuts 2]
check "R_S S head Via1" $i_pm via1 [lindex $rs_sp_cuts 0]
check "S feed Via2 to Via4" $i_pm via2 [lindex $rs_sp_cuts 1]
check "VDD band (TopMetal1)" $i_vdd metal6 [expr {$vb1 - $vb0}]
puts "core: current paths at 85 C against the process specification, section 2.15 (105 C)"
foreach c $checks { puts $c }

# Estimate gm's ground from the typical sheet and cut resistances of the process
# specification (sections 2.13 and 2.14), with the four halves in parallel
# Only the Via4 and TopVia1 cuts over the gm row are counted, and each half's current reaches
# TopMetal1 straight above it and runs along the strap to the port at the centre.
set halves [expr {2 * $gm_nf / $gm_h}]
set r_strip [expr {double($r_cut(via1)) / $n1}]
set weights [expr {(1 + 4 * (($gm_h / 2) - 1) + 1) / double($gm_h * $gm_h)}]
set r_v1 [expr {$r_strip * $weights / $halves}]
set r_v2 [expr {double($r_cut(via2)) / $n2 / $halves}]
set r_v3 [expr {double($r_cut(via3)) / $n3 / $halves}]
set leg [expr {$gm_bottom - ($yvss + $wvss/2.0) + 1.0}]
set r_m3 [expr {$r_sheet(metal3) * $leg / ($gmx - 1.36) / $halves}]
set r_m4 [expr {$r_sheet(metal4) * ($gmx / 4.0) / $wvss / $halves}]
set gmspan [expr {$halves * $gmx + ($halves - 1) * 1.5}]
set r_v4 [expr {double($r_cut(via4)) / [ncut via4 $gmspan [expr {$wvss - 0.12}]]}]
set r_v5 [expr {double($r_cut(via5)) / [ncut via5 $gmspan [expr {$wvss - 0.84}]]}]
set r_tm [expr {$r_sheet(metal6) * ($gmspan / 4.0) / $wvss / 2.0}]
set r_gnd [expr {$r_v1 + $r_v2 + $r_v3 + $r_m3 + $r_m4 + $r_v4 + $r_v5 + $r_tm}]
puts [format "core: gm ground %.3f ohm (Via1 %.3f, Via2 %.3f, Via3 %.3f, Metal3 %.3f, Metal4 %.3f, Via4 %.3f, TopVia1 %.3f, TopMetal1 %.3f), limit %.2f ohm, %.2f mV at 3.1 mA" \
    $r_gnd $r_v1 $r_v2 $r_v3 $r_m3 $r_m4 $r_v4 $r_v5 $r_tm $r_gnd_max [expr {$r_gnd * 3.1}]]
if {$r_gnd > $r_gnd_max} { incr failures }

# Estimate each VDD path from the band's centre to the resistor heads
set r_band [expr {$r_sheet(metal6) * $cellx1 / ($vb1 - $vb0)}]
set r_rl [expr {$r_band + $r_cut(via5) / [lindex $rl_vdd_cuts 2] + 3 * $r_cut(via2) / [lindex $rl_vdd_cuts 1] + $r_cut(via1) / [lindex $rl_vdd_cuts 0]}]
set r_rs [expr {$r_sheet(metal6) * 12.0 / ($vb1 - $vb0) + $r_cut(via5) / [lindex $rs_vdd_cuts 2] + 3 * $r_cut(via2) / [lindex $rs_vdd_cuts 1] + $r_cut(via1) / [lindex $rs_vdd_cuts 0]}]
puts [format "core: VDD from the band's centre to each R_L head %.2f ohm, to each R_S head %.2f ohm" $r_rl $r_rs]

# Estimate the S feed from R_S's strap to the middle of the outer PMOS halves, and R_L's IF feed
set xa [expr {$pmx * 1.5 + 5.0 + $rdx / 2.0}]
set xb [expr {$pmx * 0.5 + 2.5 + $rdx / 2.0}]
set r_s [expr {3 * $r_cut(via2) / [lindex $rs_sp_cuts 1] + $r_sheet(metal5) * $sfeed / 3.0 + $r_sheet(metal4) * $xa / [lindex [bus dSP] 1] / 2.0}]
set r_sn [expr {3 * $r_cut(via2) / [lindex $rs_sp_cuts 1] + $r_sheet(metal5) * $sfeed / 3.0 + $r_sheet(metal4) * $xb / [lindex [bus dSN] 1] / 2.0}]
set r_if [expr {$r_cut(via1) / [lindex $rl_if_cuts 0] + 3 * $r_cut(via2) / [lindex $rl_if_cuts 1] + $r_sheet(metal5) * ($yhead - [lindex [bus cIFPl] 0]) / 4.0}]
set r_sense [expr {$r_sheet(metal3) * $ybridge / $wsense}]
puts [format "core: S strap to the middle of the PMOS halves %.2f ohm (SP) and %.2f ohm (SN), R_L head to its IF bus %.2f ohm, gm sense wire %.2f ohm" $r_s $r_sn $r_if $r_sense]
puts "core: $ties ring ties to VSS, two on each rppd guard ring and each rsil tap ring"

# Write the layout
select top cell
puts "core: [llength $devices] device cells, [box size] um"
if {$failures} { error "core: $failures current paths or drops over their limits" }
writeall force
gds write core.gds
quit -noprompt
