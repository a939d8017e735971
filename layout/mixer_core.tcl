# mixer_core drawn with the kit's MOS generators: NAND A, sense A, switch row, feet row, sense B, NAND B

# Every finger is its own one-finger device, so that A and B fingers can share one diffusion.
# Vias stay off in the generator because its via stacks leave Metal2 islands below M2.d.
proc finger_cell {name kind w l side} {
    load $name
    set own [dict create w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 \
        topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]]
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] $own]
}

# Switch and sense fingers are 2 um wide, so each switch has 16 of them: the kit draws a length
# variation for each device whatever its width, and that term sets the carrier.
foreach {name kind w l side} {
    pmos_t pmos 4.0 0.13 t  pmos_b pmos 4.0 0.13 b
    switch_t pmos 2.0 0.13 t  switch_b pmos 2.0 0.13 b
    nmos_t nmos 4.0 0.13 t  nmos_b nmos 4.0 0.13 b
    foot_t nmos 2.0 1.0 t   foot_b nmos 2.0 1.0 b
} {
    finger_cell $name $kind $w $l $side
}

load mixer_core_parts

# drawing helpers, in um
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Metal1 up to Metal3; the Metal2 pad is grown to pass M2.d
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

proc hwire {layer x1 x2 y h} { rect $layer $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect m1 [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# The generator centres the bounding box, so the diffusion sits 0.095 um off the cell origin.
proc finger {base side x y} {
    set shift [expr {$side eq "t" ? 0.095 : -0.095}]
    box values 0 0 0 0
    getcell ${base}_$side child 0 0 parent [um $x] [um [expr {$y + $shift}]]
}

# A row: fingers {x net side ?tie?}, stripes {x net}, Metal2 tracks {net y}, and the M1 pad's half width.
# A dummy names the stripe (tie) beside it that is next to no other gate, and its pad is joined to that stripe.
proc row {base y w pad gates stripes tracks} {
    set top [expr {$y + $w / 2}]
    set bottom [expr {$y - $w / 2}]
    foreach gate $gates {
        lassign $gate x net side
        finger $base $side $x $y
    }
    foreach stripe $stripes {
        lassign $stripe x net
        if {[dict exists $tracks $net]} { via1 $x [dict get $tracks $net] }
    }
    foreach gate $gates {
        lassign $gate x net side outer
        if {$outer eq {}} continue
        if {$side eq "t"} {
            rect m1 [expr {$outer - 0.13}] [expr {$top - 0.2}] [expr {$outer + 0.13}] [expr {$top + 0.3}]
            rect m1 [expr {min($x - $pad, $outer - 0.13)}] [expr {$top + 0.14}] [expr {max($x + $pad, $outer + 0.13)}] [expr {$top + 0.3}]
        } else {
            rect m1 [expr {$outer - 0.13}] [expr {$bottom - 0.3}] [expr {$outer + 0.13}] [expr {$bottom + 0.2}]
            rect m1 [expr {min($x - $pad, $outer - 0.13)}] [expr {$bottom - 0.3}] [expr {max($x + $pad, $outer + 0.13)}] [expr {$bottom - 0.14}]
        }
    }
}

# gate straps on Metal1 at the pad row above (t) or below (b) the diffusion
proc strap {side y w x1 x2} {
    if {$side eq "t"} {
        rect m1 $x1 [expr {$y + $w / 2 + 0.14}] $x2 [expr {$y + $w / 2 + 0.4}]
    } else {
        rect m1 $x1 [expr {$y - $w / 2 - 0.4}] $x2 [expr {$y - $w / 2 - 0.14}]
    }
}

proc swap {net} {
    set pairs {bb_p bb_n bb_n bb_p out_p out_n out_n out_p}
    expr {[dict exists $pairs $net] ? [dict get $pairs $net] : $net}
}

# NAND2 narrower: sign 1 draws NAND A with its NMOS above, -1 draws NAND B as its mirror image.
# Both inputs are interleaved symmetric about the axis, so each couples equally to out_p and out_n.
proc nand {sign ypmos in indn out mid} {
    set ynmos [expr {$ypmos + 5.0 * $sign}]
    set near [expr {$sign > 0 ? "t" : "b"}]
    set far [expr {$sign > 0 ? "b" : "t"}]

    # PMOS: 6 + 6 fingers in parallel, vdd at the centre stripe
    set gates {}
    set stripes {}
    set order [list $in $indn $in $indn $in $indn $indn $in $indn $in $indn $in]
    for {set i 0} {$i < 14} {incr i} {
        set x [expr {($i - 6.5) * 0.51}]
        if {$i == 0 || $i == 13} {
            lappend gates [list $x vdd $far [expr {$x + ($i ? 0.255 : -0.255)}]]
        } else {
            set net [lindex $order [expr {$i - 1}]]
            lappend gates [list $x $net [expr {$net eq $in ? $near : $far}]]
        }
    }
    for {set j -1} {$j <= 13} {incr j} {
        lappend stripes [list [expr {($j - 6) * 0.51}] [expr {$j % 2 && $j > 0 && $j < 12 ? $out : "vdd"}]]
    }
    row pmos $ypmos 4.0 0.13 $gates $stripes \
        [list $out [expr {$ypmos + 0.9 * $sign}] vdd [expr {$ypmos - 0.9 * $sign}]]

    # NMOS: 12 + 12 fingers in series, vss at the centre stripe
    set gates {}
    set stripes {}
    for {set i 0} {$i < 26} {incr i} {
        set x [expr {($i - 12.5) * 0.51}]
        if {$i == 0 || $i == 25} {
            lappend gates [list $x vss $near [expr {$x + ($i ? 0.255 : -0.255)}]]
        } elseif {$i % 4 == 2 || $i % 4 == 3} {
            lappend gates [list $x $in $far]
        } else {
            lappend gates [list $x $indn $near]
        }
    }
    for {set j -1} {$j <= 25} {incr j} {
        set net [lindex [list vss $mid $out $mid] [expr {($j + 4) % 4}]]
        if {$j < 0 || $j > 24} { set net vss }
        lappend stripes [list [expr {($j - 12) * 0.51}] $net]
    }
    row nmos $ynmos 4.0 0.13 $gates $stripes \
        [list $out [expr {$ynmos - 1.2 * $sign}] $mid $ynmos vss [expr {$ynmos + 1.2 * $sign}]]

    # Metal2 tracks
    hwire m2 -5.2 5.2 [expr {$ypmos + 0.9 * $sign}] 0.6
    hwire m2 -14.3 14.3 [expr {$ypmos - 0.9 * $sign}] 0.6
    hwire m2 -5.4 5.4 [expr {$ynmos - 1.2 * $sign}] 0.6
    hwire m2 -5.76 5.76 $ynmos 0.6
    hwire m2 -13.3 13.3 [expr {$ynmos + 1.2 * $sign}] 0.6
    foreach x {-14.0 14.0} { via2 $x [expr {$ypmos - 0.9 * $sign}] }
    foreach x {-13.0 13.0} { via2 $x [expr {$ynmos + 1.2 * $sign}] }

    # inputs: in joins between the rows, indn over both rows on Metal3
    strap $near $ypmos 4.0 -2.935 2.935
    strap $far $ypmos 4.0 -2.935 2.935
    strap $near $ynmos 4.0 -5.995 5.995
    strap $far $ynmos 4.0 -5.995 5.995
    set bus [lsort -real [list [expr {$ypmos + 2.14 * $sign}] [expr {$ynmos - 2.14 * $sign}]]]
    rect m1 -3.955 [lindex $bus 0] 3.955 [lindex $bus 1]
    foreach x {-2.0 2.0} {
        stack $x [expr {$ypmos - 2.27 * $sign}]
        stack $x [expr {$ynmos + 2.27 * $sign}]
        vwire m3 $x [expr {min($ypmos - 2.27 * $sign, $ynmos + 2.27 * $sign)}] \
            [expr {max($ypmos - 2.27 * $sign, $ynmos + 2.27 * $sign)}] 0.3
    }
    pin $in m1 0 [expr {($ypmos + $ynmos) / 2.0}]
    pin $indn m1 0 [expr {$ynmos + 2.27 * $sign}]
    pin $out m2 0 [expr {$ynmos - 1.2 * $sign}]

    # wells and taps
    set ntap [expr {$ypmos - 2.8 * $sign}]
    set ptap [expr {$ynmos + 3.0 * $sign}]
    tap n -4.5 4.5 $ntap
    tap p -4.8 4.8 $ptap
    hwire m1 -14.3 14.3 $ntap 0.3
    hwire m1 -13.3 13.3 $ptap 0.3
    foreach x {-14.0 14.0} { stack $x $ntap }
    foreach x {-13.0 13.0} { stack $x $ptap }
    set well [lsort -real [list [expr {$ypmos + 2.31 * $sign}] [expr {$ntap - 0.5 * $sign}]]]
    rect nwell -4.9 [lindex $well 0] 4.9 [lindex $well 1]
}

# Sense row on the axis: six switch fingers between shorted dummies, strapped on the same side
# as their gate net in the switch row, and joined on Metal2 to that net's trunks at x = +/-trunk.
# The drain sits on the axis, so the stripes mirror about it.
proc sense {y side gate drain trunk} {
    set sign [expr {$side eq "t" ? 1 : -1}]
    set gates {}
    foreach k {-3.5 -2.5 -1.5 -0.5 0.5 1.5 2.5 3.5} {
        set x [expr {0.51 * $k}]
        if {abs($k) > 3} {
            lappend gates [list $x vcm_s $side [expr {$x + ($k < 0 ? -0.255 : 0.255)}]]
        } else {
            lappend gates [list $x $gate $side]
        }
    }
    set stripes {}
    foreach m {-4 -3 -2 -1 0 1 2 3 4} {
        lappend stripes [list [expr {0.51 * $m}] [expr {abs($m) < 3 && $m % 2 == 0 ? $drain : "vcm_s"}]]
    }
    set ysource [expr {$y - 0.6 * $sign}]
    set ydrain [expr {$y + 0.6 * $sign}]
    set ystrap [expr {$y + 1.27 * $sign}]
    row switch $y 2.0 0.13 $gates $stripes [list vcm_s $ysource $drain $ydrain]
    strap $side $y 2.0 -1.405 1.405
    hwire m2 -2.2 2.2 $ysource 0.36
    hwire m2 -1.2 1.2 $ydrain 0.36
    via2 0 $ysource
    pin $drain m2 0 $ydrain

    via1 0 $ystrap
    hwire m2 -$trunk $trunk $ystrap 0.5
    foreach x [list -$trunk $trunk] { via2 $x $ystrap }
}

# placement, um: switch row on y = 0, feet below, NAND A above and NAND B below them.
# Each sense row sits between the core and its NAND2 and shares the NAND2's ntap.
set yfeet -4.2
set ynand_a 10.6
set ynand_b -15.8
set ysense_a [expr {$ynand_a - 5.6}]
set ysense_b [expr {$ynand_b + 5.6}]

# switch row: per side A BB AA BB ... AA BB A between shorted dummies, 16 A and 16 B fingers, out_p
# left and out_n right. The gates take their net from the baseband stripe they share, so MSAP and
# MSBP share one centroid.
set fingers 32
set row_end [expr {2.4 + 0.51 * ($fingers + 1.5)}]
set strap_end [expr {2.4 + 0.51 * $fingers + 0.13}]
foreach side {-1 1} {
    set gates {}
    set stripes {}
    for {set k 0} {$k <= $fingers + 1} {incr k} {
        set x [expr {$side * (2.4 + 0.51 * $k)}]
        set tie {}
        if {$k == 0 || $k == $fingers + 1} {
            set net bb_p
            set tie [expr {$x + $side * ($k ? 0.255 : -0.255)}]
        } else {
            set even [expr {$k % 2 ? $k - 1 : $k}]
            set net [expr {($even / 2) % 2 ? "gb_n" : "ga_n"}]
        }
        lappend gates [list $x $net [expr {$net eq "gb_n" ? "b" : "t"}] $tie]
    }
    for {set j -1} {$j <= $fingers + 1} {incr j} {
        if {$j < 0 || $j > $fingers || ($j % 2 == 0 && ($j / 2) % 2 == 0)} {
            set net bb_p
        } elseif {$j % 2} {
            set net out_p
        } else {
            set net bb_n
        }
        lappend stripes [list [expr {$side * (2.4 + 0.51 * ($j + 0.5))}] $net]
    }
    if {$side > 0} {
        set gates [lmap gate $gates { lassign $gate x net s tie; list $x [swap $net] $s $tie }]
        set stripes [lmap stripe $stripes { lassign $stripe x net; list $x [swap $net] }]
    }
    set first [expr {$side > 0 ? "bb_p" : "bb_n"}]
    set second [expr {$side > 0 ? "bb_n" : "bb_p"}]
    set outside [expr {$side > 0 ? "out_n" : "out_p"}]
    row switch 0.0 2.0 0.13 $gates $stripes [list $second 0.6 $outside 0.0 $first -0.6]
    strap t 0.0 2.0 [expr {$side * 2.78}] [expr {$side * $strap_end}]
    strap b 0.0 2.0 [expr {$side * 2.78}] [expr {$side * $strap_end}]

    # baseband and output straps, Metal2, each to its last stripe
    hwire m2 [expr {$side * 0.45}] [expr {$side * ($row_end + 0.15)}] 0.6 0.36
    hwire m2 [expr {$side * 2.61}] [expr {$side * (2.4 + 0.51 * ($fingers - 0.5) + 0.15)}] 0.0 0.36
    hwire m2 [expr {$side * 1.25}] [expr {$side * (2.4 + 0.51 * ($fingers - 1.5) + 0.15)}] -0.6 0.36
    pin $second m2 [expr {$side * 6.0}] 0.6
    pin $outside m2 [expr {$side * 6.0}] 0.0

    # gate trunks, Metal3: ga_n from NAND A down to the feet, gb_n from NAND B up to the switches
    set x [expr {$side * 4.0}]
    vwire m3 $x [expr {$yfeet + 1.27}] [expr {$ynand_a + 5.0 - 1.2}] 0.3
    via2 $x [expr {$ynand_a + 5.0 - 1.2}]
    via2 $x [expr {$ynand_a + 0.9}]
    stack $x 1.27
    stack $x [expr {$yfeet + 1.27}]
    set x [expr {$side * 5.0}]
    vwire m3 $x [expr {$ynand_b - 5.0 + 1.2}] -1.27 0.3
    via2 $x [expr {$ynand_b - 5.0 + 1.2}]
    via2 $x [expr {$ynand_b - 0.9}]
    stack $x -1.27
    stack $x [expr {$yfeet - 1.27}]

    # output down to the feet
    set x [expr {$side * 2.76}]
    vwire m3 $x [expr {$yfeet + 0.45}] 0.0 0.3
    via2 $x 0.0
    stack $x [expr {$yfeet + 0.45}]
}

# bb_p and bb_n change sides once each, the same way round: Metal3 up or down, Metal2 across, Metal3 back
vwire m3 -0.6 0.6 1.6 0.3
hwire m2 -0.6 1.4 1.6 0.5
vwire m3 1.4 -0.6 1.6 0.3
foreach point {{-0.6 0.6} {-0.6 1.6} {1.4 1.6} {1.4 -0.6}} { via2 {*}$point }
vwire m3 -1.4 -1.6 -0.6 0.3
hwire m2 -1.4 0.6 -1.6 0.5
vwire m3 0.6 -1.6 0.6 0.3
foreach point {{-1.4 -0.6} {-1.4 -1.6} {0.6 -1.6} {0.6 0.6}} { via2 {*}$point }

# feet row: vss on the axis, then A, B, A, B outwards, a shorted dummy at each end
set gates {}
set stripes [list [list 0.0 vss]]
foreach side {-1 1} {
    set nets [expr {$side < 0 ? {fp3 out_p fp1 vss vss} : {fn3 out_n fn1 vss vss}}]
    foreach k {1 2 3 4 5} net {ga_n gb_n ga_n gb_n vss} {
        set x [expr {$side * (1.38 * $k - 0.69)}]
        lappend gates [list $x $net [expr {$net eq "gb_n" ? "b" : "t"}] [expr {$net eq "vss" ? $x + $side * 0.69 : ""}]]
    }
    foreach k {1 2 3 4 5} net $nets {
        lappend stripes [list [expr {$side * 1.38 * $k}] $net]
    }
}
row foot $yfeet 2.0 0.48 $gates $stripes [list vss [expr {$yfeet - 0.5}]]
strap t $yfeet 2.0 -5.2 5.2
strap b $yfeet 2.0 -5.2 5.2
hwire m2 -13.3 13.3 [expr {$yfeet - 0.5}] 0.5
foreach x {-13.0 13.0} { via2 $x [expr {$yfeet - 0.5}] }
tap p -7.3 7.3 [expr {$yfeet - 1.8}]
hwire m1 -13.3 13.3 [expr {$yfeet - 1.8}] 0.3
foreach x {-13.0 13.0} { stack $x [expr {$yfeet - 1.8}] }

# switch well and its tap, shared with sense A and NAND A's PMOS
rect nwell [expr {-$row_end - 0.5}] -2.31 [expr {$row_end + 0.5}] [expr {$ynand_a + 2.31}]
set ntap_a [expr {$ynand_a - 2.8}]
tap n [expr {-$row_end + 0.2}] [expr {$row_end - 0.2}] $ntap_a
hwire m1 -14.3 14.3 $ntap_a 0.3
foreach x {-14.0 14.0} { stack $x $ntap_a }

nand 1 $ynand_a t tdn ga_n na
nand -1 $ynand_b c cdn gb_n nb

# sense rows: MSEA in the switch well, MSEB in NAND B's well grown upwards
sense $ysense_a t ga_n sense_a 4.0
sense $ysense_b b gb_n sense_b 5.0
rect nwell -4.9 [expr {$ynand_b + 2.8}] 4.9 [expr {$ysense_b + 2.31}]

# vcm_s on the axis, between the bb_p and bb_n crossings and through the feet
vwire m3 0 [expr {$ysense_b + 0.6}] [expr {$ysense_a - 0.6}] 0.3
pin vcm_s m3 0 0.0

# supply spines, Metal3 on both sides
foreach x {-13.0 13.0 -14.0 14.0} { vwire m3 $x [expr {$ynand_b - 8.3}] [expr {$ynand_a + 8.3}] 0.6 }
pin vss m3 -13.0 0.0
pin vdd m3 -14.0 0.0

flatten mixer_core
load mixer_core
file mkdir build
gds write build/mixer_core.gds
quit -noprompt
