# Stage one MDAC layout

# device sizes, total width as in spice/mdac1.spice, ota.spice, cmfb.spice and tgate.spice
set size {
    TGIN      {6 0.15 1}    TGINP     {8 0.35 1}
    TGINF     {12 0.15 1}   TGINFP    {16 0.35 1}
    TGFB      {8 0.15 1}    TGFBP     {12 0.35 1}
    TGSHORT   {2 0.15 1}    TGSHORTP  {3 0.35 1}
    TGCM      {0.42 0.15 1} TGCMP     {0.84 0.35 1}
    MCMTOP    {0.42 0.15 1} MTOP      {4 0.15 1}
    MREFH     {8 0.35 1}    MREFL     {8 0.35 1}
    MBIAS     {20 1 2}      MTAIL     {200 1 20}    MIN       {48 0.5 4}
    MSINK     {80 1 8}      MCM       {12 0.5 2}    MCASN     {48 1 4}
    MCASP     {96 1 8}      MTOPSRC   {120 1 8}     MBN       {20 1 2}
    MBND      {14.6 1 2}    MRTAIL    {25 1 2}      MRIN      {6 0.5 1}
    MRSINK    {20 1 2}      MRCM      {3 0.5 1}     MRCASN    {12 1 2}
    MRCASP    {24 1 2}      MRTOP     {30 1 2}
    MCN       {10 1 2}      MCND      {9.6 1 2}     MCNT      {1 1.5 1}
    MBPS      {7.3 1 2}     MBPD      {24 1 2}      MCPS      {7.3 1 2}
    MCPD      {19.2 1 2}    MCPT      {2.4 1 1}
    CUNIT     6.92          CCM       4.85          CLOAD     1
}

# layout rows and pitches (um)
set lineY 80.0
set devGap 1.2
set groupGap 4.0
set trackPitch 0.7
set channelTracks 78
set capPitch 10.6
set capRow 9.0

# diffusion corner and gate contact offset of a generated device from where it is placed
set offset {
    nfet_01v8     {0 0.13 0.16}
    nfet_01v8_lvt {0 0.13 0.16}
    pfet_01v8     {0.18 0.31 0.205}
    pfet_01v8_lvt {0.18 0.31 0.205}
}

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# net bookkeeping
set stubs {}
set drops {}
proc stub {net x ytop} { lappend ::stubs [list $net $x $ytop] }
proc drop {net x ybot} { lappend ::drops [list $net $x $ybot] }

# via from metal1 to metal2 at a terminal, then a stub down to the net's track
proc tapin {net x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    stub $net $x [expr {$y+0.16}]
}

# place one MOS from the kit's generator and wire its terminals
set cursor 0.0
set count 0
proc mos {type key gate strips} {
    global size offset lineY cursor devGap count
    lassign [dict get $size $key] wtot l nf
    lassign [dict get $offset $type] ex ey go
    set w [expr {$wtot / double($nf)}]
    set x $cursor
    box [um $x] [um $lineY] [um $x] [um $lineY]
    magic::gencell sky130::sky130_fd_pr__$type m[incr count] w $w l $l nf $nf \
        guard 0 topc 1 botc 0
    set pitch [expr {$l + 0.29}]

    # source and drain strips, tapped near their bottom end
    set ty [expr {$lineY + $ey + 0.16}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $ex + 0.145 + $k * $pitch}]
        rect metal1 [expr {$sx-0.13}] [expr {$ty-0.16}] [expr {$sx+0.13}] [expr {$ty+0.16}]
        rect via1 [expr {$sx-0.13}] [expr {$ty-0.13}] [expr {$sx+0.13}] [expr {$ty+0.13}]
        dict lappend xs [lindex $strips $k] $sx
    }

    # join each net's strips on a short metal3 bar under the device, so that one
    # stub a net crosses the channel instead of one a finger
    set row 0
    dict for {net list} $xs {
        set first [lindex $list 0]
        stub $net $first [expr {$ty + 0.16}]
        if {[llength $list] > 1} {
            set by [expr {$lineY - 0.6 - $row * 0.8}]
            rect metal3 [expr {$first - 0.2}] [expr {$by - 0.2}] [expr {[lindex $list end] + 0.2}] [expr {$by + 0.2}]
            foreach sx $list {
                rect metal2 [expr {$sx - 0.14}] [expr {$by - 0.185}] [expr {$sx + 0.14}] [expr {$ty + 0.16}]
                rect via2 [expr {$sx - 0.14}] [expr {$by - 0.14}] [expr {$sx + 0.14}] [expr {$by + 0.14}]
            }
        }
        incr row
    }

    # gate contacts joined by one metal1 bar, tapped at the device's left side
    set gy [expr {$lineY + $ey + $w + $go}]
    set last [expr {$x + $ex + 0.29 + $l/2.0 + ($nf-1) * $pitch + 0.145}]
    rect metal1 [expr {$x - 0.73}] $gy $last [expr {$gy + 0.23}]
    tapin $gate [expr {$x - 0.6}] [expr {$gy + 0.115}]

    set width [expr {2*$ex + $nf*$l + ($nf+1)*0.29}]
    set cursor [expr {$x + $width + $devGap}]
    return [expr {$ey + $w + $go + 0.3}]
}

