# falmix core layout

# Set the device sizes from the leaves: total width, length, fingers or segments.
# Each MOS pair is split into two halves, so gm_nf, pd_nf, qd_nf and pm_nf must be even.
# A resistor chain with an even _seg has both ends at its bottom. With an odd _seg the top end
# drops past the body, which needs units at least 1.2 um wide. rd_w 0 leaves R_D out.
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

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
snap internal
load core -force
set devices {}
set drops {}
set buses {}
set ytop 0

# Paint a rectangle or a centred pad, in microns
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}
proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}]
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

# Request an M3 drop from x y to the nearest bus of net, up or down.
# From Metal1 the Metal2 pad and the drop start lie outward, clear of the device's bars.
proc drop {net x y dir {from m2}} {
    global drops
    set s [expr {$dir eq "up" ? 1 : -1}]
    switch $from {
        m1 {
            pad via1 $x $y 0.29 0.21
            rect metal2 [expr {$x - 0.15}] [expr {$y - $s * 0.105}] [expr {$x + 0.15}] [expr {$y + $s * 0.5}]
            lappend drops [list $net $x [expr {$y + $s * 0.3}] $dir via2]
        }
        m2 { lappend drops [list $net $x $y $dir via2] }
        m4 { lappend drops [list $net $x $y $dir via3] }
    }
}

# Compute a MOS finger pitch and its cell size with the guard ring
proc mos_pitch {l} { expr {$l + 0.38} }
proc mos_size {wf l nf} { list [expr {$nf * [mos_pitch $l] + 1.94}] [expr {$wf + 2.1}] }

# Draw a MOS device. Even and odd strips each carry {net dir}, gate is {net dir index ...}
# and ring is {net dir}. A set on the ring's net is joined to the ring ties in Metal2.
proc mos {name type wf l nf x y even odd gate ring} {
    set p [mos_pitch $l]
    place $name sg13_lv_$type $x $y w $wf l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set x0 [expr {$x - $nf * $p / 2.0}]
    set rx [expr {$nf * $p / 2.0 + 0.51}]
    lassign $gate gnet gdir
    lassign $ring rnet rdir

    # Choose the bar heights; a narrow finger has both bars at its centre, offset from the gate
    if {$wf < 1.2} {
        set s [expr {$gdir eq "up" ? -1 : 1}]
        set yv $y
        set ye [expr {$y + $s * 0.105}]; set yo $ye
    } else {
        set ye [expr {$y + $wf / 4.0}]; set yo [expr {$y - $wf / 4.0}]
        set yv {}
    }

    # Widen single-finger gate straps to the Metal1 minimum area
    if {$nf == 1} {
        foreach s {-1 1} { pad metal1 $x [expr {$y + $s * ($wf / 2.0 + 0.22)}] 0.6 0.16 }
    }

    # Drop the gate and block the strips beside it
    set blocked {}
    foreach g [lrange $gate 2 end] {
        set gx [expr {$x0 + ($g + 0.5) * $p}]
        set gy [expr {$gdir eq "up" ? $y + $wf / 2.0 + 0.22 : $y - $wf / 2.0 - 0.22}]
        drop $gnet $gx $gy $gdir m1
        lappend blocked $gdir:$g $gdir:[expr {$g + 1}]
    }

    # Join sources and drains in Metal2 bars, and drop from every free strip
    set todo {}
    foreach {set yb first} [list $even $ye 0 $odd $yo 1] {
        lassign $set net dir
        set xa [expr {$x0 + $first * $p - 0.15}]
        set xb [expr {$x0 + $first * $p + 0.15}]
        for {set i $first} {$i <= $nf} {incr i 2} {
            set sx [expr {$x0 + $i * $p}]
            pad via1 $sx [expr {$yv eq {} ? $yb : $yv}] 0.26 0.29
            set xb [expr {$sx + 0.15}]
            if {"$dir:$i" ni $blocked} { lappend todo [list $net $sx $yb $dir] }
        }
        if {$net eq $rnet} {
            if {$first == 0 || $wf >= 1.2} { set xa [expr {$x - $rx}] }
            if {$first == 1 || $wf >= 1.2} { set xb [expr {$x + $rx}] }
        }
        rect metal2 $xa [expr {$yb - 0.25}] $xb [expr {$yb + 0.25}]
    }
    foreach t $todo { drop {*}$t }

    # Tie the guard ring on both sides
    foreach side {-1 1} {
        set tx [expr {$x + $side * $rx}]
        pad via1 $tx $y 0.21 0.29
        rect metal2 [expr {$tx - 0.15}] [expr {min($y, $ye, $yo) - 0.25}] [expr {$tx + 0.15}] [expr {max($y, $ye, $yo) + 0.25}]
        drop $rnet $tx $y $rdir
    }
}

