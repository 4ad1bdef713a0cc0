# PACEL unit-cell array: common-centroid source matrix, dummy ring, Y channel and tail cells.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pacel_array.tcl
# Writes build/layout/pacel_array.gds. All sizes in um.

# Every unit's source (nfet_01v8 W=9.5 L=9.5) is drawn as two halves of W=4.75, the two halves of a
# slot face each other with their drains. The 77 slots form an 11 x 7 matrix. A segment-B unit
# fills one slot, and the six units of an element sit in three point-symmetric slot pairs. A
# segment-A unit has its halves in two point-symmetric slots (A0 fills the centre slot), so every
# element's centroid is the matrix centre. Each drain leaves the matrix on its own met2 track,
# crosses to its unit's tail cell in a met3 channel and drops to the cell in met4. The tail cells
# (cascode W=4 L=0.5, switch pair W=2 L=0.15) sit in a row below, grouped by element.

set outdir [expr {[info exists env(PACEL_LAYOUT_DIR)] ? $env(PACEL_LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir

drc off
snap internal
load pacel_array -force
select top cell
erase *

proc um {v} { return [format "%.3fum" $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ---- matrix geometry ----
set ROWS 11
set COLS 7
set SD 0.59           ;# source or drain strip with one contact column
set LG 9.5            ;# gate length of a source half
set WH 4.75           ;# width of a source half
set HW [expr {2 * $SD + $LG}]        ;# 10.68
set SLOT 22.16        ;# slot pitch: two halves with 0.4 um between them, 0.4 um to the next slot
set HALF2 11.08       ;# offset of a slot's right half
set ROW 7.4           ;# row pitch
set TRACK 0.8         ;# drain track pitch, one track a row
set XMAX [expr {($COLS - 1) * $SLOT + 2 * $HALF2 - 0.4}]   ;# right edge of the last slot

# A source half at (x0, y0). mirror 0: source left, drain right; 1: drain left, source right.
# dummy 1: gate, source and drain tied to VSSA. Returns the drain strip's metal1 x range.
proc half {x0 y0 mirror dummy} {
    global SD LG WH HW
    rect ndiff $x0 $y0 [expr {$x0 + $HW}] [expr {$y0 + $WH}]
    rect poly [expr {$x0 + $SD}] [expr {$y0 - 0.70}] [expr {$x0 + $SD + $LG}] [expr {$y0 + $WH + 0.13}]
    rect pc [expr {$x0 + $SD + 0.21}] [expr {$y0 - 0.62}] [expr {$x0 + $SD + $LG - 0.21}] [expr {$y0 - 0.33}]
    rect viali [expr {$x0 + $SD + 0.21}] [expr {$y0 - 0.62}] [expr {$x0 + $SD + $LG - 0.21}] [expr {$y0 - 0.33}]
    rect locali [expr {$x0 + $SD + 0.13}] [expr {$y0 - 0.62}] [expr {$x0 + $SD + $LG - 0.13}] [expr {$y0 - 0.33}]
    set left $x0
    set right [expr {$x0 + $HW - $SD}]
    if {$mirror} { set s $right; set d $left } else { set s $left; set d $right }
    foreach x [list $s $d] {
        rect ndc [expr {$x + 0.15}] [expr {$y0 + 0.15}] [expr {$x + 0.44}] [expr {$y0 + $WH - 0.15}]
        rect locali [expr {$x + 0.15}] [expr {$y0 + 0.07}] [expr {$x + 0.44}] [expr {$y0 + $WH - 0.07}]
        rect viali [expr {$x + 0.15}] [expr {$y0 + 0.30}] [expr {$x + 0.44}] [expr {$y0 + $WH - 0.30}]
    }
    # source up to the row's VSSA bus
    rect metal1 [expr {$s + 0.10}] [expr {$y0 + 0.25}] [expr {$s + 0.49}] [expr {$y0 + 6.0}]
    if {$dummy} {
        rect metal1 [expr {$d + 0.10}] [expr {$y0 + 0.25}] [expr {$d + 0.49}] [expr {$y0 + 6.0}]
        rect metal1 [expr {$s + 0.10}] [expr {$y0 - 0.67}] [expr {$s + 0.49}] [expr {$y0 + 0.30}]
        if {$mirror} {
            rect metal1 [expr {$x0 + $SD + 0.16}] [expr {$y0 - 0.67}] [expr {$s + 0.49}] [expr {$y0 - 0.28}]
        } else {
            rect metal1 [expr {$s + 0.10}] [expr {$y0 - 0.67}] [expr {$x0 + $SD + $LG - 0.16}] [expr {$y0 - 0.28}]
        }
    } else {
        rect metal1 [expr {$d + 0.10}] [expr {$y0 + 0.25}] [expr {$d + 0.49}] [expr {$y0 + $WH - 0.25}]
    }
    return [list [expr {$d + 0.10}] [expr {$d + 0.49}]]
}

# ---- placement of the elements ----
# slot pair q (0..37) holds slot (r, c) = (q / 7, q % 7) and its point image (10 - r, 6 - c);
# five pairs hold A1..A10, the other 33 hold the B elements round-robin (three pairs each, spread
# over the rows); the centre slot (5, 3) holds both halves of A0
set apairs {3 11 19 27 34}
set slotunits [dict create]
dict set slotunits 5,3 [list a0 a0]
set bpair 0
set apair 0
for {set q 0} {$q < 38} {incr q} {
    set r [expr {$q / $COLS}]
    set c [expr {$q % $COLS}]
    set ri [expr {$ROWS - 1 - $r}]
    set ci [expr {$COLS - 1 - $c}]
    if {[lsearch $apairs $q] >= 0} {
        set i [expr {1 + 2 * $apair}]
        set j [expr {2 + 2 * $apair}]
        dict set slotunits $r,$c [list a$i a$j]
        dict set slotunits $ri,$ci [list a$j a$i]
        incr apair
    } else {
        set e [expr {$bpair % 11}]
        set u [expr {2 * ($bpair / 11)}]
        dict set slotunits $r,$c [list b${e}_$u b${e}_$u]
        dict set slotunits $ri,$ci [list b${e}_[expr {$u + 1}] b${e}_[expr {$u + 1}]]
        incr bpair
    }
}

# ---- the matrix ----
# drain tracks: a unit's drains, each as (x, y of its stub) for the channel
set tracks [dict create]
for {set r 0} {$r < $ROWS} {incr r} {
    set y0 [expr {$r * $ROW}]
    for {set c 0} {$c < $COLS} {incr c} {
        set X [expr {$c * $SLOT}]
        lassign [dict get $slotunits $r,$c] ul ur
        set dl [half $X $y0 0 0]
        set dr [half [expr {$X + $HALF2}] $y0 1 0]
        set ys1 [expr {$y0 + 2.20}]
        set ys2 [expr {$y0 + 2.55}]
        set xl [expr {$X + 0.9 + $TRACK * $r}]
        set xr [expr {$X + $HALF2 + 1.49 + $TRACK * $r}]
        # left drain: a stub over its own gate to its track
        rect metal1 [expr {$xl - 0.16}] $ys1 [lindex $dl 1] $ys2
        rect via1 [expr {$xl - 0.16}] $ys1 [expr {$xl + 0.16}] $ys2
        dict lappend tracks $ul [list $xl $ys2]
        if {$ul eq $ur} {
            # one unit in the slot: the two drains bridged, one track
            rect metal1 [lindex $dl 0] $ys1 [lindex $dr 1] $ys2
        } else {
            rect metal1 [lindex $dr 0] $ys1 [expr {$xr + 0.16}] $ys2
            rect via1 [expr {$xr - 0.16}] $ys1 [expr {$xr + 0.16}] $ys2
            dict lappend tracks $ur [list $xr $ys2]
        }
    }
    # dummy halves at both ends of the row
    half [expr {-$HALF2}] $y0 0 1
    half [expr {$XMAX + 0.4}] $y0 1 1
    # VBN bus under the gates, carried over the right dummy in met2
    rect metal1 0.6 [expr {$y0 - 1.0}] [expr {$XMAX - 0.1}] [expr {$y0 - 0.28}]
    rect via1 [expr {$XMAX - 0.42}] [expr {$y0 - 0.95}] [expr {$XMAX - 0.1}] [expr {$y0 - 0.38}]
    rect metal2 [expr {$XMAX - 0.42}] [expr {$y0 - 1.0}] [expr {$XMAX + 13.3}] [expr {$y0 - 0.33}]
}
# dummy rows below and above
foreach r [list -1 $ROWS] {
    set y0 [expr {$r * $ROW}]
    half [expr {-$HALF2}] $y0 0 1
    for {set c 0} {$c < $COLS} {incr c} {
        set X [expr {$c * $SLOT}]
        half $X $y0 0 1
        half [expr {$X + $HALF2}] $y0 1 1
    }
    half [expr {$XMAX + 0.4}] $y0 1 1
}
# substrate tap and VSSA bus above every row, joined by a strap on the left
set xl0 [expr {-$HALF2 - 2.0}]
set xr0 [expr {$XMAX + 0.4 + $HW + 0.5}]
for {set r -1} {$r <= $ROWS} {incr r} {
    set y0 [expr {$r * $ROW}]
    rect psd [expr {-$HALF2}] [expr {$y0 + 5.35}] [expr {$xr0 - 0.5}] [expr {$y0 + 5.95}]
    rect psc [expr {-$HALF2 + 0.1}] [expr {$y0 + 5.50}] [expr {$xr0 - 0.6}] [expr {$y0 + 5.80}]
    rect locali [expr {-$HALF2 + 0.02}] [expr {$y0 + 5.50}] [expr {$xr0 - 0.52}] [expr {$y0 + 5.80}]
    rect viali [expr {-$HALF2 + 0.1}] [expr {$y0 + 5.50}] [expr {$xr0 - 0.6}] [expr {$y0 + 5.80}]
    rect metal1 $xl0 [expr {$y0 + 5.30}] [expr {$xr0 - 0.5}] [expr {$y0 + 6.0}]
}
set ytop [expr {$ROWS * $ROW + 6.0}]
# VBN strap at the right
set xv [expr {$XMAX + 13.3}]
pin VBN metal2 [expr {$xv - 1.0}] -1.0 $xv [expr {($ROWS - 1) * $ROW - 0.33}]

# ---- tail cells: cascode and switch pair of every unit, grouped by element ----
set units {}
for {set i 0} {$i < 11} {incr i} { lappend units a$i }
for {set e 0} {$e < 11} {incr e} {
    for {set u 0} {$u < 6} {incr u} { lappend units b${e}_$u }
}
set CELL 2.5
set xc0 -10.0
set yc -82.0
set CH0 -9.5          ;# first channel track
set CHP 0.8           ;# channel track pitch
set nunits [llength $units]
set xcend [expr {$xc0 + $CELL * $nunits}]

proc tail {x y} {
    # switch pair: IP | SWP | X | SWN | IN, W=2 L=0.15, mirror-symmetric about X so that X couples
    # equally to both gates (an unequal coupling makes switching to N slower than to P)
    rect ndiff $x $y [expr {$x + 2.07}] [expr {$y + 2.0}]
    rect poly [expr {$x + 0.59}] [expr {$y - 0.13}] [expr {$x + 0.74}] [expr {$y + 2.13}]
    rect poly [expr {$x + 1.33}] [expr {$y - 0.13}] [expr {$x + 1.48}] [expr {$y + 2.13}]
    rect poly [expr {$x + 0.10}] [expr {$y + 2.13}] [expr {$x + 0.74}] [expr {$y + 2.70}]
    rect poly [expr {$x + 1.33}] [expr {$y + 2.13}] [expr {$x + 1.97}] [expr {$y + 2.70}]
    foreach {a b} {0.15 0.67 1.40 1.92} {
        rect pc [expr {$x + $a}] [expr {$y + 2.33}] [expr {$x + $b}] [expr {$y + 2.65}]
        rect locali [expr {$x + $a - 0.08}] [expr {$y + 2.33}] [expr {$x + $b + 0.08}] [expr {$y + 2.65}]
        rect viali [expr {$x + $a}] [expr {$y + 2.33}] [expr {$x + $b}] [expr {$y + 2.65}]
    }
    foreach s {0.0 0.74 1.48} {
        rect ndc [expr {$x + $s + 0.15}] [expr {$y + 0.15}] [expr {$x + $s + 0.44}] [expr {$y + 1.85}]
        rect locali [expr {$x + $s + 0.15}] [expr {$y + 0.07}] [expr {$x + $s + 0.44}] [expr {$y + 1.93}]
        rect viali [expr {$x + $s + 0.15}] [expr {$y + 0.30}] [expr {$x + $s + 0.44}] [expr {$y + 1.70}]
    }
    # gate pads of equal size: SWP to its line at +2.40, SWN to its line at +3.05
    rect metal1 [expr {$x + 0.10}] [expr {$y + 2.28}] [expr {$x + 0.72}] [expr {$y + 3.50}]
    rect via1 [expr {$x + 0.15}] [expr {$y + 2.40}] [expr {$x + 0.67}] [expr {$y + 2.80}]
    rect metal1 [expr {$x + 1.35}] [expr {$y + 2.28}] [expr {$x + 1.97}] [expr {$y + 3.50}]
    rect via1 [expr {$x + 1.40}] [expr {$y + 3.05}] [expr {$x + 1.92}] [expr {$y + 3.45}]
    # IP down to its bus, IN down to its bus
    rect metal1 [expr {$x + 0.10}] [expr {$y - 1.30}] [expr {$x + 0.49}] [expr {$y + 1.75}]
    rect via1 [expr {$x + 0.10}] [expr {$y - 1.20}] [expr {$x + 0.49}] [expr {$y - 0.60}]
    rect metal1 [expr {$x + 1.58}] [expr {$y - 2.60}] [expr {$x + 1.97}] [expr {$y + 1.75}]
    rect via1 [expr {$x + 1.58}] [expr {$y - 2.50}] [expr {$x + 1.97}] [expr {$y - 1.90}]
    # cascode Y | VBC | X, W=4 L=0.5, its drain strip straight above the switches' X
    rect ndiff [expr {$x - 0.35}] [expr {$y + 4.30}] [expr {$x + 1.33}] [expr {$y + 8.30}]
    rect poly [expr {$x + 0.24}] [expr {$y + 4.17}] [expr {$x + 0.74}] [expr {$y + 8.43}]
    rect poly [expr {$x + 0.24}] [expr {$y + 8.43}] [expr {$x + 1.05}] [expr {$y + 9.00}]
    rect pc [expr {$x + 0.34}] [expr {$y + 8.60}] [expr {$x + 1.00}] [expr {$y + 8.92}]
    rect locali [expr {$x + 0.26}] [expr {$y + 8.60}] [expr {$x + 1.08}] [expr {$y + 8.92}]
    rect viali [expr {$x + 0.34}] [expr {$y + 8.60}] [expr {$x + 1.00}] [expr {$y + 8.92}]
    rect metal1 [expr {$x + 0.29}] [expr {$y + 8.55}] [expr {$x + 1.05}] [expr {$y + 9.50}]
    rect via1 [expr {$x + 0.29}] [expr {$y + 9.00}] [expr {$x + 1.05}] [expr {$y + 9.40}]
    foreach s {-0.35 0.74} {
        rect ndc [expr {$x + $s + 0.15}] [expr {$y + 4.45}] [expr {$x + $s + 0.44}] [expr {$y + 8.15}]
        rect locali [expr {$x + $s + 0.15}] [expr {$y + 4.37}] [expr {$x + $s + 0.44}] [expr {$y + 8.23}]
        rect viali [expr {$x + $s + 0.15}] [expr {$y + 4.60}] [expr {$x + $s + 0.44}] [expr {$y + 8.00}]
    }
    # X from the switches to the cascode's drain
    rect metal1 [expr {$x + 0.86}] [expr {$y + 0.25}] [expr {$x + 1.21}] [expr {$y + 8.05}]
    # Y up to the stack that meets its met4 drop
    rect metal1 [expr {$x - 0.25}] [expr {$y + 4.55}] [expr {$x + 0.14}] [expr {$y + 10.60}]
    rect via1 [expr {$x - 0.25}] [expr {$y + 10.00}] [expr {$x + 0.14}] [expr {$y + 10.60}]
    rect via2 [expr {$x - 0.30}] [expr {$y + 10.00}] [expr {$x + 0.20}] [expr {$y + 10.60}]
    rect via3 [expr {$x - 0.30}] [expr {$y + 10.00}] [expr {$x + 0.20}] [expr {$y + 10.60}]
}

proc netlabel {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

set k 0
foreach unit $units {
    set x [expr {$xc0 + $CELL * $k}]
    tail $x $yc
    # names of the unit's inner nodes, as the schematic has them, for probes of the extraction
    netlabel x${unit}_x metal1 [expr {$x + 0.86}] [expr {$yc + 1.0}] [expr {$x + 1.21}] [expr {$yc + 1.2}]
    netlabel x${unit}_y metal1 [expr {$x - 0.25}] [expr {$yc + 6.0}] [expr {$x + 0.14}] [expr {$yc + 6.2}]
    # channel: the unit's own met3 track joins its drain tracks and its cell's drop
    set yt [expr {$CH0 - $CHP * $k}]
    set xp [expr {$x - 0.05}]
    set xs [list $xp]
    foreach t [dict get $tracks $unit] {
        lassign $t xt ys
        rect metal2 [expr {$xt - 0.15}] [expr {$yt - 0.2}] [expr {$xt + 0.15}] $ys
        rect via2 [expr {$xt - 0.2}] [expr {$yt - 0.2}] [expr {$xt + 0.2}] [expr {$yt + 0.2}]
        lappend xs $xt
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.2}]
    rect metal4 [expr {$xp - 0.3}] [expr {$yc + 10.0}] [expr {$xp + 0.3}] [expr {$yt + 0.2}]
    rect via3 [expr {$xp - 0.2}] [expr {$yt - 0.2}] [expr {$xp + 0.2}] [expr {$yt + 0.2}]
    incr k
}

# switch-gate lines, one pair an element
set k 0
foreach name {a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10} {
    set n [expr {[string index $name 0] eq "a" ? 1 : 6}]
    set x1 [expr {$xc0 + $CELL * $k + 0.10}]
    set x2 [expr {$xc0 + $CELL * ($k + $n - 1) + 1.97}]
    set seg [string toupper [string index $name 0]]
    set idx [string range $name 1 end]
    pin SWP$seg$idx metal2 $x1 [expr {$yc + 2.40}] $x2 [expr {$yc + 2.80}]
    pin SWN$seg$idx metal2 $x1 [expr {$yc + 3.05}] $x2 [expr {$yc + 3.45}]
    incr k $n
}

# buses of the tail row and its substrate tap
pin IP metal2 $xc0 [expr {$yc - 1.30}] $xcend [expr {$yc - 0.50}]
pin IN metal2 $xc0 [expr {$yc - 2.60}] $xcend [expr {$yc - 1.80}]
pin VBC metal2 $xc0 [expr {$yc + 9.00}] $xcend [expr {$yc + 9.40}]
rect psd [expr {$xc0}] [expr {$yc - 3.55}] $xcend [expr {$yc - 2.95}]
rect psc [expr {$xc0 + 0.1}] [expr {$yc - 3.40}] [expr {$xcend - 0.1}] [expr {$yc - 3.10}]
rect locali [expr {$xc0 + 0.02}] [expr {$yc - 3.40}] [expr {$xcend - 0.02}] [expr {$yc - 3.10}]
rect viali [expr {$xc0 + 0.1}] [expr {$yc - 3.40}] [expr {$xcend - 0.1}] [expr {$yc - 3.10}]
rect metal1 $xl0 [expr {$yc - 3.60}] $xcend [expr {$yc - 2.90}]
pin VSSA metal1 $xl0 [expr {$yc - 3.60}] [expr {$xl0 + 0.8}] [expr {($ROWS) * $ROW + 6.0}]

select top cell
cd $outdir
save pacel_array
gds write pacel_array
puts "pacel_array: [llength $units] units written to $outdir"
quit -noprompt