# tap strip or ring side: diffusion, contacts, local interconnect
proc taprect {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect locali [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    if {$metal} {
        rect viali [expr {$x1+0.2}] [expr {$y1+0.12}] [expr {$x2-0.2}] [expr {$y2-0.12}]
        rect metal1 [expr {$x1+0.17}] [expr {$y1+0.06}] [expr {$x2-0.17}] [expr {$y2-0.06}]
    }
}

# join the listed nets across the devices placed since stub number first, on metal3
# bars under the line for strip taps and on straps over it for gate taps and for the
# nets listed in above, so that a net leaves with one stub instead of one a device.
# A step of two leaves a free row between the bars of two nets.
set upper 0
proc merge {first nets {above {}} {step 1}} {
    global lineY stubs upper
    set keep [lrange $stubs 0 [expr {$first - 1}]]
    set taps {}
    set top 0
    foreach s [lrange $stubs $first end] {
        lassign $s net x ytop
        set side [expr {$ytop > $lineY + 2.0 || $net in $above ? "up" : "down"}]
        if {$side eq "up" && $ytop > $top} {set top $ytop}
        if {$net in $nets || $net in $above} {
            dict lappend taps [list $net $side] [list $x $ytop]
        } else {
            lappend keep $s
        }
    }
    set ends {up {} down {}}
    dict for {key points} $taps {
        lassign $key net side
        set points [lsort -real -index 0 $points]
        lassign [lindex $points 0] a
        lassign [lindex $points end] b

        # first free row on this side, three at most under the line
        set rows [dict get $ends $side]
        set row 0
        while {$row < [llength $rows] && [lindex $rows $row] > $a - 1.0} {incr row}
        if {$side eq "down" && $row * $step > 2} {error "too many bars under the line at $net"}
        if {$row == [llength $rows]} {lappend rows $b} else {lset rows $row $b}
        dict set ends $side $rows

        if {$side eq "down"} {
            set by [expr {$lineY - 0.6 - $row * $step * 0.8}]
            lappend keep [list $net $a $by]
        } else {
            set by [expr {max($top + 0.6, $upper + 0.8) + $row * $step * 0.8}]
            lappend keep [list $net {*}[lindex $points 0]]
        }
        rect metal3 [expr {$a - 0.2}] [expr {$by - 0.2}] [expr {$b + 0.2}] [expr {$by + 0.2}]
        foreach point $points {
            lassign $point x ytop
            rect metal2 [expr {$x - 0.14}] [expr {min($by, $ytop - 0.32) - 0.185}] \
                [expr {$x + 0.14}] [expr {max($by + 0.185, $ytop)}]
            rect via2 [expr {$x - 0.14}] [expr {$by - 0.14}] [expr {$x + 0.14}] [expr {$by + 0.14}]
        }
    }
    set stubs $keep
    if {[llength [dict get $ends up]]} {
        set upper [expr {max($top + 0.6, $upper + 0.8) + ([llength [dict get $ends up]] - 1) * $step * 0.8}]
    }
}

# a group of devices with its own tap strip (and n-well for PMOS)
proc group {kind tapnet body {joined {}} {step 1}} {
    global cursor lineY groupGap
    set x0 $cursor
    set height 0
    set first [llength $::stubs]
    foreach device $body {
        set h [mos {*}$device]
        if {$h > $height} {set height $h}
    }
    if {[llength $joined]} {merge $first $joined {} $step}
    set x1 [expr {$cursor - $::devGap}]
    set ty [expr {$lineY - 1.2}]
    taprect $kind [expr {$x0 - 0.9}] $ty [expr {$x1 + 0.8}] [expr {$ty + 0.41}]
    tapin $tapnet [expr {$x1 + 0.45}] [expr {$ty + 0.205}]
    if {$kind eq "n"} {
        # second tap above the gates keeps every PMOS within 15 um of one (LU.3)
        set ty [expr {$lineY + $height + 0.2}]
        taprect n [expr {$x0 - 0.9}] $ty [expr {$x1 + 0.8}] [expr {$ty + 0.41}]
        tapin $tapnet [expr {$x1 + 0.45}] [expr {$ty + 0.205}]
        rect nwell [expr {$x0 - 1.2}] [expr {$lineY - 1.6}] [expr {$x1 + 1.2}] \
            [expr {$ty + 0.8}]
        set height [expr {$height + 1.0}]
    }
    set cursor [expr {$x1 + $groupGap}]
    return [list $x0 $x1 $height]
}

# p-tap guard ring around groups, tied to VSSA at its lower right corner
proc guard {x0 x1 top} {
    global lineY
    set y0 [expr {$lineY - 2.4}]
    set x0 [expr {$x0 - 2.2}]
    set x1 [expr {$x1 + 2.2}]
    set y1 [expr {$lineY + $top + 1.2}]
    taprect p $x0 $y0 $x1 [expr {$y0 + 0.41}]
    taprect p $x0 [expr {$y1 - 0.41}] $x1 $y1 0
    taprect p $x0 $y0 [expr {$x0 + 0.41}] $y1 0
    taprect p [expr {$x1 - 0.41}] $y0 $x1 $y1 0
    tapin VSSA [expr {$x1 - 0.6}] [expr {$y0 + 0.205}]
    box [um [expr {$x0+0.1}]] [um [expr {$y0+0.1}]] [um [expr {$x0+0.3}]] [um [expr {$y0+0.3}]]
    label VSSA c locali
}

set outdir build/layout
file mkdir $outdir
cd $outdir
drc off
snap internal
cellname rename (UNNAMED) mdac1
load mdac1

# OTA from left to right: NMOS bias, PMOS bias and tail source, replica pair,
# interdigitated input pair, NMOS sinks and cascodes, PMOS cascodes and sources
# source and drain nets of the strips, left to right
proc alt {s d nf} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $d : $s}] }
    return $strips
}
set nbias [list \
    [list nfet_01v8 MCPS VBN [alt VSSA VCASP 2]] \
    [list nfet_01v8 MBPS VBN [alt VSSA VBP 2]] \
    [list nfet_01v8 MCNT VCASN [alt VSSA NTRIODE 1]] \
    [list nfet_01v8 MCND VCASN [alt NTRIODE VCASN 2]] \
    [list nfet_01v8 MRCASN VCASN [alt RFOLD CMREF 2]] \
    [list nfet_01v8 MRCM CMREF [alt VSSA RFOLD 1]] \
    [list nfet_01v8 MRSINK VBN [alt VSSA RFOLD 2]] \
    [list nfet_01v8 MBND VBN [alt VSSA VBN 2]] \
]
set pbias [list \
    [list pfet_01v8_lvt MBIAS IBIAS [alt VDDA IBIAS 2]] \
    [list pfet_01v8_lvt MBN IBIAS [alt VDDA VBN 2]] \
    [list pfet_01v8 MRTOP VBP [alt VDDA RTOP 2]] \
    [list pfet_01v8_lvt MRCASP VCASP [alt RTOP CMREF 2]] \
    [list pfet_01v8_lvt MCN IBIAS [alt VDDA VCASN 2]] \
    [list pfet_01v8 MBPD VBP [alt VDDA VBP 2]] \
    [list pfet_01v8_lvt MCPT VCASP [alt VDDA PTRIODE 1]] \
    [list pfet_01v8_lvt MCPD VCASP [alt PTRIODE VCASP 2]] \
    [list pfet_01v8_lvt MRTAIL IBIAS [alt VDDA RTAIL 2]] \
    [list pfet_01v8_lvt MTAIL IBIAS [alt VDDA TAIL 20]] \
]
# replica input devices in a well of their own on RTAIL, one on each summing node
set rpair [list \
    [list pfet_01v8_lvt MRIN SUMN {RFOLD RTAIL}] \
    [list pfet_01v8_lvt MRIN SUMP {RTAIL RFOLD}] \
]
# each input device is drawn as single fingers, interleaved with the other side's
lassign [dict get $size MIN] wtot l nf
dict set size MINF [list [expr {double($wtot) / $nf}] $l 1]
# ABBA ABBA between two dummies whose gate and both sides sit on TAIL
set pair [list [list pfet_01v8_lvt MINF TAIL {TAIL TAIL}]]
foreach drain {FOLDN FOLDP FOLDP FOLDN FOLDN FOLDP FOLDP FOLDN} {
    set gate [expr {$drain eq "FOLDN" ? "SUMN" : "SUMP"}]
    lappend pair [list pfet_01v8_lvt MINF $gate [list TAIL $drain]]
}
lappend pair [list pfet_01v8_lvt MINF TAIL {TAIL TAIL}]
set otan [list \
    [list nfet_01v8 MTOP PHSE {SUMN VCMI}] \
    [list nfet_01v8 MTOP PHSE {SUMP VCMI}] \
    [list nfet_01v8 MCM CMC [alt VSSA FOLDN 2]] \
    [list nfet_01v8 MCM CMC [alt VSSA FOLDP 2]] \
    [list nfet_01v8 MSINK VBN [alt VSSA FOLDN 8]] \
    [list nfet_01v8 MSINK VBN [alt VSSA FOLDP 8]] \
    [list nfet_01v8 MCASN VCASN [alt FOLDN OUTN 4]] \
    [list nfet_01v8 MCASN VCASN [alt FOLDP OUTP 4]] \
]
set otap [list \
    [list pfet_01v8_lvt MCASP VCASP [alt OTATOPN OUTN 8]] \
    [list pfet_01v8_lvt MCASP VCASP [alt OTATOPP OUTP 8]] \
    [list pfet_01v8 MTOPSRC VBP [alt VDDA OTATOPN 8]] \
    [list pfet_01v8 MTOPSRC VBP [alt VDDA OTATOPP 8]] \
]

