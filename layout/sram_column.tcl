# BIT CELL SIZES (um)
set pu_w 0.42  ;# MPUL MPUR pfet_01v8
set pu_l 0.25
set pd_w 1.0   ;# MPDL MPDR nfet_01v8
set pd_l 0.25
set ax_w 0.42  ;# MAL MAR nfet_01v8_lvt
set ax_l 0.7
set rd_w 1.0   ;# MAB nfet_01v8_lvt
set rd_l 0.35
set ft_w 2.0   ;# MNB nfet_01v8_lvt, L as MAB

# PERIPHERY SIZES
# As in xschem/sram_precharge_write.sch and xschem/sram_sense.sch: model W L drain gate source
set devices {
    MPREW    {pfet_01v8_lvt 1.5  0.35 WBL   PCH_N  VDDA}
    MPREWB   {pfet_01v8_lvt 1.5  0.35 WBLB  PCH_N  VDDA}
    MHOLDW   {pfet_01v8_lvt 0.42 0.35 WBL   PCH_EN VDDA}
    MHOLDWB  {pfet_01v8_lvt 0.42 0.35 WBLB  PCH_EN VDDA}
    MPRER    {pfet_01v8_lvt 1.5  0.35 RBL   PCH_N  VDDP}
    MPLATI   {pfet_01v8_lvt 0.42 0.35 LATDB LATD   VDDP}
    MNLATI   {nfet_01v8_lvt 1.5  0.5  LATDB LATD   VSS}
    MPDIN1   {pfet_01v8_lvt 2.0  0.35 pdin  D      VDDP}
    MPDIN2   {pfet_01v8_lvt 2.0  0.5  DB    LATDB  pdin}
    MNDIN2   {nfet_01v8_lvt 1.5  0.5  DB    LATD   ndin}
    MNDIN1   {nfet_01v8_lvt 1.5  0.5  ndin  D      VSS}
    MPDL     {pfet_01v8_lvt 1.0  0.35 DL    DB     VDDP}
    MNDL     {nfet_01v8_lvt 0.65 0.5  DL    DB     VSS}
    MPDN     {pfet_01v8_lvt 1.0  0.35 DN    DL     VDDP}
    MNDN     {nfet_01v8_lvt 0.65 0.5  DN    DL     VSS}
    MPDFB1   {pfet_01v8_lvt 0.42 1.0  pdfb  DL     VDDP}
    MPDFB2   {pfet_01v8_lvt 0.42 0.35 DB    LATD   pdfb}
    MNDFB2   {nfet_01v8_lvt 0.42 0.5  DB    LATDB  ndfb}
    MNDFB1   {nfet_01v8_lvt 0.42 0.5  ndfb  DL     VSS}
    MWD      {nfet_01v8_lvt 5.0  0.5  WBL   DN     nfoot}
    MWDB     {nfet_01v8_lvt 5.0  0.5  WBLB  DL     nfoot}
    MWE      {nfet_01v8_lvt 8.0  0.5  nfoot WDE    VSS}
    MWU      {pfet_01v8_lvt 2.0  0.35 WBL   DN     VDDA}
    MWUB     {pfet_01v8_lvt 2.0  0.35 WBLB  DL     VDDA}
    MSP      {pfet_01v8_lvt 3.2  0.35 SO    RBL    VDDP}
    MSN      {nfet_01v8_lvt 2.8  0.5  SO    RBL    VSS}
    MKEEP1   {pfet_01v8     0.42 0.45 RBL   SO     VDDP}
    MPSCI    {pfet_01v8_lvt 0.42 0.35 SCLKB SCLK   VDDP}
    MNSCI    {nfet_01v8_lvt 0.42 0.5  SCLKB SCLK   VSS}
    MPLIN1   {pfet_01v8_lvt 2.5  0.35 plin  SO     VDDP}
    MPLIN2   {pfet_01v8_lvt 2.5  0.35 QB    SCLKB  plin}
    MNLIN2   {nfet_01v8_lvt 2.5  0.5  QB    SO     nlin}
    MNLIN1   {nfet_01v8_lvt 2.5  0.5  nlin  SCLK   VSS}
    MPQL     {pfet_01v8_lvt 0.42 0.35 QL    QB     VDDP}
    MNQL     {nfet_01v8_lvt 0.42 0.5  QL    QB     VSS}
    MPLFB1   {pfet_01v8_lvt 0.42 0.35 plfb  QL     VDDP}
    MPLFB2   {pfet_01v8_lvt 0.42 0.35 QB    SCLK   plfb}
    MNLFB2   {nfet_01v8_lvt 0.42 0.5  QB    SCLKB  nlfb}
    MNLFB1   {nfet_01v8_lvt 0.42 0.5  nlfb  QL     VSS}
    MPBUF    {pfet_01v8_lvt 3.0  0.35 Q     QB     VDDP}
    MNBUF    {nfet_01v8_lvt 1.0  0.5  Q     QB     VSS}
    MCLAMP   {nfet_01v8_lvt 0.84 0.5  Q     HDR_N  VSS}
}
set finger_max 2.5  ;# wider devices are drawn as parallel fingers