# Compute a resistor unit pitch, terminal offset and cell size
proc res_pitch {kind w} { expr {$w + ($kind eq "rsil" ? 0.18 : 0.48)} }
proc res_term {kind l} { expr {$l / 2.0 + ($kind eq "rsil" ? 0.2 : 0.245)} }
proc res_size {kind w l nx} {
    list [expr {($nx - 1) * [res_pitch $kind $w] + $w + 2.04}] [expr {$l + ($kind eq "rsil" ? 2.74 : 2.98)}]
}

# Draw a series chain of nx units, joined in Metal1. An even chain has both ends at the bottom.
# An odd chain drops its top end down past the body, a quarter width off the bottom drop.
# rsil goes without a guard ring: the generator's ring puts pSD 0.2 um from its EXTBlock (EXTB.c).
proc chain {name kind w l nx x y neta netb} {
    set p [res_pitch $kind $w]
    set t [res_term $kind $l]
    place $name $kind $x $y w $w l $l nx $nx bar 0 vias 0 guard [expr {$kind eq "rppd"}]
    set x0 [expr {$x - ($nx - 1) * $p / 2.0}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set yj [expr {$i % 2 ? $y - $t : $y + $t}]
        rect metal1 [expr {$x0 + $i * $p}] [expr {$yj - 0.105}] [expr {$x0 + ($i + 1) * $p}] [expr {$yj + 0.105}]
    }
    if {$nx % 2} {
        set off [expr {$w / 4.0}]
        drop $neta [expr {$x0 - $off}] [expr {$y - $t}] down m1
        drop $netb [expr {$x0 + ($nx - 1) * $p + $off}] [expr {$y + $t}] down m1
    } else {
        drop $neta $x0 [expr {$y - $t}] down m1
        drop $netb [expr {$x0 + ($nx - 1) * $p}] [expr {$y - $t}] down m1
    }
}

# Draw a MIM capacitor with bottom plate tabs below and a top plate tab above.
# The top plate via sits 3 um off the plate, clear of the MIM vias (TopVia1 space 1.12 um).
proc mim {name w l x y nettop netbot} {
    place $name cap_cmim $x $y w $w l $l
    set hy [expr {$l / 2.0 + 0.6}]
    foreach dx {-4 0 4} {
        set tx [expr {$x + $dx}]
        rect metal5 [expr {$tx - 0.6}] [expr {$y - $hy - 1.6}] [expr {$tx + 0.6}] [expr {$y - $hy + 0.1}]
        pad via4 $tx [expr {$y - $hy - 1.0}] 0.3 0.3
        pad metal4 $tx [expr {$y - $hy - 1.0}] 0.6 0.6
        drop $netbot $tx [expr {$y - $hy - 1.0}] down m4
    }
    set ty [expr {$y + $l / 2.0 - 0.2}]
    rect metal6 [expr {$x - 2.5}] [expr {$ty - 0.5}] [expr {$x + 2.5}] [expr {$ty + 4.6}]
    foreach dx {-1.4 1.4} {
        set tx [expr {$x + $dx}]
        pad via5 $tx [expr {$ty + 3.6}] 0.9 0.9
        pad metal5 $tx [expr {$ty + 3.6}] 1.4 1.4
        pad via4 $tx [expr {$ty + 3.6}] 0.3 0.3
        pad metal4 $tx [expr {$ty + 3.6}] 0.6 0.6
        drop $nettop $tx [expr {$ty + 3.6}] up m4
    }
    return [expr {$ty + 4.6}]
}