# start the line so that the input pair sits over the middle of the capacitor array
set cursor -71.5
lassign [group p VSSA $nbias] x0 - h0
lassign [group n VDDA $pbias] - - h1
set first [llength $stubs]
lassign [group n RTAIL $rpair] - - h2
lassign [group n TAIL $pair {TAIL FOLDN FOLDP}] - - h3
lassign [group p VSSA $otan] - - h4
merge $first {} {SUMP SUMN} 2
lassign [group n VDDA $otap] - x1 h5
guard $x0 $x1 [expr {max($h0, $h1, $h2, $h3, $h4, $h5)}]
set cursor [expr {$cursor + 3.0}]

# output switches and common-mode feedback inside their own guard ring
set cmfbn {}
set cmfbp {}
foreach side {P N} {
    lappend cmfbn [list nfet_01v8_lvt TGFB PHA [list BOTF$side OUT$side]]
    lappend cmfbp [list pfet_01v8_lvt TGFBP PHAB [list BOTF$side OUT$side]]
}
lappend cmfbn {nfet_01v8_lvt TGSHORT PHS {OUTP OUTN}}
lappend cmfbp {pfet_01v8_lvt TGSHORTP PHSB {OUTP OUTN}}
# refresh capacitors: tgates on the bottom plates, a lone NMOS on each top plate
foreach {a b en enb} {
    CBOTP VCM PHS PHSB   CBOTN VCM PHS PHSB   CBOTP OUTP PHA PHAB  CBOTN OUTN PHA PHAB
} {
    lappend cmfbn [list nfet_01v8_lvt TGCM $en [list $a $b]]
    lappend cmfbp [list pfet_01v8_lvt TGCMP $enb [list $a $b]]
}
foreach {a b en} {CTOPP CMREF PHS   CTOPN CMREF PHS   CTOPP CMC PHA   CTOPN CMC PHA} {
    lappend cmfbn [list nfet_01v8_lvt MCMTOP $en [list $a $b]]
}
lassign [group p VSSA $cmfbn {OUTP OUTN} 2] x0 - h0
lassign [group n VDDA $cmfbp {OUTP OUTN} 2] - x1 h1
guard $x0 $x1 [expr {max($h0, $h1)}]
set cursor [expr {$cursor + 3.0}]

