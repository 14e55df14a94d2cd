# Every device has its gate contact below and drops its terminals on metal2 into the channel under
# its row, where each net has a metal3 track. Metal4 columns join a net's tracks across channels.

snap internal
set outdir build/layout
file mkdir $outdir

set pitch 1.8
set trackpitch 0.72

proc u {x} {expr {int(round($x * 200.0))}}

# contacts are painted after the metal around them
proc rect {layer x0 y0 x1 y1} {
    set shape [list $layer [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
                   [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]]
    if {$layer in {via1 via2 via3 mcon psc nsc}} {
        lappend ::cuts $shape
    } else {
        lappend ::shapes $shape
    }
}

proc square {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc via1 {x y {w 0.26}} {
    square metal1 $x $y $w 0.32
    square metal2 $x $y $w 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal4 $x $y 0.38
    square via3 $x $y 0.32
}

# device cells and their terminals, in um from the cell origin
proc device_cell {model w l} {
    set key $model/$w/$l
    if {[info exists ::cells($key)]} {return $key}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 0 \
                  topc 0 botc 1 full_metal 1]
    load $cell
    select top cell
    set bbox [box values]
    set contact [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]
    select area $contact
    lassign [select bbox] cx0 cy0 cx1 cy1
    select clear
    box values {*}$bbox
    select area polycont
    lassign [select bbox] px0 py0 px1 py1
    select clear
    set s 0.005
    set ::cells($key) [dict create name $cell \
        left [expr {$cx0 * $s + 0.085}] right [expr {$cx1 * $s - 0.085}] \
        middle [expr {($cy0 + $cy1) * $s / 2}] \
        gatex [expr {($px0 + $px1) * $s / 2}] gatey [expr {($py0 + $py1) * $s / 2}] \
        top [expr {[lindex $bbox 3] * $s}]]
    return $key
}

proc start {name} {
    set ::shapes {}
    set ::cuts {}
    array unset ::track
    array unset ::hits
    set ::top $name
    cellname create $name
    load $name
}

# channel tracks, top down, where a pair such as DIN/DIP shares one line
proc channel {name ybottom nets} {
    set y [expr {$ybottom + [llength $nets] * $::trackpitch - 0.36}]
    foreach entry $nets {
        foreach net [split $entry /] {
            set ::track($name,$net) $y
        }
        set y [expr {$y - $::trackpitch}]
    }
    return [expr {$ybottom + [llength $nets] * $::trackpitch}]
}

proc drop {channel net x y} {
    set ty $::track($channel,$net)
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via2 $x $ty
    lappend ::hits($channel,$net) $x
}

# one row above its channel, each entry: instance model w l x left gate right
proc row {channel ybottom devices} {
    set top $ybottom
    foreach entry $devices {
        lassign $entry instance model w l x left gate right
        set cell $::cells([device_cell $model $w $l])
        load $::top
        set gatevia [expr {[dict get $cell gatey] - 0.32}]
        set oy [expr {$ybottom + 0.16 - $gatevia}]
        box values [u $x] [u $oy] [u $x] [u $oy]
        getcell [dict get $cell name] child 0 0
        identify $instance
        set top [expr {max($top, $oy + [dict get $cell top])}]

        set y [expr {$oy + [dict get $cell middle]}]
        foreach side {left right} net [list $left $right] column {-0.6 0.6} {
            set sx [expr {$x + [dict get $cell $side]}]
            set cx [expr {$x + $column}]
            via1 $sx $y
            rect metal2 $sx [expr {$y - 0.16}] [expr {$cx + ($column < 0 ? -0.1 : 0.1)}] [expr {$y + 0.16}]
            drop $channel $net $cx $y
        }

        set gx [expr {$x + [dict get $cell gatex]}]
        set gy [expr {$oy + [dict get $cell gatey]}]
        rect metal1 [expr {$gx - 0.145}] $gy [expr {$gx + 0.145}] [expr {$oy + $gatevia}]
        via1 $gx [expr {$oy + $gatevia}] 0.29
        drop $channel $gate $gx [expr {$oy + $gatevia}]
    }
    return $top
}

# tap strip on metal1, 0.6 um tall, centred on y
proc tap {name kind y x0 x1} {
    if {$kind eq "n"} {
        set diff nsd
        set cut nsc
        rect nwell [expr {$x0 - 0.2}] [expr {$y - 0.5}] [expr {$x1 + 0.2}] [expr {$y + 0.5}]
    } else {
        set diff psd
        set cut psc
    }
    rect $diff $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect locali [expr {$x0 + 0.05}] [expr {$y - 0.085}] [expr {$x1 - 0.05}] [expr {$y + 0.085}]
    rect $cut [expr {$x0 + 0.13}] [expr {$y - 0.085}] [expr {$x1 - 0.13}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$y - 0.16}] [expr {$x1 - 0.05}] [expr {$y + 0.16}]
    rect mcon [expr {$x0 + 0.13}] [expr {$y - 0.085}] [expr {$x1 - 0.13}] [expr {$y + 0.085}]
    set ::track($name,tap) $y
}

