# OUTIFA_TOP=outifa_preamp draws one preamp slot alone, to be matched against the preamp's own netlist
set top outifa_preamp_array
if {[info exists env(OUTIFA_TOP)]} { set top $env(OUTIFA_TOP) }
set gds_dir build/layout

# slot pitch, start of the averaging column, bias block width
set pitch 26.0
set avg_x 17.5
set bias_w 32.0

# geometry helpers, um
proc snap {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc label_at {text layer x y} {
    square $layer $x $y 0.1
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $text c $layer
}

# a subcell with its origin at x y
proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# a device from the kit's generators, placed by the lower-left of its diffusion; returns its centre
proc device {kind x y args} {
    set params [dict create {*}$args]
    set l [dict get $params l]
    set inset [expr {$kind eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    box values [snap [expr {$x - $inset}]]um [snap $y]um [snap [expr {$x - $inset}]]um [snap $y]um
    set name d[incr ::device_count]
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# channels: horizontal metal3 tracks, one net each
proc channel {name tracks} {
    global y tracks_of
    set y [expr {$y + 0.7}]
    foreach {net kind} $tracks {
        set width [expr {$net in {avdd avss} ? 0.8 : 0.3}]
        set y [expr {$y + $width / 2.0}]
        dict set tracks_of $name $net [list $y $width $kind]
        set y [expr {$y + $width / 2.0 + 0.4}]
    }
    set y [expr {$y + 0.3}]
}

proc track_y {ch net} { lindex [dict get $::tracks_of $ch $net] 0 }

proc draw_tracks {ch kinds x1 x2} {
    dict for {net spec} [dict get $::tracks_of $ch] {
        lassign $spec ty width kind
        if {$kind in $kinds} { rect m3 $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}] }
    }
}

# a terminal to its track: via1, a metal2 stub, via2; a supply terminal takes a column of via1 cuts
# reaching along its strip and two via2 cuts across its wide track, since single cuts of 9 ohm
# each would drop about a millivolt under a tail
proc drop {x yv ch net {reach 0}} {
    set ty [track_y $ch $net]
    set wide [expr {$net in {avdd avss} ? 0.25 : 0.0}]
    set v1 [expr {min($yv, $yv + $reach)}]
    set v2 [expr {max($yv, $yv + $reach)}]
    set lo [expr {min($v1, $ty - $wide) - 0.2}]
    set hi [expr {max($v2, $ty + $wide) + 0.2}]
    if {$hi - $lo < 0.8} {
        set mid [expr {($lo + $hi) / 2.0}]
        set lo [expr {$mid - 0.4}]
        set hi [expr {$mid + 0.4}]
    }
    rect via1 [expr {$x - 0.1}] [expr {$v1 - 0.1}] [expr {$x + 0.1}] [expr {$v2 + 0.1}]
    rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    rect via2 [expr {$x - 0.1}] [expr {$ty - $wide - 0.1}] [expr {$x + 0.1}] [expr {$ty + $wide + 0.1}]
}

# metal4 line joining tracks at x
proc trunk {x y1 y2 joins} {
    rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    foreach {ch net} $joins { square via3 $x [track_y $ch $net] 0.1 }
}

# mos terminals: d and s by the ends of their strips, g by a pad beyond the gate's end
proc mos {kind x y w l d g s dch gch sch {gdir down} {sddir up}} {
    lassign [device $kind $x $y w $w l $l nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0] cx cy
    set off [expr {$l / 2.0 + 0.19}]
    set sd_y [expr {$sddir eq "up" ? $cy + $w / 2.0 - 0.25 : $cy - $w / 2.0 + 0.25}]
    set reach [expr {$w < 4 ? 0.0 : ($sddir eq "up" ? -1.3 : 1.3)}]
    drop [expr {$cx - $off}] $sd_y $dch $d [expr {$d in {avdd avss} ? $reach : 0.0}]
    drop [expr {$cx + $off}] $sd_y $sch $s [expr {$s in {avdd avss} ? $reach : 0.0}]
    set pad [expr {$w / 2.0 + 0.22}]
    rect m1 [expr {$cx - 0.13}] [expr {$cy - $pad - 0.5}] [expr {$cx + 0.13}] [expr {$cy - $pad}]
    rect m1 [expr {$cx - 0.13}] [expr {$cy + $pad}] [expr {$cx + 0.13}] [expr {$cy + $pad + 0.5}]
    set sign [expr {$gdir eq "down" ? -1 : 1}]
    drop $cx [expr {$cy + $sign * ($pad + 0.35)}] $gch $g
    return [expr {$x + $l + 0.68}]
}

# rppd: bottom head to the channel below, top head to the channel above
proc res {x y w l bottom top bch tch} {
    lassign [device rppd [expr {$x - $w / 2.0}] $y w $w l $l guard 0 bar 0 vias 0] cx cy
    set head [expr {$l / 2.0 + 0.28}]
    foreach end [list -$head $head] { rect m1 [expr {$cx - 0.15}] [expr {$cy + $end - 0.25}] [expr {$cx + 0.15}] [expr {$cy + $end + 0.25}] }
    drop $cx [expr {$cy - $head}] $bch $bottom
    drop $cx [expr {$cy + $head}] $tch $top
}

# cap_cmim with its bottom plate on a metal5 bridge and its top plate taken down through a metal5 island
proc mim {cx cy size} {
    set half [expr {$size / 2.0 + 0.6}]
    box values [snap [expr {$cx - $half}]]um [snap [expr {$cy - $half}]]um [snap [expr {$cx - $half}]]um [snap [expr {$cy - $half}]]um
    magic::gencell sg13g2::cap_cmim c[incr ::device_count] w $size l $size
    set vy [expr {$cy - $half - 1.3}]
    rect m6 [expr {$cx - 0.82}] [expr {$vy - 0.8}] [expr {$cx + 0.82}] $cy
    rect m5 [expr {$cx - 0.6}] [expr {$vy - 0.85}] [expr {$cx + 0.6}] [expr {$vy + 0.6}]
    square via5 $cx $vy 0.31
    square via4 $cx $vy 0.1
    return $vy
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# vertical plan, shared by every slot
set y 0.0
set tracks_of [dict create]
channel ch0 {refa l refb l vhp g vhn g ibn g}
set row_a [expr {$y + 0.3}]
set y [expr {$row_a + 8.74}]
channel ch1 {avss g taila l tailb l outp l outn l}
channel ch2 {outp l outn l avss g}
set row_c [expr {$y + 0.3}]
set y [expr {$row_c + 8.74}]
channel ch3 {ibp g modeb g eqb g mode b}
set row_d [expr {$y + 0.3}]
set y [expr {$row_d + 8.74}]
# outp and outn never run side by side in ch4 and ch5, which keeps the coupling between them down
channel ch4 {avdd g midp l outp l ap a an a outn l midn l lnkp k lnkn k}
channel ch5 {midp l outp l ap a an a outn l midn l}
set row_f [expr {$y + 0.3}]
set y [expr {$row_f + 40.86}]
channel ch6 {midp l midn l avdd g ap a an a lnkp k lnkn k}
set height [expr {$y + 0.5}]

# metal4 columns
set x_outp 5.5
set x_outn 16.7
set x_midp 9.6
set x_midn 10.6
set x_ap 20.3
set x_an 21.3
set x_avdd 22.8
set x_avss 23.5
set x_refb 8.45
set x_refa 13.75

# one preamp slot
load outifa_pa_slot
foreach ch {ch0 ch1 ch2 ch3 ch4 ch5 ch6} {
    draw_tracks $ch g 0 $pitch
    draw_tracks $ch l 0.3 [expr {$pitch - 0.3}]
}

# input quad and tails, common centroid, between two dummies
set x [expr {[mos sg13_lv_nmos 0.6 $row_a 8 0.5 avss avss avss ch1 ch1 ch1 up] + 0.3}]
set ta {sg13_lv_nmos 8 1 taila ibn avss}
set tb {sg13_lv_nmos 8 1 tailb ibn avss}
set a1 {sg13_lv_nmos 8 0.5 outn vhp taila}
set a2 {sg13_lv_nmos 8 0.5 outp refa taila}
set b1 {sg13_lv_nmos 8 0.5 outp vhn tailb}
set b2 {sg13_lv_nmos 8 0.5 outn refb tailb}
foreach part [list $ta $a1 $b1 $a2 $b2 $tb $tb $b2 $a2 $b1 $a1 $ta] {
    lassign $part kind w l d g s
    set x [expr {[mos $kind $x $row_a $w $l $d $g $s ch1 ch0 ch1] + 0.3}]
}
mos sg13_lv_nmos $x $row_a 8 0.5 avss avss avss ch1 ch1 ch1 up
ptap 23.6 [expr {$row_a + 3.0}] 25.7 [expr {$row_a + 4.2}]
drop 25.1 [expr {$row_a + 3.6}] ch1 avss

# swing clamps; their closing dummies are 1 um long, since 4 um ones would not fit the pitch
set x [expr {[mos sg13_lv_nmos 0.6 $row_c 8 1 avss avss avss ch2 ch2 ch2 down down] + 0.3}]
foreach part {{outp outp outn} {outn outn outp} {outn outn outp} {outp outp outn}} {
    lassign $part d g s
    set x [expr {[mos sg13_lv_nmos $x $row_c 8 4 $d $g $s ch2 ch2 ch2 down down] + 0.3}]
}
mos sg13_lv_nmos $x $row_c 8 1 avss avss avss ch2 ch2 ch2 down down
ptap 24.5 [expr {$row_c + 3.0}] 25.7 [expr {$row_c + 4.2}]
drop 25.1 [expr {$row_c + 3.6}] ch2 avss

# bleeds, load switches, equaliser
rect nwell 0 [expr {$row_d - 0.6}] $pitch [expr {$row_d + 9.34}]
set x 0.6
foreach part {{8 1 avdd avdd avdd} {8 0.5 outp ibp avdd} {8 0.5 outn ibp avdd} {8 0.5 outn ibp avdd} {8 0.5 outp ibp avdd}
              {4 0.13 midp modeb avdd} {4 0.13 midn modeb avdd} {6 0.13 outp eqb outn}
              {8 1 avdd avdd avdd}} {
    lassign $part w l d g s
    set gch [expr {$g eq "avdd" ? "ch4" : "ch3"}]
    # the bleeds keep the footprint of a 1 um gate, centred, so that every strip after them stays put
    set pad [expr {$g eq "ibp" ? (1.0 - $l) / 2.0 : 0.0}]
    set x [expr {[mos sg13_lv_pmos [expr {$x + $pad}] $row_d $w $l $d $g $s ch4 $gch ch4 [expr {$g eq "avdd" ? "up" : "down"}]] + 0.3 + $pad}]
}
set ntap_x [expr {$x + 0.19}]
ntap $ntap_x [expr {$row_d + 3.0}] [expr {$ntap_x + 1.3}] [expr {$row_d + 4.2}]
drop [expr {$ntap_x + 0.65}] [expr {$row_d + 3.6}] ch4 avdd

# loads
res 1.2 $row_f 1 25.6 outp midp ch5 ch6
res 2.9 $row_f 1 25.6 outn midn ch5 ch6
res 4.6 $row_f 0.5 40 midp avdd ch5 ch6
res 6.3 $row_f 0.5 40 midn avdd ch5 ch6

# neutralisation capacitors over the clamps
set cap_y [expr {$row_c + 6.0}]
foreach {cx net} [list 2.55 vhp $x_refb refb $x_refa refa 19.65 vhn] {
    set vy [mim $cx $cap_y 2.7]
    trunk $cx [expr {[track_y ch0 $net] - 0.2}] [expr {$vy + 0.2}] [list ch0 $net]
}
rect m5 4.4 [expr {$cap_y - 0.5}] 6.6 [expr {$cap_y + 0.5}]
square via4 $x_outp $cap_y 0.1
rect m5 15.6 [expr {$cap_y - 0.5}] 17.8 [expr {$cap_y + 0.5}]
square via4 $x_outn $cap_y 0.1

# metal4 columns of the slot
trunk $x_outp [expr {[track_y ch1 outp] - 0.2}] $height {ch1 outp ch2 outp ch4 outp ch5 outp}
trunk $x_outn [expr {[track_y ch1 outn] - 0.2}] $height {ch1 outn ch2 outn ch4 outn ch5 outn}
trunk $x_midp [expr {[track_y ch4 midp] - 0.2}] [expr {[track_y ch6 midp] + 0.2}] {ch4 midp ch5 midp ch6 midp}
trunk $x_midn [expr {[track_y ch4 midn] - 0.2}] [expr {[track_y ch6 midn] + 0.2}] {ch4 midn ch5 midn ch6 midn}
trunk $x_avdd [expr {[track_y ch4 avdd] - 0.2}] [expr {[track_y ch6 avdd] + 0.2}] {ch4 avdd ch6 avdd}
trunk $x_avss [expr {[track_y ch1 avss] - 0.2}] [expr {[track_y ch2 avss] + 0.2}] {ch1 avss ch2 avss}

# supply stacks from the slot rails up to the TopMetal2 straps: a metal4 and metal5 pad at each end
# of the slot takes via3 cuts from the rails and via4 and via5 arrays up to a TopMetal1 plate across
# the slot, whose via6 array reaches the strap, so that a slot's 0.2 mA drops well under a
# millivolt; metal5 stays off the middle of the slot, where it would load the output tracks
proc stack {y1 y2 rails v1 v2} {
    foreach {x1 x2 c1 c2} {0.25 2.15 1.35 2.05 21.9 24.0 22.0 23.9} {
        rect m4 $x1 $y1 $x2 $y2
        foreach rail $rails { rect via3 [expr {$x1 + 0.1}] [expr {$rail - 0.35}] [expr {$x2 - 0.1}] [expr {$rail + 0.35}] }
        rect via4 [expr {$x1 + 0.1}] [expr {$v1 + 0.1}] [expr {$x2 - 0.1}] [expr {$v2 - 0.1}]
        rect m5 $x1 $v1 $x2 $v2
        rect via5 $c1 [expr {$v1 + 0.1}] $c2 [expr {$v2 - 0.1}]
    }
    rect m6 1.0 [expr {$v1 - 0.25}] 24.3 [expr {$v2 + 0.25}]
    rect via6 1.1 [expr {$v1 - 0.15}] 24.2 [expr {$v2 + 0.15}]
}
set low_rail [track_y ch1 avss]
set high_rail [track_y ch2 avss]
stack [expr {$low_rail - 0.4}] [expr {$high_rail + 0.4}] [list $low_rail $high_rail] [expr {$low_rail + 0.6}] [expr {$high_rail - 0.6}]
set rail [track_y ch4 avdd]
stack 39.0 [expr {$rail + 0.4}] [list $rail] 39.4 [expr {$rail - 0.6}]
set rail [track_y ch6 avdd]
stack 94.0 [expr {$rail + 0.4}] [list $rail] 94.4 [expr {$rail - 0.6}]

# averaging to the next slot
load outifa_pa_avg
foreach ch {ch4 ch5 ch6} { draw_tracks $ch a [expr {$avg_x + 0.3}] [expr {$pitch - 0.3}] }
# switches in three fingers of 8 um, since four of 6 um would not fit the column
set x [expr {$ntap_x + 2.0}]
foreach part {{ap lnkp} {an lnkn}} {
    lassign $part d s
    for {set finger 0} {$finger < 3} {incr finger} {
        set x [expr {[mos sg13_lv_pmos $x $row_d 8 0.13 $d modeb $s ch4 ch3 ch4] + 0.3}]
    }
}
res 18.0 $row_f 1 10.4 outp ap ch5 ch6
res 19.7 $row_f 1 10.4 outn an ch5 ch6
res 21.4 $row_f 0.5 9.8 ap lnkp ch5 ch6
res 23.1 $row_f 0.5 9.8 an lnkn ch5 ch6
trunk $x_ap [expr {[track_y ch4 ap] - 0.2}] [expr {[track_y ch6 ap] + 0.2}] {ch4 ap ch5 ap ch6 ap}
trunk $x_an [expr {[track_y ch4 an] - 0.2}] [expr {[track_y ch6 an] + 0.2}] {ch4 an ch5 an ch6 an}
foreach {ch net x1 x2} [list ch4 lnkp 18.5 [expr {$pitch + $x_outp + 0.15}] ch4 lnkn 19.6 [expr {$pitch + $x_outn + 0.15}] \
                           ch6 lnkp 21.2 [expr {$pitch + $x_outp + 0.15}] ch6 lnkn 22.9 [expr {$pitch + $x_outn + 0.15}]] {
    set ty [track_y $ch $net]
    rect m3 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
}
foreach {ch net x} [list ch4 lnkp $x_outp ch4 lnkn $x_outn ch6 lnkp $x_outp ch6 lnkn $x_outn] {
    square via3 [expr {$pitch + $x}] [track_y $ch $net] 0.1
}

# end terminations, towards the neighbour on the right or on the left
foreach {cell side} {outifa_pa_term_right 1 outifa_pa_term_left -1} {
    load $cell
    res 19.0 $row_f 2 1.4 outp lnkp ch5 ch6
    res 22.0 $row_f 2 1.4 outn lnkn ch5 ch6
    foreach {net x_res x_trunk} [list lnkp 19.0 $x_outp lnkn 22.0 $x_outn] {
        set ty [track_y ch6 $net]
        set far [expr {$side * $pitch + $x_trunk}]
        rect m3 [expr {min($x_res, $far) - 0.2}] [expr {$ty - 0.15}] [expr {max($x_res, $far) + 0.2}] [expr {$ty + 0.15}]
        square via3 $far $ty 0.1
    }
}

# tail mirror, mode inverter and the bias capacitors
load outifa_pa_bias
set x0 [expr {-$bias_w}]
foreach ch {ch0 ch1 ch2 ch3 ch4 ch6} { draw_tracks $ch g $x0 0 }
# the block's own tracks borrow the heights of slot tracks that end short of it
set borrowed [dict create ch0 {refa mode} ch1 {taila modeb} ch3 {mode mode} ch4 {outp modeb}]
dict for {ch pair} $borrowed {
    lassign $pair height_of net
    lassign [dict get $tracks_of $ch $height_of] ty
    rect m3 [expr {$x0 + 0.3}] [expr {$ty - 0.15}] -0.3 [expr {$ty + 0.15}]
    dict set tracks_of $ch $net [list $ty 0.3 b]
}
mos sg13_lv_nmos [expr {$x0 + 1.0}] $row_a 8 1 ibn ibn avss ch0 ch0 ch1 down up
mos sg13_lv_nmos [expr {$x0 + 4.0}] $row_a 0.5 0.13 modeb mode avss ch1 ch0 ch1
ptap [expr {$x0 + 6.0}] [expr {$row_a + 3.0}] [expr {$x0 + 8.2}] [expr {$row_a + 4.2}]
drop [expr {$x0 + 7.1}] [expr {$row_a + 3.6}] ch1 avss
ptap -2.2 [expr {$row_a + 3.0}] -0.8 [expr {$row_a + 4.2}]
drop -1.5 [expr {$row_a + 3.6}] ch1 avss
ptap -2.2 [expr {$row_c + 3.0}] -0.8 [expr {$row_c + 4.2}]
drop -1.5 [expr {$row_c + 3.6}] ch2 avss
rect nwell $x0 [expr {$row_d - 0.6}] 0 [expr {$row_d + 9.34}]
mos sg13_lv_pmos [expr {$x0 + 4.0}] $row_d 1 0.13 modeb mode avdd ch4 ch3 ch4
ntap [expr {$x0 + 6.0}] [expr {$row_d + 3.0}] [expr {$x0 + 8.2}] [expr {$row_d + 4.2}]
drop [expr {$x0 + 7.1}] [expr {$row_d + 3.6}] ch4 avdd
trunk [expr {$x0 + 10.0}] [expr {[track_y ch0 mode] - 0.2}] [expr {[track_y ch3 mode] + 0.2}] {ch0 mode ch3 mode}
trunk [expr {$x0 + 11.0}] [expr {[track_y ch1 modeb] - 0.2}] [expr {[track_y ch4 modeb] + 0.2}] {ch1 modeb ch3 modeb ch4 modeb}
trunk [expr {$x0 + 12.0}] [expr {[track_y ch4 avdd] - 0.2}] [expr {[track_y ch6 avdd] + 0.2}] {ch4 avdd ch6 avdd}

# 1 pF each: ibn to avss low in the block, avdd to ibp above it
set big 26.0
set bx [expr {$x0 + 17.5}]
foreach {cy top_net top_ch bottom_net bottom_ch tx} [list [expr {$row_a + 17.0}] ibn ch0 avss ch1 [expr {$x0 + 2.7}] \
                                                     [expr {$row_f + 20.0}] avdd ch6 ibp ch3 [expr {$x0 + 3.7}]] {
    set vy [mim $bx $cy $big]
    # top plate: down the metal5 island's column to its track
    trunk $bx [expr {min($vy, [track_y $top_ch $top_net]) - 0.2}] [expr {max($vy, [track_y $top_ch $top_net]) + 0.2}] [list $top_ch $top_net]
    # bottom plate: a metal5 tab on the left, then metal4 to its track
    set tab_y [expr {$cy - $big / 2.0 + 1.0}]
    rect m5 [expr {$tx - 0.6}] [expr {$tab_y - 0.5}] [expr {$bx - $big / 2.0}] [expr {$tab_y + 0.5}]
    square via4 $tx $tab_y 0.1
    trunk $tx [expr {min($tab_y, [track_y $bottom_ch $bottom_net]) - 0.2}] [expr {max($tab_y, [track_y $bottom_ch $bottom_net]) + 0.2}] [list $bottom_ch $bottom_net]
}

# one preamp alone, for its own match
if {$top eq "outifa_preamp"} {
    load outifa_preamp
    place outifa_pa_slot 0 0
    foreach {text ch net x} {avdd ch4 avdd 0.5 avss ch1 avss 0.5 inp ch0 vhp 0.5 inn ch0 vhn 0.5 refa ch0 refa 0.5
                             refb ch0 refb 0.5 outp ch1 outp 0.5 outn ch1 outn 0.5 vtail ch0 ibn 0.5 vbleed ch3 ibp 0.5
                             modeb ch3 modeb 0.5 eqb ch3 eqb 0.5} {
        label_at $text m3 $x [track_y $ch $net]
    }
    file mkdir $gds_dir
    gds write $gds_dir/outifa_preamp.raw.gds
    quit -noprompt
}

# the array: bias block, two dummies four slots wide, 32 preamps
load $top
place outifa_pa_bias 0 0
for {set slot 0} {$slot < 40} {incr slot} { place outifa_pa_slot [expr {$slot * $pitch}] 0 }
for {set slot 4} {$slot < 35} {incr slot} { place outifa_pa_avg [expr {$slot * $pitch}] 0 }
place outifa_pa_term_right [expr {3 * $pitch}] 0
place outifa_pa_term_left [expr {36 * $pitch}] 0

# the slots of a dummy share every node
foreach slot {1 2 3 37 38 39} {
    set edge [expr {$slot * $pitch}]
    foreach ch {ch0 ch1 ch2 ch4 ch5 ch6} {
        dict for {net spec} [dict get $tracks_of $ch] {
            lassign $spec ty width kind
            if {$kind eq "l"} { rect m3 [expr {$edge - 0.4}] [expr {$ty - 0.15}] [expr {$edge + 0.4}] [expr {$ty + 0.15}] }
        }
    }
}

# ladder taps below the array, in tap order; pair a takes tap j, pair b tap 64-j
set tap_nets refb
for {set j 1} {$j < 64} {incr j 2} { lappend tap_nets tap$j }
lappend tap_nets reft
set links [list [list 0 refa refb 1] [list 0 refb reft 0] [list 39 refa reft 1] [list 39 refb refb 0]]
for {set j 1} {$j < 64} {incr j 2} {
    set slot [expr {4 + ($j - 1) / 2}]
    lappend links [list $slot refa tap$j 1] [list $slot refb tap[expr {64 - $j}] 0]
}
set bottom [expr {-1.0 - [llength $tap_nets] * 0.7}]
foreach net $tap_nets { set span($net) {} }
foreach link $links {
    lassign $link slot input net pin
    set x [expr {$slot * $pitch + ($input eq "refa" ? $x_refa : $x_refb)}]
    set ty [expr {-1.0 - [lsearch $tap_nets $net] * 0.7}]
    lappend span($net) $x
    set low [expr {$pin ? $bottom : $ty - 0.2}]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [track_y ch0 $input]
    square via3 $x $ty 0.1
    if {$pin} { label_at $net m4 $x [expr {$bottom + 0.3}] }
}
foreach net $tap_nets {
    set ty [expr {-1.0 - [lsearch $tap_nets $net] * 0.7}]
    set xs [lsort -real $span($net)]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.15}]
}

# outputs on the top edge
for {set j 0} {$j <= 64} {incr j} {
    if {$j == 0} { set slot 0 } elseif {$j == 64} { set slot 36 } elseif {$j % 2} { set slot [expr {4 + ($j - 1) / 2}] } else { continue }
    label_at op$j m4 [expr {$slot * $pitch + $x_outp}] [expr {$height - 0.3}]
    label_at on$j m4 [expr {$slot * $pitch + $x_outn}] [expr {$height - 0.3}]
}

# supply straps on TopMetal2 along the whole array, the two avdd straps bridged every fourth slot;
# each supply's pin sits on its strap at the middle of the array, where a feed sees the same worst
# drop as one from both ends. The straps are 30 um wide and run the whole array side by side, so
# they keep the kit's recommended 5 um between TopMetal2 lines wider than 5 um over a run of more
# than 50 um (TM2.bR)
set x_right [expr {40 * $pitch}]
foreach {y1 y2} {-4.0 26.0 31.0 61.0 75.0 105.0} {
    rect m7 -$bias_w $y1 $x_right $y2
}
# TopMetal1 under them over the slots, joined by every slot's via6 array; it keeps 1.64 um clear of
# the capacitors' TopMetal1 in the slots and in the bias block
foreach {y1 y2} {5.0 22.6 33.0 61.0 75.0 104.5} {
    rect m6 1.0 $y1 [expr {$x_right - 1.0}] $y2
}
for {set slot 0} {$slot < 40} {incr slot 4} {
    rect m7 [expr {$slot * $pitch + 2.0}] 60.0 [expr {$slot * $pitch + 8.0}] 76.0
}
set x_middle [expr {($x_right - $bias_w) / 2.0}]
label_at avss m7 $x_middle 13.0
label_at avdd m7 $x_middle 46.0

# input, bias and control on the left edge
set x_pin [expr {0.5 - $bias_w}]
foreach {text ch net} {vhp ch0 vhp vhn ch0 vhn ibn ch0 ibn ibp ch3 ibp eqb ch3 eqb mode ch0 mode} {
    label_at $text m3 $x_pin [track_y $ch $net]
}

file mkdir $gds_dir
gds write $gds_dir/$top.raw.gds
quit -noprompt