# input, tap and reference switches, kept together for each bottom plate
# unit a follows DL and unit b DH, and an N-side unit takes the opposite reference
set nswitch {}
set pswitch {}
foreach {side on off} {
    P {A DLONB B DHONB} {A DLOFF B DHOFF}
    N {A DLOFFB B DHOFFB} {A DLON B DHON}
} {
    set in [expr {$side eq "P" ? "INP" : "INN"}]
    set tap TAP$side
    foreach {unit inkey} {A TGIN B TGIN F TGINF} {
        set bot BOT$unit$side
        lappend nswitch [list nfet_01v8_lvt $inkey SAMPLE [list $in $bot]]
        lappend nswitch [list nfet_01v8_lvt $inkey TAPSAMPLE [list $tap $bot]]
        lappend pswitch [list pfet_01v8_lvt ${inkey}P SAMPLEB [list $in $bot]]
        lappend pswitch [list pfet_01v8_lvt ${inkey}P TAPSAMPLEB [list $tap $bot]]
        if {$unit ne "F"} {
            lappend nswitch [list nfet_01v8 MREFL [dict get $off $unit] [list $bot REFN]]
            lappend pswitch [list pfet_01v8_lvt MREFH [dict get $on $unit] [list $bot REFP]]
        }
    }
}
set joined {INP INN TAPP TAPN BOTAP BOTBP BOTFP BOTAN BOTBN BOTFN}
group p VSSA $nswitch $joined
group n VDDA $pswitch $joined