# PERIPHERY PLACEMENT
# Rows from the array down, each a list of well groups: well, its net, devices. The sense and the read
# precharge come first, so that RBL stays short.
set periphery_rows {
    {{nwell VDDP MPRER MSP}}
    {{nwell VDDP MKEEP1} {pwell VSS MSN}}
    {{pwell VSS MNSCI MNLIN1+MNLIN2}}
    {{nwell VDDP MPLIN1+MPLIN2 MPSCI}}
    {{pwell VSS MNLFB2+MNLFB1+MNQL MNBUF}}
    {{nwell VDDP MPLFB2+MPLFB1+MPQL MPBUF}}
    {{pwell VSS MCLAMP}}
    {{nwell VDDA MPREW+MPREWB MHOLDW+MHOLDWB}}
    {{nwell VDDA MWU MWUB}}
    {{pwell VSS MWD MWDB}}
    {{pwell VSS MWE}}
    {{pwell VSS MNDFB1+MNDFB2 MNDN+MNDL}}
    {{pwell VSS MNLATI MNDIN1+MNDIN2}}
    {{nwell VDDP MPDFB1+MPDFB2 MPDN+MPDL}}
    {{nwell VDDP MPLATI MPDIN1 MPDIN2}}
}

# Nets that join rows run down in metal3 at these x; nets of the sense and of the write logic share
# x where they never meet.
set spines {
    WBL 0.35 PCH_N 1.01 SO 1.67 nfoot 1.67 QB 2.33 DN 2.33 Q 2.99 DL 2.99 QL 3.65 DB 3.65
    SCLKB 4.31 LATDB 4.31 WBLB 4.97 SCLK 5.63 D 5.63 RBL 6.29 LATD 6.29
}
set rails {VSS 6.39 VDDP 6.775 VDDA 7.16}  ;# supplies in metal1 at the right edge

set out build/layout
file mkdir $out
set rows 16

# DRAWING HELPERS
proc f {v} { return [format %.3fum $v] }

