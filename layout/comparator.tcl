# Comparator layout, for Magic in batch with the kit's ihp-sg13g2.magicrc

if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {
    set out $env(LAYOUT_DIR)
} else {
    set out build/layout
}
file mkdir $out

drc off
snap internal
units microns

# Drawing helpers, all in um on the 5 nm grid

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc cut {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { cut via1 $x $y 0.1 }
proc via2 {x y} { cut via2 $x $y 0.1 }

# Via1 and Via2 on one spot, with a Metal2 pad long enough for its minimum area
proc stack {x y {along y}} {
    if {$along eq "y"} {
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    } else {
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
    }
    via1 $x $y
    via2 $x $y
}

# Metal2 track from x1 to x2 at y, ending 0.15 past the vias at its ends
proc track {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# Metal3 lane from y1 to y2 at x
proc lane {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Metal2 jog from y1 to y2 at x
proc jog {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Label on metal; a port's label covers 0.2 um square, so the GDS gets a pin shape too
proc tag {net layer x y {port 0}} {
    set half [expr {$port ? 0.1 : 0}]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    label $net c $layer
    if {$port} {
        select area label
        port make
    }
}

# Transistors
# Each one is a kit cell with its gate contact on top and its drain on the left (right when mirrored).
# dev(NAME,d|s) is the x of a drain or source column and dev(NAME,bottom) where it ends,
# dev(NAME,g) the gate's x and dev(NAME,gy) its contact's y.

set made [dict create]

proc mos {name type w l x y {mirror 0}} {
    global dev made
    set key "$type $w $l"
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
        load comparator
    }
    if {$mirror} {
        getcell [dict get $made $key] child 0 0 parent [grid $x]um [grid $y]um h
    } else {
        getcell [dict get $made $key] child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $name
    set offset [expr {$l / 2.0 + 0.19}]
    set sign [expr {$mirror ? 1 : -1}]
    set dev($name,d) [expr {$x + $sign * $offset}]
    set dev($name,s) [expr {$x - $sign * $offset}]
    set dev($name,g) $x
    set dev($name,gy) [expr {$y + $w / 2.0 + 0.125}]
    set dev($name,bottom) [expr {$y - $w / 2.0 - 0.025}]
}

# Origin y of a device whose diffusion ends at top
proc ytop {top w} {
    return [expr {$top - $w / 2.0 + 0.095}]
}

# A source or drain column carried down to y: Via1 on a track there, or plain Metal1 onto a tap stripe
proc drop {name side y {tap 0}} {
    global dev
    set x $dev($name,$side)
    if {$tap} {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$dev($name,bottom) + 0.1}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$dev($name,bottom) + 0.1}]
        via1 $x $y
    }
}

# Gate contact carried up to a Metal2 track at y
proc gate {name y} {
    global dev
    set x $dev($name,g)
    rect m1 [expr {$x - 0.13}] [expr {$dev($name,gy) - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    via1 $x $y
}

# Substrate or well tie over a contact strip from (x1, y1) to (x2, y2), 0.16 um across
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $contact $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
}

# Cells

cellname create comparator
load comparator
box 0 0 0 0

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load comparator

# Standard cell row, VSS rail at y = 0

set x 4.48
foreach {name cell width} {
    xhold sg13g2_and2_1 2.40
    xholdb sg13g2_inv_1 1.44
    xsaclk1 sg13g2_nand2_2 2.88
    xsaclk2 sg13g2_inv_4 2.88
    xsaclk3 sg13g2_inv_16 9.12
    xsrq sg13g2_nor2_1 1.92
    xsrqb sg13g2_nor2_1 1.92
    xcmp sg13g2_nor2_1 1.92
    xcmpb sg13g2_nor2_1 1.92
} {
    getcell $cell child 0 0 parent [grid $x]um 0um
    identify $name
    set cellx($name) $x
    set x [expr {$x + $width}]
}
set rowend $x

# Point in the layout from a point of a cell; the offsets below are pin points of the kit cells
proc at {name dx} {
    global cellx
    return [expr {$cellx($name) + $dx}]
}

# Rows of transistors
# Diffusions end at a common top in each row, so the gates line up. Sources and drains
# reach Metal2 tracks below their row, gates reach tracks above it.

set ntop 13.2
set ptop 26.0
set qtop 51.7

# NMOS tracks for sources and drains, then gates
# saclkn runs between la and lb at the same length on both sides, so its edges kick them alike.
# holdg and holdgb take the saclkn and lb levels at the left end.
set sn 5.5
set gn(la) 14.0
set gn(saclkn) 14.6
set gn(lb) 15.2

# PMOS tracks for sources and drains, then gates; IBCMP shares the saclkn level
set sp 17.25
set gp(la) 26.8
set gp(saclkn) 27.4
set gp(lb) 28.0

# Pair tracks: pa and pb; hold, VSS shield and INP
set spa 30.45
set spb 31.05
set gq(hold) 52.6
set gq(shield) 53.2
set gq(INP) 53.8

# NMOS row: hold switch, StrongARM pull-downs and resets
mos xmhold sg13_lv_nmos 1 0.5 5.0 [ytop $ntop 1]
mos xmdummy sg13_lv_nmos 0.5 0.5 6.6 [ytop $ntop 0.5]
mos xmrla sg13_lv_nmos 1 0.3 12.8 [ytop $ntop 1]
mos xmsana sg13_lv_nmos 7 0.3 14.4 [ytop $ntop 7]
mos xmrda sg13_lv_nmos 1 0.3 16.0 [ytop $ntop 1]
mos xmrdb sg13_lv_nmos 1 0.3 20.8 [ytop $ntop 1] 1
mos xmsanb sg13_lv_nmos 7 0.3 22.4 [ytop $ntop 7] 1
mos xmrlb sg13_lv_nmos 1 0.3 24.0 [ytop $ntop 1] 1

# PMOS row: bias mirror, StrongARM tail, input pair and cross-coupled loads
mos xmbias sg13_lv_pmos 8 1 5.0 [ytop $ptop 8]
mos xmtail1 sg13_lv_pmos 8 1 7.4 [ytop $ptop 8]
mos xmtail2 sg13_lv_pmos 8 1 9.8 [ytop $ptop 8]
mos xmtail3 sg13_lv_pmos 8 1 12.2 [ytop $ptop 8]
mos xmsapa sg13_lv_pmos 7 0.3 14.4 [ytop $ptop 7]
mos xmsaa sg13_lv_pmos 8 0.3 16.0 [ytop $ptop 8]
mos xmsat1 sg13_lv_pmos 8 0.3 17.6 [ytop $ptop 8]
mos xmsat2 sg13_lv_pmos 8 0.3 19.2 [ytop $ptop 8] 1
mos xmsab sg13_lv_pmos 8 0.3 20.8 [ytop $ptop 8] 1
mos xmsapb sg13_lv_pmos 7 0.3 22.4 [ytop $ptop 7] 1

# Preamp pair in its own well on cs: dummy A B B A dummy, mirrored about x = 18.4
mos dummyl sg13_lv_pmos 20 0.5 14.4 [ytop $qtop 20]
mos xmina sg13_lv_pmos 20 0.5 16.0 [ytop $qtop 20]
mos xmipa sg13_lv_pmos 20 0.5 17.6 [ytop $qtop 20]
mos xmipb sg13_lv_pmos 20 0.5 19.2 [ytop $qtop 20] 1
mos xminb sg13_lv_pmos 20 0.5 20.8 [ytop $qtop 20] 1
mos dummyr sg13_lv_pmos 20 0.5 22.4 [ytop $qtop 20] 1

# Wells and ties

rect nwell 3.0 16.0 23.9 26.4
rect nwell 12.9 29.1 23.9 52.1
tie p 0.6 4.67 24.4 4.83
rect m1 0.5 4.6 24.5 4.9
tie n 3.4 16.42 23.4 16.58
rect m1 2.0 16.35 23.5 16.65

# The pair's tie runs up both sides, so no part of the pair is more than 20 um from it (LU.a)
tie n 13.3 29.62 23.5 29.78
tie n 13.22 29.62 13.38 51.6
tie n 23.42 29.62 23.58 51.6
rect m1 11.2 29.55 23.65 29.85

# Supplies
# VSS and VDD run up the left edge in Metal3 and reach each rail through Via1 and Via2.

rect m3 0.5 -0.22 1.5 57.0
rect m3 2.0 3.56 3.0 16.65
rect m1 0.5 -0.22 $cellx(xhold) 0.22
rect m1 2.0 3.56 $cellx(xhold) 4.0
foreach y {0 4.75} {
    rect m2 0.5 [expr {$y - 0.15}] 1.5 [expr {$y + 0.15}]
    foreach x {0.75 1.25} { via1 $x $y; via2 $x $y }
}
foreach y {3.78 16.5} {
    rect m2 2.0 [expr {$y - 0.15}] 3.0 [expr {$y + 0.15}]
    foreach x {2.25 2.75} { via1 $x $y; via2 $x $y }
}
foreach name {xmrla xmsana xmrda xmrdb xmsanb xmrlb} { drop $name s 4.75 1 }
foreach name {xmbias xmtail1 xmtail2 xmtail3 xmsat1 xmsat2} { drop $name s 16.5 1 }

# Standard cell inputs from the bottom edge

set yport -1.3
lane [at xhold 0.44] $yport 0.68
stack [at xhold 0.44] 0.68 x
lane [at xhold 0.975] $yport 1.65
stack [at xhold 0.975] 1.65 x
lane [at xsaclk1 1.92] $yport 2.0
stack [at xsaclk1 1.92] 2.0 x
track $yport [at xhold 0.975] [at xsaclk1 1.92]
via2 [at xhold 0.975] $yport
via2 [at xsaclk1 1.92] $yport
lane [at xsaclk1 0.96] $yport 1.6675
stack [at xsaclk1 0.96] 1.6675

# Hold gate drive
# holdg climbs clear of the hold switch and its dummy: every 0.1 fF from holdg to hold
# adds about 0.5 mV of clock feedthrough that the dummy does not take back.
set holdg 8.6
track 1.685 [at xhold 2.1575] $holdg
via1 [at xhold 2.1575] 1.685
via1 [at xholdb 0.4675] 1.685
lane $holdg 1.685 $gn(saclkn)
via2 $holdg 1.685
stack [at xholdb 0.97] 2.35 x
set holdgb [at xholdb 0.97]
lane $holdgb 2.35 $gn(lb)

# StrongARM clock chain
via1 [at xsaclk1 2.01] 2.94
track 2.94 [at xsaclk1 2.01] [at xsaclk2 1.18]
jog [at xsaclk2 1.18] 1.71 2.94
via1 [at xsaclk2 1.18] 1.71
track 1.6 [at xsaclk2 2.3925] [at xsaclk3 8.385]
via1 [at xsaclk2 2.3925] 1.6
via1 [at xsaclk3 8.385] 1.6
set saclkn [at xsaclk3 4.025]
stack $saclkn 2.8 x
lane $saclkn 2.8 $gp(saclkn)

# NOR latch and output
set q [at xsrq 1.41]
via1 $q 3.01
jog $q 3.01 3.35
track 3.35 $q [at xcmpb 1.4125]
jog [at xcmpb 1.4125] 1.685 3.35
via1 [at xcmpb 1.4125] 1.685
lane [at xsrqb 1.4125] 1.685 3.35
via2 [at xsrqb 1.4125] 3.35
stack [at xsrqb 1.4125] 1.685
via1 [at xsrqb 1.41] 2.45
track 2.45 [at xsrq 1.4125] [at xcmp 1.4125]
jog [at xsrq 1.4125] 1.685 2.45
jog [at xcmp 1.4125] 1.685 2.45
via1 [at xsrq 1.4125] 1.685
via1 [at xcmp 1.4125] 1.685
lane [at xcmp 1.02] $yport 0.9
stack [at xcmp 1.02] 0.9
foreach {name net} {xsrq la xsrqb lb xcmp la xcmpb lb} {
    lappend drops($net) [at $name 0.515]
    stack [at $name 0.515] 1.685
}

# Input and hold lanes up the left side, with a VSS shield between them
set inp 3.4
set shield 3.98
set hold $dev(xmhold,d)

# NMOS row wiring

# hold is linked just under the switch, so no long hold column runs beside holdg or holdgb
set holdlink 12.0
drop xmhold d $holdlink
drop xmdummy d $holdlink
drop xmdummy s $holdlink
track $holdlink $dev(xmhold,d) $dev(xmdummy,s)
drop xmhold s 6.1
track 6.1 $inp $dev(xmhold,s)
foreach name {xmrla xmsana xmsanb xmrlb} { drop $name d $sn }
track $sn $dev(xmrla,d) $dev(xmsana,d)
track $sn $dev(xmsanb,d) $dev(xmrlb,d)
stack $dev(xmrda,d) 12.5
stack $dev(xmrdb,d) 12.5

gate xmhold $gn(saclkn)
track $gn(saclkn) $dev(xmhold,g) $holdg
via2 $holdg $gn(saclkn)
gate xmdummy $gn(lb)
track $gn(lb) $dev(xmdummy,g) $holdgb
via2 $holdgb $gn(lb)
foreach name {xmrla xmrda xmrdb xmrlb} { gate $name $gn(saclkn) }
track $gn(saclkn) $dev(xmrla,g) $dev(xmrlb,g)
via2 $saclkn $gn(saclkn)
gate xmsana $gn(lb)
gate xmsanb $gn(la)
track $gn(lb) $dev(xmsana,d) [lindex $drops(lb) end]
track $gn(la) $dev(xmsana,d) [lindex $drops(la) end]
foreach x $drops(lb) { lane $x 1.685 $gn(lb); via2 $x $gn(lb) }
foreach x $drops(la) { lane $x 1.685 $gn(la); via2 $x $gn(la) }

# PMOS row wiring

foreach name {xmtail1 xmtail2 xmtail3} { drop $name d $sp }
track $sp $dev(xmtail1,d) $dev(xmtail3,d)
foreach {name side} {xmsapa s xmsaa d xmsaa s xmsat1 d xmsat2 d xmsab s xmsab d xmsapb s} { drop $name $side $sp }
track $sp $dev(xmsapa,s) $dev(xmsaa,d)
track $sp $dev(xmsaa,s) $dev(xmsab,s)
track $sp $dev(xmsab,d) $dev(xmsapb,s)
stack $dev(xmsapa,d) 20.0
stack $dev(xmsapb,d) 20.0

foreach name {xmbias xmtail1 xmtail2 xmtail3 xmsat1 xmsat2} { gate $name $gp(saclkn) }
track $gp(saclkn) $dev(xmbias,d) $dev(xmtail3,g)
via1 $dev(xmbias,d) 25.6
jog $dev(xmbias,d) 25.6 $gp(saclkn)
track $gp(saclkn) $dev(xmsat1,g) $dev(xmsat2,g)
via2 $saclkn $gp(saclkn)
gate xmsapa $gp(lb)
gate xmsapb $gp(la)
track $gp(lb) $dev(xmsapa,d) $dev(xmsapb,d)
track $gp(la) $dev(xmsapa,d) $dev(xmsapb,d)

# StrongARM nets between the rows
set la $dev(xmsana,d)
set lb $dev(xmsanb,d)
lane $la $sn $gp(la)
foreach y [list $sn $gn(la) 20.0 $gp(la)] { via2 $la $y }
lane $lb $sn $gp(lb)
foreach y [list $sn $gn(lb) 20.0 $gp(lb)] { via2 $lb $y }
lane $dev(xmrda,d) 12.5 $sp
via2 $dev(xmrda,d) $sp
lane $dev(xmrdb,d) 12.5 $sp
via2 $dev(xmrdb,d) $sp

# Tail current into the pair's well
set cs $dev(xmtail3,d)
via2 $cs $sp
lane $cs $sp 29.7
stack $cs 29.7

# Preamp pair
# Drains come down to pa and pb below the pair, every source and the dummies go to the cs tie.

set gate_a INP
set gate_b hold

foreach name {dummyl dummyr} {
    drop $name d 29.7 1
    drop $name s 29.7 1
    set x $dev($name,g)
    rect m1 [expr {$x - 0.57}] 51.5 [expr {$x + 0.57}] [expr {$dev($name,gy) + 0.08}]
}
foreach name {xmina xmipa xmipb xminb} { drop $name s 29.7 1 }

# Common-centroid cross wiring: A halves outside, B halves inside
drop xmina d $spa
drop xmipa d $spb
drop xmipb d $spb
drop xminb d $spa
gate xmina $gq($gate_a)
gate xmipa $gq($gate_b)
gate xmipb $gq($gate_b)
gate xminb $gq($gate_a)

set pa 33.0
set pb 34.2
track $spa $dev(xmina,d) $pa
track $spb $dev(xmipa,d) $pb
track $gq(hold) $hold $dev(xminb,g)
track $gq(shield) $shield $dev(xminb,g)
track $gq(INP) $inp $dev(xminb,g)

# Hold and input lanes on the left
lane $inp 6.1 $gq(INP)
via2 $inp 6.1
via2 $inp $gq(INP)
lane $shield 4.75 $gq(shield)
stack $shield 4.75 x
via2 $shield $gq(shield)
lane $hold $holdlink 90.0
via2 $hold $holdlink
via2 $hold $gq(hold)

# pa and pb down to the StrongARM input gates
foreach {name y} [list xmsaa $spa xmsab $spb] {
    set x $dev($name,g)
    gate $name 28.7
    stack $x 28.7 x
    lane $x 28.7 $y
    via2 $x $y
}

# Loads and kickback capacitors
# pa and pb climb the right edge to the capacitors' top plates and the load tops.

lane $pa $spa 96.63
via2 $pa $spa
lane $pb $spb 97.3
via2 $pb $spb

set rppd [magic::gencell_makecell sg13g2::rppd w 0.5 l 96 m 1 nx 1 bar 0 guard 0 vias 0]
load comparator
set ymid 48.35
set hints {}
set ra 35.8
set rb 37.3
foreach {name x} [list xrloada $ra xrloadb $rb] {
    getcell $rppd child 0 0 parent [grid $x]um [grid $ymid]um
    identify $name
    # Magic leaves EXTBlock out of its GDS, so it goes in as a mask hint over the pSD area
    lappend hints [expr {round(($x - 0.43) * 200)}] [expr {round(($ymid - 48.61) * 200)}] \
        [expr {round(($x + 0.43) * 200)}] [expr {round(($ymid + 48.61) * 200)}]
}
units internal
property MASKHINTS_EXTBLOCK [join $hints]
units microns
rect m1 $rowend -0.22 [expr {$rb + 0.43}] 0.22
set rtop [expr {$ymid + 48.28}]
foreach x [list $ra $rb] { rect m1 [expr {$x - 0.23}] [expr {$rtop - 0.16}] [expr {$x + 0.23}] [expr {$rtop + 0.16}] }
track $rtop $pa $ra
via2 $pa $rtop
via1 $ra $rtop
track 97.3 $pb $rb
via2 $pb 97.3
jog $rb $rtop 97.3
via1 $rb $rtop

set cmim [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5]
load comparator
# The hold capacitor sits apart, because a top plate beside it would couple pa or pb into hold
foreach {name x y} {xcpb 25.5 62.0 xcpa 25.5 76.0 xchold 12.0 90.0} {
    getcell $cmim child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# Top plates reach their lanes through TopMetal1 and a via stack on a Metal5 island
proc plate {xcap y xlane} {
    set inner [expr {$xlane < $xcap ? $xcap - 5.0 : $xcap + 5.0}]
    rect m6 [expr {min($inner, $xlane - 0.82)}] [expr {$y - 0.82}] [expr {max($inner, $xlane + 0.82)}] [expr {$y + 0.82}]
    rect m5 [expr {$xlane - 0.5}] [expr {$y - 0.5}] [expr {$xlane + 0.5}] [expr {$y + 0.5}]
    rect m4 [expr {$xlane - 0.25}] [expr {$y - 0.25}] [expr {$xlane + 0.25}] [expr {$y + 0.25}]
    cut via5 $xlane $y 0.31
    cut via4 $xlane $y 0.1
    cut via3 $xlane $y 0.1
}
plate 25.5 62.0 $pb
plate 25.5 76.0 $pa
plate 12.0 90.0 $hold

# Bottom plates joined in Metal5 and taken to the VSS edge
rect m5 20.0 68.0 22.0 70.0
rect m5 17.5 82.0 20.0 84.0
rect m5 0.5 56.0 20.0 57.0
rect m4 0.75 56.25 1.25 56.75
cut via4 1.0 56.5 0.1
cut via3 1.0 56.5 0.1

# Ports and probed nets

tag VDD m3 2.5 10.0 1
tag VSS m3 1.0 30.0 1
tag IBCMP m2 6.0 $gp(saclkn) 1
tag INP m3 $inp 40.0 1
tag PHR m3 [at xhold 0.44] $yport 1
tag PHRB m3 [at xsaclk1 0.96] $yport 1
tag STB m3 [at xhold 0.975] $yport 1
tag CMP m3 [at xcmp 1.02] $yport 1
tag hold m3 $hold 58.0
tag pa m3 $pa 50.0
tag pb m3 $pb 45.0
tag la m2 20.0 $gn(la)
tag lb m2 20.0 $gn(lb)

select top cell
gds write $out/comparator.gds
puts "wrote $out/comparator.gds"
quit -noprompt