# standard cells for the switch enables and reference selects
# pin points on each cell's li1, far enough apart for one metal2 stub each
set pins {
    nand2_4 {A {3.30 1.20} B {0.90 1.20} Y {2.80 0.72}}
    inv_4   {A {0.50 1.20} Y {2.04 1.20}}
    inv_1   {A {0.485 1.195} Y {0.935 1.20}}
    nand2_1 {A {1.18 1.20} B {0.26 1.19} Y {0.685 1.20}}
}
set widths {nand2_4 4.14 inv_4 2.30 inv_1 1.38 nand2_1 1.38 tapvpwrvgnd_1 0.46}
set logic {
    tapvpwrvgnd_1 {}
    nand2_4 {A PHS B CALB Y SAMPLEB}
    inv_4   {A SAMPLEB Y SAMPLE}
    nand2_4 {A PHS B CAL Y TAPSAMPLEB}
    inv_4   {A TAPSAMPLEB Y TAPSAMPLE}
    inv_1   {A DL Y DLB}
    nand2_1 {A DEN B DL Y DLONB}
    inv_1   {A DLONB Y DLON}
    nand2_1 {A DEN B DLB Y DLOFFB}
    inv_1   {A DLOFFB Y DLOFF}
    inv_1   {A DH Y DHB}
    nand2_1 {A DEN B DH Y DHONB}
    inv_1   {A DHONB Y DHON}
    nand2_1 {A DEN B DHB Y DHOFFB}
    inv_1   {A DHOFFB Y DHOFF}
    tapvpwrvgnd_1 {}
}
set x $cursor
foreach {cell nets} $logic {
    box [um $x] [um $lineY] [um $x] [um $lineY]
    getcell sky130_fd_sc_hd__$cell
    foreach {pin net} $nets {
        lassign [dict get $pins $cell $pin] px py
        set cx [expr {$x + $px}]
        set cy [expr {$lineY + $py}]
        rect viali [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
        tapin $net $cx $cy
    }
    set x [expr {$x + [dict get $widths $cell]}]
}
# rails: VPWR at the first tap cell, VGND at the last
tapin VDDA [expr {$cursor + 0.23}] [expr {$lineY + 2.72}]
tapin VSSA [expr {$x - 0.23}] $lineY
set lineEnd [expr {$x + 2.0}]


# capacitor array below the routing channel
proc capunit {x y w top bottom} {
    global count
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c[incr count] w $w l $w
    set wide [expr {$w + 1.86}]
    set mid [expr {$y + ($w + 0.4)/2.0}]
    if {$top eq ""} {
        # dummy: plates shorted
        rect metal4 [expr {$x + $w}] [expr {$mid - 0.3}] [expr {$x + $wide - 0.3}] [expr {$mid + 0.3}]
        return
    }
    rect metal4 [expr {$x + $wide - 1.2}] [expr {$y + 0.06}] [expr {$x + $wide - 0.02}] [expr {$y + $w + 0.34}]
    foreach {net cx} [list $top [expr {$x + ($w + 0.4)/2.0}] $bottom [expr {$x + $wide - 0.61}]] {
        rect via4 [expr {$cx - 0.59}] [expr {$mid - 0.59}] [expr {$cx + 0.59}] [expr {$mid + 0.59}]
        drop $net $cx [expr {$mid - 0.8}]
    }
}
set capTop [expr {$lineY - 3.5 - $channelTracks * $trackPitch - 3.0}]
set units {
    SUMP BOTAP  SUMN BOTAN  SUMN BOTFN  SUMP BOTFP
    SUMP BOTFP  SUMN BOTFN  SUMN BOTBN  SUMP BOTBP
}
set cx0 0.0
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$capTop - ($row + 1) * $capRow}]
    for {set col 0} {$col < 10} {incr col} {
        set x [expr {$cx0 + $col * $capPitch}]
        if {$row == 1 && $col > 0 && $col < 9} {
            set k [expr {2 * ($col - 1)}]
            capunit $x $y [dict get $size CUNIT] [lindex $units $k] [lindex $units [expr {$k+1}]]
        } else {
            capunit $x $y [dict get $size CUNIT] "" ""
        }
    }
}