# Rectangle, mirrored about x = $::axis while $::flip is set
set flip 0
proc rect {layer x1 y1 x2 y2} {
    if {$::flip} {
        lassign [list [expr {2 * $::axis - $x2}] [expr {2 * $::axis - $x1}]] x1 x2
    }
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# Rectangle of half sizes dx and dy about (x, y), by default a 0.17 um contact
proc at {layer x y {dx 0.085} {dy 0.085}} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc vline {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc via1 {x y} {
    at m1 $x $y 0.13 0.16
    at m2 $x $y 0.16 0.13
    at via1 $x $y 0.13 0.13
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell x y {orient ""}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [f $x] [f $y]
}

# BIT CELL GEOMETRY
# Rows: y = 0 is the edge that a row pair shares (VSS, VDDA, VGND), cell_h the bitline edge.
set g1b 0.14                                                 ;# inverter gates and MNB
set pcy [expr {$g1b + 0.205}]                                ;# cross-coupling contacts
set qy [expr {max($pcy + 0.34, $g1b + max($pd_l, $pu_l) + 0.14)}]
set ptop [expr {$qy + 0.125}]                                ;# top of the pull-ups
set g2b [expr {max($qy + 0.14, $g1b + max($pd_l, $pu_l) + 0.415, $ptop + 0.075)}]
set cell_h [expr {$g2b + max($ax_l, $rd_l) + 0.14}]
set wwl_y [expr {$ptop + 0.32}]
set rwl_y [expr {$wwl_y / 2}]
set ybot -0.125
set ytop [expr {$cell_h + 0.125}]
set mbot -0.165
set mtop [expr {$cell_h + 0.165}]

# Columns: pull-down and access diffusion, pull-up, gate contact, then the mirrored half and the read stack
set a 0.24
set p1 [expr {$a + $pd_w + 0.52}]
set pcx [expr {$p1 + $pu_w + 0.32}]
set axis [expr {$pcx + 0.27}]
set vss_x [expr {$a + $pd_w - 0.145}]
set bl_x [expr {$a + $ax_w / 2}]
set pc_x [expr {$p1 + $pu_w / 2}]
set vdda_x [expr {2 * $axis - $pc_x}]
set wblb_x [expr {2 * $axis - $bl_x}]
set vssr_x [expr {2 * $axis - $vss_x}]
# The read stack's lvtn keeps 0.38 um from MAR's: nearer, Magic bridges the two lvtn areas and the
# bridge comes within 0.18 um of MPDR's gate (lvtn.3a).
set r [expr {2 * $axis - $a + 0.74}]
set rbl_x [expr {$r + 0.185}]
set vgnd_x [expr {$r + $rd_w - 0.185}]
set rwl_x [expr {$r + $rd_w + 0.275}]
set cell_w [expr {ceil(max($rwl_x + 0.27, $r + $ft_w + 0.23) * 100) / 100.0}]

# One half of the cross-coupled pair with its write access device
proc half {} {
    global a pd_w pd_l pu_w pu_l ax_w ax_l g1b g2b qy ptop pcx pcy p1 ybot ytop
    global vss_x bl_x pc_x cell_h mbot mtop
    set jog [expr {$g1b + $pd_l + 0.25}]
    rect ndiff $a $ybot [expr {$a + $pd_w}] $jog
    rect ndiff $a $jog [expr {$a + $ax_w}] $ytop
    rect pdiff $p1 $ybot [expr {$p1 + $pu_w}] $ptop
    rect poly [expr {$a - 0.13}] $g1b [expr {$a + $pd_w + 0.13}] [expr {$g1b + $pd_l}]
    rect poly [expr {$p1 - 0.13}] $g1b [expr {$p1 + $pu_w + 0.13}] [expr {$g1b + $pu_l}]
    rect poly [expr {$a + $pd_w}] $g1b [expr {$pcx + 0.165}] [expr {$g1b + 0.15}]
    rect poly [expr {min($pcx - 0.165, $p1 + $pu_w + 0.13)}] [expr {$pcy - 0.135}] \
        [expr {$pcx + 0.165}] [expr {$pcy + 0.135}]
    rect poly [expr {$a - 0.13}] $g2b [expr {$a + $ax_w + 0.13}] [expr {$g2b + $ax_l}]
    rect nfetlvt $a $g2b [expr {$a + $ax_w}] [expr {$g2b + $ax_l}]
    at pc $pcx $pcy
    at li $pcx $pcy 0.165
    foreach {x y type} [list $vss_x 0 ndc $bl_x $qy ndc $bl_x $cell_h ndc $pc_x 0 pdc $pc_x $qy pdc] {
        at $type $x $y
    }
    at li $vss_x 0 0.085 0.165
    at li $bl_x $cell_h 0.085 0.165
    rect li [expr {$bl_x - 0.165}] [expr {$qy - 0.085}] [expr {$pc_x + 0.165}] [expr {$qy + 0.085}]
    at mcon $vss_x 0
    at mcon $bl_x $cell_h
    vline $vss_x $mbot $mtop
    vline $bl_x $mbot $mtop
}

# BIT CELL
load sram_bitcell_core
half
set flip 1
half
set flip 0
rect nwell [expr {$p1 - 0.18}] [expr {$ybot - 0.3}] [expr {2 * $axis - $p1 + 0.18}] [expr {$ytop + 0.3}]

# write word line, contacted between the pull-ups
rect poly [expr {$a + $ax_w}] $g2b [expr {2 * $axis - $a - $ax_w}] [expr {$g2b + 0.15}]
at poly $axis $wwl_y 0.165 0.135
at pc $axis $wwl_y
at li $axis $wwl_y 0.165
at mcon $axis $wwl_y
via1 $axis $wwl_y

# cross coupling: QB in li, Q in metal1
set qb_pc [expr {2 * $axis - $pcx}]
rect li [expr {$pcx - 0.085}] [expr {$pcy - 0.085}] [expr {$pcx + 0.085}] [expr {$qy + 0.085}]
rect li [expr {$pcx - 0.085}] [expr {$qy - 0.085}] [expr {$wblb_x + 0.165}] [expr {$qy + 0.085}]
at mcon $qb_pc $pcy
at mcon $pc_x $qy
rect m1 [expr {$pc_x - 0.115}] [expr {$pcy - 0.145}] [expr {$qb_pc + 0.115}] [expr {$pcy + 0.145}]
rect m1 [expr {$pc_x - 0.115}] [expr {$pcy - 0.145}] [expr {$pc_x + 0.115}] [expr {$qy + 0.145}]

# VDDA: both pull-up sources in li, one metal1 line
rect li [expr {$pc_x - 0.165}] -0.085 [expr {$vdda_x + 0.165}] 0.085
at mcon $vdda_x 0
vline $vdda_x $mbot $mtop

# read stack, its gate Q on the right inverter's poly
set rjog [expr {$g1b + $rd_l + 0.25}]
rect ndiff $r $ybot [expr {$r + $ft_w}] $rjog
rect ndiff $r $rjog [expr {$r + $rd_w}] $ytop
rect poly [expr {2 * $axis - $a - 0.13}] $g1b [expr {$r - 0.13}] [expr {$g1b + 0.15}]
rect poly [expr {$r - 0.13}] $g1b [expr {$r + $ft_w + 0.13}] [expr {$g1b + $rd_l}]
rect nfetlvt $r $g1b [expr {$r + $ft_w}] [expr {$g1b + $rd_l}]
# The read access gate sits at the bitline contact, as close as the write access gate, so that the
# RBL junction of each cell is 0.14 um long and not the 0.49 um that a gate at g2b leaves.
set g3b [expr {$cell_h - 0.14 - $rd_l}]
rect poly [expr {$r - 0.13}] $g3b [expr {$rwl_x + 0.165}] [expr {$g3b + $rd_l}]
rect nfetlvt $r $g3b [expr {$r + $rd_w}] [expr {$g3b + $rd_l}]
set rwl_pc [expr {$g3b + $rd_l / 2}]
at pc $rwl_x $rwl_pc
at li $rwl_x $rwl_pc 0.165
at mcon $rwl_x $rwl_pc
rect m1 [expr {$rwl_x - 0.13}] [expr {$rwl_y - 0.16}] [expr {$rwl_x + 0.13}] [expr {$rwl_pc + 0.145}]
via1 $rwl_x $rwl_y
foreach {x y} [list $rbl_x $cell_h $vgnd_x 0] {
    at ndc $x $y
    at li $x $y 0.085 0.165
    at mcon $x $y
}
vline $rbl_x $mbot $mtop
via1 $vgnd_x 0

# row lines on metal2
foreach y [list 0 $rwl_y $wwl_y] {
    rect m2 0 [expr {$y - 0.1}] $cell_w [expr {$y + 0.1}]
}

# TAP ROW
# Substrate taps either side of the n-well and an n-well tap; metal2 joins the two VSS lines.
set tap_h 1.2
set tap_y 0.6
load sram_tap
rect psd $a [expr {$tap_y - 0.205}] [expr {$a + $pd_w}] [expr {$tap_y + 0.205}]
rect nsd $p1 [expr {$tap_y - 0.205}] [expr {2 * $axis - $p1}] [expr {$tap_y + 0.205}]
rect psd [expr {2 * $axis - $a - $pd_w}] [expr {$tap_y - 0.205}] [expr {$r + $rd_w}] [expr {$tap_y + 0.205}]
rect nwell [expr {$p1 - 0.18}] -0.2 [expr {2 * $axis - $p1 + 0.18}] $tap_h
foreach {x type} [list $vss_x psc $vdda_x nsc $vssr_x psc [expr {$r + 0.5}] psc] {
    at $type $x $tap_y
    at li $x $tap_y 0.165
}
rect li $vssr_x [expr {$tap_y - 0.085}] [expr {$r + 0.5}] [expr {$tap_y + 0.085}]
foreach x [list $vss_x $vdda_x $vssr_x] {
    at mcon $x $tap_y
}
foreach x [list $bl_x $vss_x $vdda_x $vssr_x $wblb_x $rbl_x] {
    vline $x -0.2 $tap_h
}
rect m2 [expr {$vss_x - 0.16}] [expr {$tap_y - 0.13}] [expr {$vssr_x + 0.16}] [expr {$tap_y + 0.13}]
via1 $vss_x $tap_y
via1 $vssr_x $tap_y

# LONE BIT CELL WITH ITS TAPS
load sram_bitcell
place sram_bitcell_core 0 0
place sram_tap 0 $cell_h
foreach {name x} [list WBL $bl_x WBLB $wblb_x RBL $rbl_x VDDA $vdda_x VSS $vss_x] {
    pin $name m1 [expr {$x - 0.115}] $ybot [expr {$x + 0.115}] [expr {$ybot + 0.3}]
}
foreach {name y} [list WWL $wwl_y RWL $rwl_y VGND 0] {
    pin $name m2 0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
}
gds write $out/sram_bitcell.gds

# ARRAY
# Cell 2k is flipped under cell 2k+1 so that the pair shares VGND k; pairs meet at their bitline contacts.
load sram_array
place sram_tap 0 0 v
for {set i 0} {$i < $rows} {incr i} {
    set y [expr {(2 * ($i / 2) + 1) * $cell_h}]
    place sram_bitcell_core 0 $y [expr {$i % 2 ? "" : "v"}]
}
place sram_tap 0 [expr {$rows * $cell_h}]

proc row_pins {} {
    global rows cell_h wwl_y rwl_y
    for {set i 0} {$i < $rows} {incr i} {
        set pair [expr {$i / 2}]
        set y [expr {(2 * $pair + 1) * $cell_h}]
        set sign [expr {$i % 2 ? 1 : -1}]
        foreach {name dy} [list WWL$i $wwl_y RWL$i $rwl_y] {
            set yl [expr {$y + $sign * $dy}]
            pin $name m2 0 [expr {$yl - 0.1}] 0.3 [expr {$yl + 0.1}]
        }
        if {$i % 2} {
            pin VGND$pair m2 0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
        }
    }
}

load sram_array16
place sram_array 0 0
row_pins
foreach {name x} [list WBL $bl_x WBLB $wblb_x RBL $rbl_x VDDA $vdda_x VSS $vss_x] {
    pin $name m1 [expr {$x - 0.115}] [expr {-$tap_h}] [expr {$x + 0.115}] [expr {0.3 - $tap_h}]
}
gds write $out/sram_array16.gds

# PERIPHERY DRAWING
# Devices stand in rows with their gates contacted above the diffusion. Each source, drain and gate
# rises in metal1 to its net's metal2 track in the channel above the row.
proc terminal {net x y} {
    lappend ::terminals [list $net $x $y]
}

# One diffusion from x: a device's fingers, or devices of one width in series or sharing a source
# (joined by "+" in the rows); each keeps its own length. A node that only two neighbouring devices
# use gets no contact, and their gates sit at poly spacing. Parts are name model W L drain gate source.
proc chain {parts x} {
    lassign [lindex $parts 0] - model w
    switch $model {
        nfet_01v8     { lassign {ndiff nfet ndc} diff fet cont }
        nfet_01v8_lvt { lassign {ndiff nfetlvt ndc} diff fet cont }
        pfet_01v8     { lassign {pdiff pfet pdc} diff fet cont }
        pfet_01v8_lvt { lassign {pdiff pfetlvt pdc} diff fet cont }
    }

    # column nets left to right, each part turned to share a column with the next
    lassign [lindex $parts 0] - - - - d0 - s0
    lassign [lindex $parts 1] - - - - d1 - s1
    set cols [list [expr {$d0 in [list $d1 $s1] || [llength $parts] == 1 ? $s0 : $d0}]]
    set names {}
    set gates {}
    set lengths {}
    foreach part $parts {
        lassign $part name - - l drain gate source
        lappend cols [expr {[lindex $cols end] eq $drain ? $source : $drain}]
        lappend names $name
        lappend gates $gate
        lappend lengths $l
    }

    set count [expr {max(1, int(($w - 0.25) / 0.34 + 1e-6) + 1)}]
    set ylow [expr {$w / 2 - ($count - 1) * 0.17}]
    set yhigh [expr {$w / 2 + ($count - 1) * 0.17}]
    set gy [expr {$w + 0.32}]
    set cx [expr {$x + 0.145}]
    for {set i 0} {$i < [llength $cols]} {incr i} {
        set net [lindex $cols $i]
        set l [lindex $lengths $i]
        set users 0
        dict for {name dev} $::devices {
            if {$net in [list [lindex $dev 3] [lindex $dev 5]]} { incr users }
        }
        if {$i > 0 && $i < [llength $gates] && [lindex $names [expr {$i - 1}]] ne [lindex $names $i]
                && $users == 2 && [string is lower $net]} {
            set gx [expr {$gx + $lp / 2 + 0.21 + $l / 2}]
        } else {
            if {$i > 0} { set cx [expr {$gx + $lp / 2 + 0.25}] }
            for {set k 0} {$k < $count} {incr k} {
                at $cont $cx [expr {$ylow + 0.34 * $k}]
            }
            rect li [expr {$cx - 0.085}] [expr {$ylow - 0.165}] [expr {$cx + 0.085}] [expr {$yhigh + 0.165}]
            at mcon $cx $yhigh
            terminal $net $cx [expr {$yhigh - 0.145}]
            if {$i == [llength $gates]} break
            set gx [expr {$cx + 0.25 + $l / 2}]
        }
        rect poly [expr {$gx - $l / 2}] -0.13 [expr {$gx + $l / 2}] $gy
        at poly $gx $gy [expr {max($l, 0.27) / 2}] 0.165
        rect $fet [expr {$gx - $l / 2}] 0 [expr {$gx + $l / 2}] $w
        at pc $gx $gy
        at li $gx $gy 0.085 0.165
        at mcon $gx $gy
        terminal [lindex $gates $i] $gx [expr {$gy - 0.145}]
        set lp $l
    }
    rect $diff $x 0 [expr {$cx + 0.145}] $w
    return [expr {$cx + 0.145}]
}

proc well_tap {type net x} {
    rect $type $x 0 [expr {$x + 0.41}] 0.42
    set cx [expr {$x + 0.205}]
    at [expr {$type eq "psd" ? "psc" : "nsc"}] $cx 0.21
    at li $cx 0.21 0.085 0.165
    at mcon $cx 0.21
    terminal $net $cx 0.065
    return [expr {$x + 0.41}]
}

# One row of well groups from x; returns the top of the row
proc device_row {groups x} {
    set top 0
    set last ""
    foreach group $groups {
        set names [lassign $group well net]
        if {$last eq "nwell"} {
            set x [expr {$x + ($well eq "nwell" ? 1.27 : 0.34)}]
        } elseif {$last eq "pwell"} {
            set x [expr {$x + 0.34}]
        }
        set start $x
        set wmax 0.42
        if {$well eq "nwell"} {
            set x [expr {[well_tap nsd $net [expr {$x + 0.18}]] + 0.34}]
        } else {
            set x [expr {[well_tap psd $net $x] + 0.34}]
        }
        foreach name $names {
            set parts {}
            foreach part [split $name +] {
                lassign [dict get $::devices $part] model w l drain gate source
                set nf [expr {int(ceil($w / $::finger_max - 1e-6))}]
                for {set j 0} {$j < $nf} {incr j} {
                    lappend parts [list $part $model [expr {$w / $nf}] $l $drain $gate $source]
                }
            }
            # keep the one standard-threshold device clear of the lvt implant
            if {$model eq "pfet_01v8"} { set x [expr {$x + 0.5}] }
            set x [expr {[chain $parts $x] + 0.34}]
            set wmax [expr {max($wmax, $w / $nf)}]
        }
        set x [expr {$x - 0.34}]
        if {$well eq "nwell"} {
            set x [expr {$x + 0.18}]
            rect nwell $start -0.25 $x [expr {$wmax + 0.25}]
        }
        set top [expr {max($top, $wmax + 0.485)}]
        set last $well
    }
    return $top
}

proc via2 {x y} {
    at m2 $x $y 0.185 0.14
    at via2 $x $y 0.14 0.14
    at m3 $x $y 0.165 0.165
}

# A track for every net of the row, stacked from y in the order the nets first appear. A track
# reaches its net's metal3 spine or metal1 rail; returns each net with its height.
proc channel {y} {
    set order {}
    foreach t $::terminals {
        set net [lindex $t 0]
        if {$net ni $order} { lappend order $net }
    }
    set tracks {}
    foreach net $order {
        set xs {}
        foreach t $::terminals {
            lassign $t tnet tx ty
            if {$tnet ne $net} continue
            lappend xs $tx
            vline $tx [expr {min($ty, $y - 0.16)}] [expr {max($ty, $y + 0.16)}]
            via1 $tx $y
        }
        if {[dict exists $::spines $net]} {
            set sx [dict get $::spines $net]
            lappend xs $sx
            via2 $sx $y
        } elseif {[dict exists $::rails $net]} {
            set sx [dict get $::rails $net]
            lappend xs $sx
            via1 $sx $y
        }
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
        lappend tracks $net [list $y [lindex $xs 0]]
        set y [expr {$y + 0.42}]
    }
    return [list $y $tracks]
}

# COLUMN
# Under the array the bitlines step over to their spines and the supplies to their rails.
load sram_column
place sram_array 0 0
set y [expr {-$tap_h - 0.3}]
foreach {net x} [list WBL $bl_x WBLB $wblb_x RBL $rbl_x] {
    set sx [dict get $spines $net]
    vline $x [expr {$y - 0.16}] [expr {-$tap_h + 0.2}]
    via1 $x $y
    rect m2 [expr {min($x, $sx) - 0.185}] [expr {$y - 0.59}] [expr {max($x, $sx) + 0.185}] [expr {$y + 0.13}]
    via2 $sx [expr {$y - 0.45}]
    set top($net) [expr {$y - 0.45}]
}
foreach {net x} [list VSS $vssr_x VDDA $vdda_x] {
    set y [expr {$y - 0.9}]
    set rx [dict get $rails $net]
    vline $x [expr {$y - 0.16}] [expr {-$tap_h + 0.2}]
    via1 $x $y
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$rx + 0.16}] [expr {$y + 0.13}]
    via1 $rx $y
    set top($net) [expr {$y + 0.16}]
}
set y [expr {$y - 0.6}]