# metal4 column at x through the net's tracks in the channels named, and down to metal1 on taps
proc link {net x places} {
    set ys {}
    foreach place $places {
        if {[info exists ::track($place,tap)]} {
            set y $::track($place,tap)
            via1 $x $y
            via2 $x $y
            square metal3 $x $y 0.5
            via3 $x $y
        } else {
            set y $::track($place,$net)
            via3 $x $y
            lappend ::hits($place,$net) $x
        }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.19}] [expr {[lindex $ys 0] - 0.19}] [expr {$x + 0.19}] [expr {[lindex $ys end] + 0.19}]
}

proc pin {net channel {port 1}} {
    set xs [lsort -real $::hits($channel,$net)]
    set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
    set y $::track($channel,$net)
    lappend ::labels [list $net [u [expr {$x - 0.15}]] [u [expr {$y - 0.15}]] \
                          [u [expr {$x + 0.15}]] [u [expr {$y + 0.15}]] $port]
}

proc finish {} {
    load $::top
    foreach key [array names ::hits] {
        set xs [lsort -real $::hits($key)]
        set y $::track($key)
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.19}]
    }
    foreach shape [concat $::shapes $::cuts] {
        lassign $shape layer x0 y0 x1 y1
        box values $x0 $y0 $x1 $y1
        paint $layer
    }
    foreach label $::labels {
        lassign $label net x0 y0 x1 y1 port
        box values $x0 $y0 $x1 $y1
        label $net c metal3
        if {$port} {port make}
    }
    set ::labels {}
    select top cell
    puts "$::top bounding box [box size] (internal units of 5 nm)"
    gds write $::outdir/$::top.gds
}

proc slot {i n} {expr {($i - ($n - 1) / 2.0) * $::pitch}}

set labels {}

# comparator
start vetsar_cmp
set y 0.3
tap tapbottom p $y -13.5 13.5
# the second row's channel is the first one's mirror, so that DIP and DIN cross the same tracks
set y [channel pair2 [expr {$y + 0.5}] {VSS INN DIP TAIL DIN INP}]

# common-centroid input pair: A is M1, B is M2, dummies at the row ends
proc pair_unit {kind row i} {
    set x [slot $i 8]
    switch $kind {
        A {return [list XM1_$row$i nfet_01v8_lvt 6 0.2 $x DIN INP TAIL]}
        B {return [list XM2_$row$i nfet_01v8_lvt 6 0.2 $x DIP INN TAIL]}
        D {return [list XD_$row$i nfet_01v8_lvt 6 0.2 $x VSS VSS VSS]}
    }
}
set units {}
foreach kind {D B A A B B A D} i {0 1 2 3 4 5 6 7} {lappend units [pair_unit $kind b $i]}
set y [row pair2 [expr {$y + 0.35}] $units]
set y [channel pair1 [expr {$y + 0.4}] {VSS INP DIN TAIL DIP INN}]
set units {}
foreach kind {D A B B A A B D} i {0 1 2 3 4 5 6 7} {lappend units [pair_unit $kind a $i]}
set y [row pair1 [expr {$y + 0.35}] $units]

set y [expr {$y + 0.6}]
tap tapmiddle p $y -13.5 13.5
set y [channel latchn [expr {$y + 0.5}] {VSS TAIL CLKC CLKB LP LN BP/BN DIN/DIP OUTP/OUTN}]