# join the dummy ring's bottom plates and tie it to VSSA
set w [dict get $size CUNIT]
set wide [expr {$w + 1.86}]
for {set col 0} {$col < 10} {incr col} {
    set x [expr {$cx0 + $col * $capPitch}]
    foreach row {0 2} {
        set mid [expr {$capTop - ($row + 1) * $capRow + ($w + 0.4)/2.0}]
        if {$col < 9} {
            rect metal3 [expr {$x + $wide - 0.1}] [expr {$mid - 0.5}] [expr {$x + $capPitch + 0.1}] [expr {$mid + 0.5}]
        }
    }
    if {$col == 0 || $col == 9} {
        set cx [expr {$x + $wide/2.0}]
        rect metal3 [expr {$cx - 0.5}] [expr {$capTop - 3 * $capRow}] [expr {$cx + 0.5}] [expr {$capTop - $capRow + 0.2}]
    }
}
set mid [expr {$capTop - $capRow + ($w + 0.4)/2.0}]
set cx [expr {$cx0 + ($w + 0.4)/2.0}]
rect via4 [expr {$cx - 0.59}] [expr {$mid - 0.59}] [expr {$cx + 0.59}] [expr {$mid + 0.59}]
drop VSSA $cx [expr {$mid - 0.8}]

# common-mode sense and refresh capacitors
set x [expr {$cx0 + 10 * $capPitch + 2.0}]
set y [expr {$capTop - 2 * $capRow}]
foreach {top bottom} {CMC OUTP CMC OUTN CTOPP CBOTP CTOPN CBOTN} {
    capunit $x $y [dict get $size CCM] $top $bottom
    set x [expr {$x + 8.6}]
}