# Open a channel of Metal4 buses, one per net, upward from the cursor. A channel lists the
# buses of the row below first, so that drops from the two rows never share Metal3.
proc channel {nets} {
    global buses ytop
    set y [expr {$ytop + 1.2}]
    foreach n $nets { lappend buses [list $n $y]; set y [expr {$y + 1.4}] }
    set ytop [expr {$y + 0.4}]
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

# Open the bottom channel
channel {VSS GP GN GAP GAN VBA}

# Place row 1: gm and PDHC pairs in common centroid, PDHC resistors and capacitors outside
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
foreach d $order x [xs $widths 1.5] {
    set side [expr {$x < 0 ? "P" : "N"}]
    switch $d {
        gmA { mos gm[incr k] nmos $gm_wf $gm_l $gm_h $x [expr {$y1 + $gmy/2}] {VSS down} {XP up} [list GP down $gm_g] {VSS down} }
        gmB { mos gm[incr k] nmos $gm_wf $gm_l $gm_h $x [expr {$y1 + $gmy/2}] {VSS down} {XN up} [list GN down $gm_g] {VSS down} }
        pdA { mos pd[incr k] nmos $pd_wf $pd_l $pd_h $x [expr {$y1 + $pdy/2}] {VSS down} {XP up} [list GAP down $pd_g] {VSS down} }
        pdB { mos pd[incr k] nmos $pd_wf $pd_l $pd_h $x [expr {$y1 + $pdy/2}] {VSS down} {XN up} [list GAN down $pd_g] {VSS down} }
        pdr {
            set g [expr {$side eq "P" ? "GAP" : "GAN"}]
            chain pdr$side rppd $pdr_w [expr {double($pdr_l) / $pdr_seg}] $pdr_seg $x [expr {$y1 + $pry/2}] $g VBA
        }
        cap {
            # Each capacitor couples the opposite X node into its own side's gate
            if {$side eq "P"} { set t XN; set b GAP } else { set t XP; set b GAN }
            set ycap [expr {$y1 + 2.5 + $capx/2}]
            set capt [mim cap$side $pdc_w $pdc_l $x $ycap $t $b]
        }
    }
}
set ytop [expr {max($y1 + $pry, $capt, $y1 + $gmy) + 0.6}]

# Open the X-node channel, lower copies for row 1 and upper ones for the quad
channel {XP XN XP XN LOQP LOQN VSS}

# Place row 2: the switching quad, mirrored, with dummies
set qd_h [expr {$qd_nf / 2}]; set qd_wf [expr {double($qd_w) / $qd_nf}]; set qd_g [expr {($qd_h - 1) / 2}]
lassign [mos_size $qd_wf $qd_l $qd_h] qx qy
lassign [mos_size $qd_wf $qd_l $qdum_nf] qdx qdy
set y2 [expr {$ytop + 0.6 + $qy/2}]
set order {D 1 2 3 4 4 3 2 1 D}
set widths [lmap d $order {expr {$d eq "D" ? $qdx : $qx}}]
set k 0
foreach d $order x [xs $widths 1.0] {
    incr k
    switch $d {
        D { mos qdum$k nmos $qd_wf $qd_l $qdum_nf $x $y2 {VSS down} {VSS down} {VSS down 0} {VSS down} }
        1 { mos quad$k nmos $qd_wf $qd_l $qd_h $x $y2 {XP down} {IFP up} [list LOQP down $qd_g] {VSS down} }
        2 { mos quad$k nmos $qd_wf $qd_l $qd_h $x $y2 {XP down} {IFN up} [list LOQN down $qd_g] {VSS down} }
        3 { mos quad$k nmos $qd_wf $qd_l $qd_h $x $y2 {XN down} {IFP up} [list LOQN down $qd_g] {VSS down} }
        4 { mos quad$k nmos $qd_wf $qd_l $qd_h $x $y2 {XN down} {IFN up} [list LOQP down $qd_g] {VSS down} }
    }
}
set ytop [expr {$y2 + $qy/2 + 0.6}]

# Open the IF channel
channel {IFP IFN IFP IFN VCTRL}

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
        A { mos load$k pmos $pm_wf $pm_l $pm_h $x $y3 {SP up} {IFP down} [list VCTRL down $pm_g] {SP up} }
        B { mos load$k pmos $pm_wf $pm_l $pm_h $x $y3 {SN up} {IFN down} [list VCTRL down $pm_g] {SN up} }
        R { if {$rd_w > 0} { chain rd $rd_kind $rd_w [expr {double($rd_l) / $rd_seg}] $rd_seg $x $y3 IFP IFN } }
    }
}
set ytop [expr {$y3 + $row3/2 + 0.6}]