# rows, each with its channel above it
set index 0
foreach groups $periphery_rows {
    load sram_periphery_row$index
    set terminals {}
    lassign [channel [expr {[device_row $groups 0.25] + 0.4}]] row_top tracks
    load sram_column
    set row_y [expr {$y - $row_top}]
    place sram_periphery_row$index 0 $row_y
    foreach {net track} $tracks {
        lassign $track track x
        set track [expr {$row_y + $track}]
        if {![info exists top($net)]} { set top($net) $track }
        set bottom($net) $track
        if {![info exists port($net)]} { set port($net) [list $x $track] }
    }
    set y [expr {$row_y - 0.45}]
    incr index
}

foreach {net x} $spines {
    if {![info exists top($net)] || $top($net) == $bottom($net)} continue
    rect m3 [expr {$x - 0.15}] [expr {$bottom($net) - 0.165}] [expr {$x + 0.15}] [expr {$top($net) + 0.165}]
}
foreach {net x} $rails {
    vline $x [expr {$bottom($net) - 0.16}] [expr {$top($net) + 0.16}]
}

# PORTS
row_pins
foreach net {D LATD PCH_N WDE PCH_EN SCLK HDR_N Q} {
    lassign $port($net) px py
    pin $net m2 [expr {$px - 0.16}] [expr {$py - 0.13}] [expr {$px + 0.16}] [expr {$py + 0.13}]
}
foreach {net x} $rails {
    pin $net m1 [expr {$x - 0.115}] [expr {$bottom($net) - 0.16}] [expr {$x + 0.115}] [expr {$bottom($net) + 0.16}]
}
gds write $out/sram_column.gds

puts [format "bit cell %.3f x %.3f um, column %.3f x %.3f um" $cell_w $cell_h $cell_w \
    [expr {$rows * $cell_h + $tap_h - $y - 0.2}]]
quit -noprompt