# load trim capacitors, below the generator's smallest size, so drawn directly
foreach net {OUTP OUTN} {
    set w [dict get $size CLOAD]
    rect metal3 $x $y [expr {$x + 4.8}] [expr {$y + $w + 0.4}]
    rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $w}] [expr {$y + 0.2 + $w}]
    rect mimcapcontact [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $w}] [expr {$y + $w}]
    set cx [expr {$x + 0.2 + $w/2.0}]
    rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $w + 2.0}]
    rect via4 [expr {$cx - 0.59}] [expr {$y + $w + 1.4}] [expr {$cx + 0.59}] [expr {$y + $w + 2.58}]
    drop $net $cx [expr {$y + $w + 1.2}]
    set bx [expr {$x + 4.0}]
    rect via3 [expr {$bx - 0.16}] [expr {$y + 0.47}] [expr {$bx + 0.16}] [expr {$y + 0.79}]
    rect metal4 [expr {$bx - 0.59}] [expr {$y + 0.04}] [expr {$bx + 0.59}] [expr {$y + 1.22}]
    rect via4 [expr {$bx - 0.59}] [expr {$y + 0.04}] [expr {$bx + 0.59}] [expr {$y + 1.22}]
    drop VSSA $bx [expr {$y - 0.2}]
    set x [expr {$x + 8.6}]
}

# join each side's feedback and output capacitors on a metal4 jumper under the
# channel, so that one drop crosses it: the feedback plates' drop nearest their
# switches, and the outputs' drop between the CMC drops, away from the refresh
# capacitor drops that carry the other output in the amplify phase
foreach {net level keep} {BOTFP 0.3 end OUTP 0.3 0 BOTFN 2.0 end OUTN 2.0 0} {
    set own [lsort -real -index 1 [lsearch -all -inline -exact -index 0 $drops $net]]
    set drops [lsearch -all -inline -not -exact -index 0 $drops $net]
    set jy [expr {$capTop + $level}]
    foreach d $own {
        lassign $d - x ybot
        rect via4 [expr {$x - 0.59}] [expr {$jy - 0.59}] [expr {$x + 0.59}] [expr {$jy + 0.59}]
        if {$d ne [lindex $own $keep]} {
            rect metal5 [expr {$x - 0.8}] $ybot [expr {$x + 0.8}] [expr {$jy + 0.8}]
        }
    }
    rect metal4 [lindex $own 0 1] [expr {$jy - 0.2}] [lindex $own end 1] [expr {$jy + 0.2}]
    lappend drops [lindex $own $keep]
}

# routing channel, from the top. Each side's output and feedback bottom plate sit
# together next to their many stubs, and the summing nodes at the bottom next to
# their capacitors, each side apart from the other and from the rest.
set top {GAP GAP OUTN BOTFN GAP GAP SHIELD GAP GAP BOTFP OUTP GAP GAP GAP GAP}
set middle {
    DL DLB DH DHB DLON DLONB DLOFF DLOFFB DHON DHONB DHOFF DHOFFB
    PHS PHSB PHSE PHA PHAB SAMPLE SAMPLEB TAPSAMPLE TAPSAMPLEB CAL CALB DEN
    VDDA VCM VCMI REFP REFN IBIAS VBN VBP VCASN VCASP NTRIODE PTRIODE
    CMC CMREF CBOTP CBOTN CTOPP CTOPN FOLDN FOLDP OTATOPN OTATOPP TAIL
    RTAIL RFOLD RTOP
}
# the two sides' sampling bottom-plate nets stay apart, because their coupling
# loads the stage ahead
set sampling {GAP TAPP GAP INP BOTAP BOTBP GAP GAP VSSA GAP GAP BOTBN BOTAN INN GAP TAPN GAP}
set summing {SHIELD GAP GAP SUMN GAP GAP SHIELD GAP GAP SUMP}
set chTop [expr {$lineY - 3.5}]