# Open the channel below the trim row
channel {SP SN VDD VSS GP0 GP1 GP2 GP3 GP4}

# Place row 4: trim PMOS mirrored about the centre, the code inverters to their left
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
    switch -glob $d {
        IP* { mos inv_p$b pmos $inv_pw $inv_l 1 $x $y4 [list GP$b down] {VDD down} [list TRIM$b up 0] {VDD down} }
        IN* { mos inv_n$b nmos $inv_nw $inv_l 1 $x $y4 [list GP$b down] {VSS down} [list TRIM$b up 0] {VSS down} }
        TP* { mos trim_p$b pmos $tp_wf $tp_l [expr {1 << $b}] $x $y4 {VDD down} [list TP$b up] [list GP$b down 0] {VDD down} }
        TN* {
            # Hold the IFN-side switches at code 15
            set g [expr {$b == 4 ? "VDD" : "VSS"}]
            mos trim_n$b pmos $tp_wf $tp_l [expr {1 << $b}] $x $y4 {VDD down} [list TN$b up] [list $g down 0] {VDD down}
        }
    }
}
set ytop [expr {$y4 + $tpy/2 + 0.6}]

# Open the channel below the resistors
channel {TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SP SN VDD IFP IFN TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4}

# Place row 5: R_L, trim arrays and R_S, mirrored. Each array interleaves its bits
# symmetrically about its centre, in units of the least significant bit.
set bits {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
lassign [res_size $rl_kind $rl_w [expr {double($rl_l) / $rl_seg}] $rl_seg] rlx rly
lassign [res_size $rs_kind $rs_w [expr {double($rs_l) / $rs_seg}] $rs_seg] rsx rsy
lassign [res_size rppd $tr_w $tr_l [llength $bits]] trx try
set y5 [expr {$ytop + 0.6}]
foreach d {RL TR RS RS TR RL} x [xs [list $rlx $trx $rsx $rsx $trx $rlx] 3.0] {
    set side [expr {$x < 0 ? "P" : "N"}]
    switch $d {
        RL { chain rl$side $rl_kind $rl_w [expr {double($rl_l) / $rl_seg}] $rl_seg $x [expr {$y5 + $rly/2}] IF$side VDD }
        RS { chain rs$side $rs_kind $rs_w [expr {double($rs_l) / $rs_seg}] $rs_seg $x [expr {$y5 + $rsy/2}] S$side VDD }
        TR {
            set yc [expr {$y5 + $try/2}]
            set t [res_term rppd $tr_l]
            set p [res_pitch rppd $tr_w]
            place trim_r$side rppd $x $yc w $tr_w l $tr_l nx [llength $bits] bar 0 vias 0 guard 1
            set x0 [expr {$x - ([llength $bits] - 1) * $p / 2.0}]
            rect metal1 [expr {$x0 - 0.2}] [expr {$yc + $t - 0.105}] [expr {$x0 + ([llength $bits] - 1) * $p + 0.2}] [expr {$yc + $t + 0.105}]
            set i 0
            foreach b $bits {
                set ux [expr {$x0 + $i * $p}]
                set tn [expr {$side eq "P" ? "TP$b" : "TN$b"}]
                drop $tn $ux [expr {$yc - $t}] down m1
                if {$i % 4 == 1} {
                    set sx [expr {$ux + $p / 2.0}]
                    pad via1 $sx [expr {$yc + $t}] 0.29 0.21
                    pad metal2 $sx [expr {$yc + $t}] 0.3 0.5
                    drop S$side $sx [expr {$yc + $t}] down
                }
                incr i
            }
        }
    }
}
set ytop [expr {$y5 + max($rly, $rsy, $try)}]

puts "core: routing [llength $drops] drops"

# Resolve each drop to the nearest bus of its net in its direction
set span {}
proc widen {i x} {
    global span
    if {[dict exists $span $i]} {
        lassign [dict get $span $i] a b
        dict set span $i [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $i [list $x $x]
    }
}
set resolved {}
foreach d $drops {
    lassign $d n x y dir start
    set best -1
    set i 0
    foreach bus $buses {
        lassign $bus bn by
        if {$bn eq $n && (($dir eq "up" && $by > $y) || ($dir eq "down" && $by < $y))} {
            if {$best < 0 || abs($by - $y) < abs([lindex $buses $best 1] - $y)} { set best $i }
        }
        incr i
    }
    if {$best < 0} { error "no bus for $n $dir from $x $y" }
    lappend resolved [list $x $y $start $best]
    widen $best $x
}

# Place a trunk for each net with several buses, on the side nearer its drops
select top cell
set b [box values]
set slot(left) [expr {[lindex $b 0] - 1.0}]
set slot(right) [expr {[lindex $b 2] + 1.0}]
set trunks {}
foreach n [lsort -unique [lmap bus $buses {lindex $bus 0}]] {
    set mine {}
    set i 0
    foreach bus $buses { if {[lindex $bus 0] eq $n && [dict exists $span $i]} { lappend mine $i }; incr i }
    if {[llength $mine] < 2} continue
    set a [tcl::mathfunc::min {*}[lmap i $mine {lindex [dict get $span $i] 0}]]
    set z [tcl::mathfunc::max {*}[lmap i $mine {lindex [dict get $span $i] 1}]]
    if {$a - $slot(left) < $slot(right) - $z} {
        set tx [set slot(left) [expr {$slot(left) - 1.0}]]
    } else {
        set tx [set slot(right) [expr {$slot(right) + 1.0}]]
    }
    foreach i $mine { widen $i $tx }
    lappend trunks [list $tx [lmap i $mine {lindex $buses $i 1}]]
}

# Paint each bus over the span of its drops and trunk
dict for {i ab} $span {
    lassign $ab a z
    set y [lindex $buses $i 1]
    rect metal4 [expr {$a - 0.6}] [expr {$y - 0.4}] [expr {$z + 0.6}] [expr {$y + 0.4}]
}

# Paint the drops
foreach r $resolved {
    lassign $r x y start i
    set by [lindex $buses $i 1]
    pad $start $x $y 0.3 0.3
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$by + 0.15}]
    pad via3 $x $by 0.3 0.3
}

# Paint the trunks
foreach t $trunks {
    lassign $t tx ys
    set ys [lsort -real $ys]
    rect metal3 [expr {$tx - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$tx + 0.3}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys { pad via3 $tx $y 0.5 0.5 }
}

# Label the ports, and the X nodes for probes, at the left end of the first bus of each
set ports {VDD VSS GP GN VBA LOQP LOQN IFP IFN VCTRL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}
set k 0
foreach n [concat $ports {XP XN}] {
    set i 0
    foreach bus $buses {
        lassign $bus bn by
        if {$bn eq $n && [dict exists $span $i]} {
            set a [lindex [dict get $span $i] 0]
            box [expr {$a - 0.5}]um [expr {$by - 0.3}]um [expr {$a - 0.1}]um [expr {$by + 0.3}]um
            label $n c metal4
            if {$n in $ports} { port make [incr k] }
            break
        }
        incr i
    }
}

# Write the layout
select top cell
puts "core: [llength $devices] device cells, [box size] um"
writeall force
gds write core.gds
quit -noprompt