# latch, clock inverter and output buffers: left half on LP, right half its mirror on LN
set y [row latchn [expr {$y + 0.35}] [list \
    [list XM18 nfet_01v8 1 0.15 [slot 0 10] OUTP BP VSS] \
    [list XM16 nfet_01v8 0.42 0.15 [slot 1 10] BP LP VSS] \
    [list XM9 nfet_01v8 0.5 0.15 [slot 2 10] LP LN VSS] \
    [list XM11 nfet_01v8 1 0.15 [slot 3 10] LP DIN VSS] \
    [list XM14 nfet_01v8 0.42 0.15 [slot 4 10] CLKB CLKC VSS] \
    [list XM3 nfet_01v8 1 0.5 [slot 5 10] VSS CLKC TAIL] \
    [list XM12 nfet_01v8 1 0.15 [slot 6 10] VSS DIP LN] \
    [list XM10 nfet_01v8 0.5 0.15 [slot 7 10] VSS LP LN] \
    [list XM20 nfet_01v8 0.42 0.15 [slot 8 10] VSS LN BN] \
    [list XM22 nfet_01v8 1 0.15 [slot 9 10] VSS BN OUTN]]]
set y [channel latchp [expr {$y + 0.4}] {VDD CLKC CLKB LTOP LP LN BP/BN DIN/DIP OUTP/OUTN}]
set rowbottom $y
set y [row latchp [expr {$y + 0.35}] [list \
    [list XM17 pfet_01v8_hvt 2 0.15 [slot 0 10] OUTP BP VDD] \
    [list XM15 pfet_01v8_hvt 0.84 0.15 [slot 1 10] BP LP VDD] \
    [list XM7 pfet_01v8_hvt 1 0.15 [slot 2 10] LP LN LTOP] \
    [list XM5 pfet_01v8_hvt 2 0.15 [slot 3 10] DIN CLKC VDD] \
    [list XM13 pfet_01v8_hvt 0.84 0.15 [slot 4 10] CLKB CLKC VDD] \
    [list XM6 pfet_01v8_hvt 2 0.15 [slot 5 10] LTOP CLKB VDD] \
    [list XM4 pfet_01v8_hvt 2 0.15 [slot 6 10] VDD CLKC DIP] \
    [list XM8 pfet_01v8_hvt 1 0.15 [slot 7 10] LTOP LP LN] \
    [list XM19 pfet_01v8_hvt 0.84 0.15 [slot 8 10] VDD LN BN] \
    [list XM21 pfet_01v8_hvt 2 0.15 [slot 9 10] VDD BN OUTN]]]
set y [expr {$y + 0.8}]
tap taptop n $y -13.5 13.5
rect nwell -13.7 $rowbottom 13.7 $y

link DIN -9.6 {latchp latchn pair1 pair2}
link DIP 9.6 {latchp latchn pair1 pair2}
link LP -10.3 {latchp latchn}
link LN 10.3 {latchp latchn}
link BP -11.0 {latchp latchn}
link BN 11.0 {latchp latchn}
link OUTP -11.7 {latchp latchn}
link OUTN 11.7 {latchp latchn}
link CLKC -12.4 {latchp latchn}
link CLKB 12.4 {latchp latchn}
link TAIL 0 {latchn pair1 pair2}
link INP -7.6 {pair1 pair2}
link INN 7.6 {pair1 pair2}
foreach x {-13.1 13.1} {
    link VSS $x {tapbottom pair2 pair1 tapmiddle latchn}
    link VDD $x {latchp taptop}
}

foreach net {INP INN} {pin $net pair1}
foreach net {CLKC OUTP OUTN LP LN DIP DIN VDD} {pin $net latchp}
pin VSS latchn
foreach net {CLKB LTOP BP BN} {pin $net latchp 0}
pin TAIL latchn 0
finish

# offset trim: DIN units on the left, DIP units mirrored on the right, inverters between
start vetsar_trim
set half 40.6
set y 0.3
tap tapbottom p $y -$half $half
set nets {DIN/DIP VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SP0 SP1 SP2 SP3 SP4 SN0 SN1 SN2 SN3 SN4}
set y [channel lower [expr {$y + 0.5}] $nets]