# horizontal extent of each net
set span {}
foreach s [concat $stubs $drops] {
    lassign $s net x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# one track a net from track i down, skipping a track at each GAP
proc tracks {nets} {
    upvar track track i i
    foreach net $nets {
        if {$net eq "SHIELD"} {set net SHIELD$i}
        if {$net ne "GAP"} {dict set track $net [expr {$::chTop - $i * $::trackPitch}]}
        incr i
    }
}

# one track a net, except that nets in the middle share a track where they do not overlap
set track {}
set i 0
tracks $top
set shared {}
foreach net $middle {
    lassign [dict get $span $net] a b
    set slot 0
    while {$slot < [llength $shared] && [lindex $shared $slot 1] > $a - 2.4} {incr slot}
    if {$slot == [llength $shared]} {
        lappend shared [list $i $b]
        incr i
    } else {
        lset shared $slot 1 $b
    }
    dict set track $net [expr {$chTop - [lindex $shared $slot 0] * $trackPitch}]
}
tracks $sampling

# summing nodes on the lowest tracks, to keep their capacitor drops short
set lowest [expr {$channelTracks - [llength $summing]}]
if {$i > $lowest} {error "channel needs [expr {$i + [llength $summing]}] tracks"}
set i $lowest
tracks $summing
dict for {net ends} $span {
    if {![dict exists $track $net]} {error "net $net has no track"}
}

# VSSA shields between the two sides' outputs and summing nodes, tied together past the line's end
set tie [expr {$lineEnd + 1.0}]
dict set span VSSA [list [lindex [dict get $span VSSA] 0] $tie]
set shields [list [dict get $track VSSA]]
dict for {net ty} $track {
    if {[string match SHIELD* $net]} {
        lappend shields $ty
        rect metal3 -3.0 [expr {$ty - 0.2}] [expr {$tie + 0.6}] [expr {$ty + 0.2}]
        dict unset span $net
    }
}
foreach ty $shields {
    rect via3 [expr {$tie - 0.16}] [expr {$ty - 0.16}] [expr {$tie + 0.16}] [expr {$ty + 0.16}]
}
rect metal4 [expr {$tie - 0.3}] [expr {[tcl::mathfunc::min {*}$shields] - 0.3}] \
    [expr {$tie + 0.3}] [expr {[tcl::mathfunc::max {*}$shields] + 0.3}]

dict for {net ends} $span {
    lassign $ends a b
    set ty [dict get $track $net]
    rect metal3 [expr {$a - 0.6}] [expr {$ty - 0.2}] [expr {$b + 0.6}] [expr {$ty + 0.2}]
}
foreach s $stubs {
    lassign $s net x ytop
    set ty [dict get $track $net]
    rect metal2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] $ytop
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
}
foreach d $drops {
    lassign $d net x ybot
    set ty [dict get $track $net]
    rect metal5 [expr {$x - 0.8}] $ybot [expr {$x + 0.8}] [expr {$ty + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$ty - 0.59}] [expr {$x + 0.59}] [expr {$ty + 0.59}]
    rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
}

# ports on the tracks' left ends; PHSEB is unused inside, so it gets a patch of its own
set ports {INP INN TAPP TAPN CAL CALB REFP REFN VCM VCMI DH DL DEN PHS PHSB PHSE
    PHA PHAB OUTP OUTN IBIAS VDDA VSSA}
foreach net $ports {
    set ty [dict get $track $net]
    set a [lindex [dict get $span $net] 0]
    box [um [expr {$a - 0.6}]] [um [expr {$ty - 0.2}]] [um [expr {$a - 0.2}]] [um [expr {$ty + 0.2}]]
    label $net c metal3
    port make
}
set ty [expr {$chTop - $i * $trackPitch}]
rect metal3 -1.0 [expr {$ty - 0.2}] -0.2 [expr {$ty + 0.2}]
label PHSEB c metal3
port make

# inner nets that the testbenches probe
foreach net {SUMP SUMN CMC CMREF} {
    set ty [dict get $track $net]
    set b [lindex [dict get $span $net] 1]
    box [um [expr {$b + 0.2}]] [um [expr {$ty - 0.2}]] [um [expr {$b + 0.6}]] [um [expr {$ty + 0.2}]]
    label $net c metal3
}

select top cell
writeall force
gds write mdac1.gds
puts "mdac1: [llength $stubs] stubs, [llength $drops] drops, [dict size $track] tracks"
quit -noprompt