# repeated trim units, bits 3 to 0 on the lower row and bit 4 on the upper
proc trim_units {row bits} {
    set units {}
    set i 0
    foreach {bit count} $bits {
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {11.7 + $i * $::pitch}]
            lappend units [list XP${bit}_$i nfet_01v8 0.5 0.4 $x SP$bit DIP SP$bit]
            lappend units [list XN${bit}_$i nfet_01v8 0.5 0.4 -$x SN$bit DIN SN$bit]
            incr i
        }
    }
    return $units
}

set devices [trim_units lower {0 1 1 2 2 4 3 8}]
foreach bit {4 3 2 1 0} i {0 1 2 3 4} {
    lappend devices [list XM[expr {6 * $bit + 4}] nfet_01v8 0.42 0.15 [slot $i 10] SN$bit SP$bit VSS]
    lappend devices [list XM[expr {6 * $bit + 2}] nfet_01v8 0.42 0.15 [slot [expr {9 - $i}] 10] VSS TRIM$bit SP$bit]
}
set y [row lower [expr {$y + 0.35}] $devices]
set nets {DIN/DIP VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SP0 SP1 SP2 SP3 SP4 SN0 SN1 SN2 SN3 SN4}
set y [channel upper [expr {$y + 0.4}] $nets]
set rowbottom $y
set devices [trim_units upper {4 16}]
foreach bit {4 3 2 1 0} i {0 1 2 3 4} {
    lappend devices [list XM[expr {6 * $bit + 3}] pfet_01v8_hvt 0.42 0.15 [slot $i 10] SN$bit SP$bit VDD]
    lappend devices [list XM[expr {6 * $bit + 1}] pfet_01v8_hvt 0.42 0.15 [slot [expr {9 - $i}] 10] VDD TRIM$bit SP$bit]
}
set y [row upper [expr {$y + 0.35}] $devices]
set y [expr {$y + 0.8}]
tap tapnwell n $y -10.0 10.0
rect nwell -10.2 $rowbottom 10.2 $y
tap tapleft p $y -$half -11.0
tap tapright p $y 11.0 $half

link DIN -10.4 {upper lower}
link DIP 10.4 {upper lower}
foreach net {SN4 SN3 SN2 SN1 SN0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SP0 SP1 SP2 SP3 SP4} i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    link $net [expr {($i - 7) * 0.68}] {upper lower}
}
link VDD -9.6 {upper tapnwell}
link VDD 9.6 {upper tapnwell}
link VSS -[expr {$half - 0.3}] {tapbottom lower tapleft}
link VSS [expr {$half - 0.3}] {tapbottom lower tapright}

foreach net {DIP DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD} {pin $net upper}
pin VSS lower
foreach bit {0 1 2 3 4} {pin SP$bit upper 0; pin SN$bit upper 0}
finish

# ready detector
start vetsar_ready
set y 0.3
tap tapbottom p $y -3.2 3.2
set y [channel lower [expr {$y + 0.5}] {VSS P N READY_N}]
set y [row lower [expr {$y + 0.35}] [list \
    [list XM3 nfet_01v8 0.42 0.3 -0.9 READY_N P VSS] \
    [list XM4 nfet_01v8 0.42 0.3 0.9 VSS N READY_N]]]
set y [channel upper [expr {$y + 0.4}] {VDD P N MID READY_N}]
set rowbottom $y
set y [row upper [expr {$y + 0.35}] [list \
    [list XM1 pfet_01v8_hvt 2 0.15 -0.9 VDD P MID] \
    [list XM2 pfet_01v8_hvt 2 0.15 0.9 MID N READY_N]]]
set y [expr {$y + 0.8}]
tap taptop n $y -3.2 3.2
rect nwell -3.4 $rowbottom 3.4 $y

link P -2.0 {upper lower}
link N 2.0 {upper lower}
link READY_N 2.7 {upper lower}
link VSS -2.7 {tapbottom lower}
link VDD -2.7 {upper taptop}

foreach net {P N READY_N VDD} {pin $net upper}
pin VSS lower
pin MID upper 0
finish

quit -noprompt
