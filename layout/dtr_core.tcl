# SIZES
set unit_w 1;  set unit_l 2              ;# tail, tail diode and trim cells
set pair_w 15; set pair_l 1; set pair_m 8 ;# input pair, units of two fingers a row
set load_w 17.5; set load_l 4; set load_m 16
set rmir_w 20; set rmir_l 1              ;# replica mirror, xsd and xso
set sd_m 5;    set so_m 12
set sense_w 14; set sense_l 0.5
set rf_l 175                             ;# xhigh_po, 0.35 um wide
set cf_w 25;   set cf_l 10               ;# MIM, um

# UNIT ARRAY
# Units by drain net. The array is rows x columns fingers in devices of two, but for its middle
# row, which has three lone fingers at the centre and a dummy at each end.
set cells {tail 160 ntail 160 n5 32 n4 16 n3 8 n2 4 n1 2 n0 1}
set rows 13; set columns 30

# WIRING RULES
set spacing 0.2                          ;# between m2 tracks
set heights {vss 0.6 vdd 0.6}            ;# row tracks, 0.38 unless listed
set widths {vss 1.6 vdd 1.6}             ;# m3 trunks, 0.4 unless listed
set order {vss vdd gate dref tail ntail n5 n4 n3 n2 n1 n0 fb vref psense pb0 enb_a enb_r en ibias vout sg
    c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b}  ;# tracks outward from the devices, trunks left to right
set drops {}                                 ;# {net x y} where a trunk is met

drc off
load dtr_core_drawn

# HELPERS
proc um {value} { format %.3fum [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {level x y w h} {
    box values [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
    if {$level eq "mcon"} { sky130::mcon_draw } else { sky130::via${level}_draw }
}

proc lookup {table net default} { expr {[dict exists $table $net] ? [dict get $table $net] : $default} }

proc ordered {nets} {
    set known [lmap net $::order { if {$net ni $nets} continue; set net }]
    concat $known [lsort -unique [lmap net $nets { if {$net in $::order} continue; set net }]]
}

# A stack of vias from a layer up to m3, where a trunk of the net starts, or along m2 to a trunk at tx
proc drop {net x y from {tx ""}} {
    set tw [lookup $::widths $net 0.4]
    if {$from eq "li"} { via mcon $x $y 0.17 0.17 }
    if {$from in {li m1}} { via 1 $x $y 0.26 0.26; rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    if {$tx ne ""} {
        rect m2 $x [expr {$y - 0.2}] $tx [expr {$y + 0.2}]
        set x $tx
    }
    if {$from in {li m1 m2}} { via 2 $x $y [expr {$tw - 0.1}] 0.3 }
    if {$from eq "m4"} { via 3 $x $y [expr {max(0.32, $tw - 0.1)}] 0.32 }
    lappend ::drops [list $net $x $y]
}

# One kit device in a cell of its own, drawn about its origin
proc device {kind w l nf} {
    set name [string map {. p} "dtr_core_${kind}_${w}_${l}_$nf"]
    if {[cellname list exists $name] eq 0} {
        load $name
        box values 0 0 0 0
        set parameters [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults]
        dict set parameters w $w
        dict set parameters l $l
        dict set parameters nf $nf
        dict set parameters guard 0
        dict set parameters topc 0
        sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $parameters
        load dtr_core_drawn
    }
    return $name
}

# A row of devices: gate tracks below, a tap and the drain and source tracks above, each track
# running left to its net's trunk. A unit is {w l {{gate drain} ...} source ?slot?}. Options:
# reserve, nets whose drain and source tracks are kept in every row, and strap, a gate net joined
# along the row in m1 in place of a gate channel, where dummies tie their gates to their sources.
proc row {kind x ybot units supply trunks options} {
    # The generator centres the device's outline, so the channel sits above the origin by offset.
    lassign [expr {$kind eq "pfet" ? {0.32 0.18} : {0.275 0.155}}] gpc offset
    set strap [lookup $options strap ""]
    set wmax 0
    set gates {}
    set sds [concat [lookup $options reserve {}] $supply]
    foreach unit $units {
        lassign $unit w l fingers source
        set wmax [expr {max($wmax, $w)}]
        foreach finger $fingers { lappend gates [lindex $finger 0]; lappend sds [lindex $finger 1] }
        lappend sds $source
    }
    set gates [expr {$strap eq "" ? [ordered $gates] : {}}]
    set sds [ordered $sds]

    # gate channel
    set y $ybot
    foreach net [lreverse $gates] {
        set h [lookup $::heights $net 0.38]
        set below($net) [expr {$y + $h / 2.0}]
        set y [expr {$y + $h + $::spacing}]
    }
    set ylow [expr {$y + 0.5}]
    set y0 [expr {$strap eq "" ? $ylow + 0.505 + 0.165 + $gpc + $wmax / 2.0 : $ybot + 0.115 + $gpc + $wmax / 2.0}]

    # devices
    set x1 $x
    set up {}
    set down {}
    set pads {}
    foreach unit $units {
        lassign $unit w l fingers source slot
        set nf [llength $fingers]
        set dx [expr {$l + 0.29}]
        if {$slot eq ""} { set slot [expr {$nf * $dx + 0.64}] }
        set xc [expr {$x1 + $slot / 2.0}]
        set pad [expr {$y0 - $w / 2.0 - $gpc}]
        getcell [device $kind $w $l $nf] child 0 0 parent [um $xc] [um [expr {$y0 - $offset}]]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [expr {$j % 2 ? $source : [lindex $fingers [expr {max(0, $j - 1)}] 1]}]
            lappend up [list $net [expr {$xc + ($j - $nf / 2.0) * $dx}] $y0]
        }
        set tied [expr {$strap ne "" && [lsort -unique [concat {*}$fingers $source]] eq $supply}]
        if {$tied} {
            set edge [expr {$nf * $dx / 2.0 + 0.115}]
            rect m1 [expr {$xc - $edge}] [expr {$pad - 0.115}] [expr {$xc + $edge}] [expr {$y0 + $w / 2.0}]
        }
        for {set i 0} {$i < $nf && !$tied} {incr i} {
            set gx [expr {$xc + ($i - ($nf - 1) / 2.0) * $dx}]
            if {$strap eq ""} {
                lappend down [list [lindex $fingers $i 0] $gx $pad]
            } elseif {[lindex $fingers $i 0] eq $strap} {
                lappend pads [expr {$gx - $l / 2.0 + 0.02}] [expr {$gx + $l / 2.0 - 0.02}]
                set strap_y $pad
            } else {
                error "a gate off the strap in a strapped row"
            }
        }
        set x1 [expr {$x1 + $slot}]
    }
    if {$pads ne ""} {
        set pads [lsort -real $pads]
        set vx [expr {[lindex $pads 0] + 0.3}]
        set tx [dict get $trunks $strap]
        set tw [lookup $::widths $strap 0.4]
        rect m1 [lindex $pads 0] [expr {$strap_y - 0.115}] [lindex $pads end] [expr {$strap_y + 0.115}]
        via 1 $vx $strap_y 0.26 0.26
        rect m2 [expr {$tx - $tw / 2.0}] [expr {$strap_y - 0.19}] $vx [expr {$strap_y + 0.19}]
        via 2 $tx $strap_y [expr {$tw - 0.1}] 0.28
        lappend ::drops [list $strap $tx $strap_y]
    }

    # taps above and, with a gate channel, below, joined at the left end
    set ytap [expr {$y0 + $wmax / 2.0 + 0.6}]
    lassign [expr {$kind eq "pfet" ? {mvnsd mvnsc} : {mvpsd mvpsc}}] diffusion contact
    set taps [expr {$strap eq "" ? [list $ylow $ytap] : [list $ytap]}]
    foreach yt $taps {
        rect $diffusion [expr {$x - 0.9}] [expr {$yt - 0.205}] [expr {$x1 + 0.2}] [expr {$yt + 0.205}]
        rect $contact [expr {$x - 0.8}] [expr {$yt - 0.085}] [expr {$x1 + 0.1}] [expr {$yt + 0.085}]
        rect li [expr {$x - 0.88}] [expr {$yt - 0.085}] [expr {$x1 + 0.18}] [expr {$yt + 0.085}]
        via mcon [expr {$x - 0.6}] $yt 0.17 0.17
    }
    lappend up [list $supply [expr {$x - 0.6}] [lindex $taps 0]]

    # drain and source channel
    set y [expr {$ytap + 0.205 + 0.4}]
    foreach net $sds {
        set h [lookup $::heights $net 0.38]
        set above($net) [expr {$y + $h / 2.0}]
        set y [expr {$y + $h + $::spacing}]
    }
    set ytop [expr {$y - $::spacing}]

    # stubs and tracks
    foreach stub [concat $up $down] side [concat [lmap stub $up { list above }] [lmap stub $down { list below }]] {
        lassign $stub net sx sy
        set ty [set ${side}($net)]
        set h [lookup $::heights $net 0.38]
        rect m1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $ty
        via 1 $sx $ty 0.26 [expr {$h - 0.1}]
        set reach($ty) [expr {max([lookup [array get reach] $ty $sx], $sx)}]
        set owner($ty) $net
    }
    foreach ty [array names reach] {
        set net $owner($ty)
        set tx [dict get $trunks $net]
        set h [lookup $::heights $net 0.38]
        set tw [lookup $::widths $net 0.4]
        rect m2 [expr {$tx - $tw / 2.0}] [expr {$ty - $h / 2.0}] [expr {$reach($ty) + 0.2}] [expr {$ty + $h / 2.0}]
        via 2 $tx $ty [expr {$tw - 0.1}] [expr {$h - 0.1}]
        lappend ::drops [list $net $tx $ty]
    }
    return [list $x1 $ytop]
}

proc nets {rows} {
    set found {}
    foreach units $rows {
        foreach unit $units {
            foreach finger [lindex $unit 2] { lappend found {*}$finger }
            lappend found [lindex $unit 3]
        }
    }
    return $found
}

# Two rows of count units, ABBA... over BAAB...
proc interleave {a b count} {
    set one {}
    set two {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} {
            lappend one $a
            lappend two $b
        } else {
            lappend one $b
            lappend two $a
        }
    }
    list $one $two
}

# Rows stacked from ybot, with one trunk a net on their left, and more trunks if asked
proc block {kind x ybot rows supply {options {}}} {
    set trunks {}
    set tx $x
    foreach net [ordered [concat [nets $rows] $supply [lookup $options reserve {}] [lookup $options more {}]]] {
        set tw [lookup $::widths $net 0.4]
        dict set trunks $net [expr {$tx + $tw / 2.0}]
        set tx [expr {$tx + $tw + 0.4}]
    }
    set xr [expr {$tx + 1.0}]
    set y $ybot
    set right $xr
    foreach units $rows {
        lassign [row $kind $xr $y $units $supply $trunks $options] x1 ytop
        set right [expr {max($right, $x1)}]
        set y [expr {$ytop + 0.6}]
    }
    return [list $xr $right $ytop $trunks]
}

# UNIT ARRAY PLACEMENT
# Point symmetry about the centre finger: every cell's centroid is the array's centre. Less the
# centre unit, each half holds 191 units, an odd count that devices of two cannot fill, so the
# centre finger has a lone finger either side. Cells of odd count put a unit each on the lone
# fingers, the smallest nearest the centre, and a pair left over goes to the smallest cell that
# can fill it. The rest are dealt to the lower half in raster order by largest shortfall, so each is
# spread over the rows.
if {$rows % 2 != 1 || $columns % 4 != 2} { error "the centre finger needs odd rows and columns of 4 k + 2" }
set middle [expr {$rows / 2}]
set centre [expr {$columns / 4}]         ;# device slot of the centre finger
set total 0
foreach {net count} $cells { set spare($net) $count; incr total $count }
if {$total != $rows * $columns - 7} { error "unit array holds [expr {$rows * $columns - 7}] units, the cells $total" }

set free [list $centre [expr {$centre - 1}] [expr {$centre + 1}]]
set odd {}
foreach {net count} $cells { if {$count % 2} { lappend odd [list $net $count] } }
foreach pair [lsort -integer -index 1 $odd] {
    if {$free eq ""} { error "more than three cells of odd count" }
    set net [lindex $pair 0]
    set free [lassign $free s]
    set lone($s) $net
    incr spare($net) -1
}
if {$free ne ""} {
    foreach pair [lsort -integer -index 1 [lmap net [dict keys $cells] { list $net $spare($net) }]] {
        set net [lindex $pair 0]
        if {$spare($net) >= 2} break
    }
    foreach s $free { set lone($s) $net }
    incr spare($net) -2
}
foreach s [array names lone] {
    set cell($middle,[expr {2 * $s}]) $lone($s)
    set cell($middle,[expr {2 * $s + 1}]) ""
}
foreach k [list 0 1 [expr {$columns - 2}] [expr {$columns - 1}]] { set cell($middle,$k) vss }

set half {}
for {set r 0} {$r < $middle} {incr r} { for {set k 0} {$k < $columns} {incr k} { lappend half [list $r $k] } }
for {set k 2} {$k < 2 * ($centre - 1)} {incr k} { lappend half [list $middle $k] }
foreach {net count} $cells { set want($net) [expr {$spare($net) / 2}]; set got($net) 0 }
set step 0
foreach place $half {
    incr step
    set best ""
    foreach {net count} $cells {
        set short [expr {$want($net) * $step / double([llength $half]) - $got($net)}]
        if {$best eq "" || $short > $most} { set best $net; set most $short }
    }
    incr got($best)
    lassign $place r k
    set cell($r,$k) $best
    set cell([expr {$rows - 1 - $r}],[expr {$columns - 1 - $k}]) $best
}

set slot [expr {2 * ($unit_l + 0.29) + 0.64}]
set dummy [list $unit_w $unit_l {{vss vss} {vss vss}} vss $slot]
set array_rows [list [lrepeat [expr {$columns / 2 + 2}] $dummy]]
for {set r 0} {$r < $rows} {incr r} {
    set units [list $dummy]
    for {set k 0} {$k < $columns} {incr k 2} {
        lassign [list $cell($r,$k) $cell($r,[expr {$k + 1}])] one two
        if {$one eq "vss"} {
            lappend units $dummy
        } elseif {$two eq ""} {
            lappend units [list $unit_w $unit_l [list [list ntail $one]] vss $slot]
        } else {
            lappend units [list $unit_w $unit_l [list [list ntail $one] [list ntail $two]] vss $slot]
        }
    }
    lappend units $dummy
    lappend array_rows $units
}
lappend array_rows [lindex $array_rows 0]
set array_nets [dict keys $cells]

# INPUT PAIR
# ABBA over BAAB, dummies at the row ends. The schematic's 30 um fingers are drawn as two of 15 um,
# which keeps every point of the channel within 15 um of a tap.
set inn [list $pair_w $pair_l {{fb gate} {fb gate}} tail]
set inp [list $pair_w $pair_l {{vref dref} {vref dref}} tail]
set end [list $pair_w $pair_l {{vss vss} {vss vss}} vss]
set pair_rows [lmap units [interleave $inn $inp $pair_m] { concat [list $end] $units [list $end] }]

# SWITCHES AND BIAS
set switch_row {}
foreach bit {5 4 3 2 1 0} {
    lappend switch_row [list [expr {$bit == 5 ? 2 : 1}] 0.5 [list [list c$bit dref] [list c${bit}b gate]] n$bit]
}
set bias_row {{1 0.5 {{en enb_a} {en enb_r}} vss} {2 0.5 {{enb_a gate} {enb_r ibias}} vss}
    {2 4 {{ibias ibias}} vss} {3 4 {{ibias pb0}} vss}}

# PMOS
# The replica mirror's fingers are interleaved in proportion. An odd count gets a spare, tied off.
set ld [list $load_w $load_l {{dref dref} {dref dref}} vdd]
set lo [list $load_w $load_l {{dref gate} {dref gate}} vdd]
set cap [list $load_w $load_l {{vdd vdd} {vdd vdd}} vdd]
set load_rows [lmap units [interleave $ld $lo [expr {$load_m / 2}]] { concat [list $cap] $units [list $cap] }]

set fingers {}
set taken 0
for {set i 1} {$i <= $sd_m + $so_m} {incr i} {
    if {$sd_m * $i / double($sd_m + $so_m) - $taken >= 0.5} {
        lappend fingers {psense psense}
        incr taken
    } else {
        lappend fingers {psense ntail}
    }
}
if {[llength $fingers] % 2} { lappend fingers {vdd vdd} }
set rdummy [list $rmir_w $rmir_l {{vdd vdd} {vdd vdd}} vdd]
set replica_row [list $rdummy]
foreach {one two} $fingers { lappend replica_row [list $rmir_w $rmir_l [list $one $two] vdd] }
lappend replica_row $rdummy
lappend replica_row {1 0.5 {{en enb_a} {en enb_r}} vdd} {4 2 {{pb0 pb0} {pb0 ntail}} vdd}

# BOTTOM ROW
# The array is on the left. The pair, the sense device and the filter's MIM are stacked on its
# right, each with its trunks clear of those that pass it on their way up.
lassign [block nfet 3.0 0 $array_rows vss [list reserve $array_nets strap ntail]] array_left array_right top_array
lassign [block nfet [expr {$array_right + 3.0}] 0 $pair_rows vss] pair_left right top_pair

set sense_rows [list [list [list $sense_w $sense_l {{sg psense}} vout]]]
set ybot [expr {$top_pair + 4.0}]
lassign [block nfet $pair_left $ybot $sense_rows vout {more vdd}] sense_left right top_sense sense_trunks
set ring [list [expr {$sense_left - 3.0}] [expr {$ybot - 1.5}] [expr {$right + 2.0}] [expr {$top_sense + 1.5}]]
box values {*}[lmap value $ring { um $value }]
sky130::mvdeep_nwell_draw
drop vdd [expr {[lindex $ring 0] + 1.5}] [expr {[lindex $ring 1] - 0.03}] li [dict get $sense_trunks vdd]

# The MIM's bottom plate is on m3, so both leads leave upwards beside the plate.
set mim [string map {. p} "dtr_core_mim_${cf_w}_$cf_l"]
load $mim
box values 0 0 0 0
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w $cf_w
dict set parameters l $cf_l
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
select top cell
lassign [lmap value [box values] { expr {$value * 0.005} }] plate_left plate_bottom plate_right plate_top
load dtr_core_drawn
set mx [expr {$sense_left - $plate_left}]
set my [expr {[lindex $ring 3] + 3.0 - $plate_bottom}]
getcell $mim child 0 0 parent [um $mx] [um $my]
set plate_left [expr {$mx + $plate_left}]
set plate_top [expr {$my + $plate_top}]
rect m4 [expr {$plate_left + 0.6}] [expr {$plate_top - 0.8}] [expr {$plate_left + 1.6}] [expr {$plate_top + 2.6}]
drop sg [expr {$plate_left + 1.1}] [expr {$plate_top + 2.2}] m4
rect m3 [expr {$mx - 4.4}] [expr {$plate_top - 0.5}] [expr {$mx - 4.0}] [expr {$plate_top + 1.2}]
drop vout [expr {$mx - 4.2}] [expr {$plate_top + 1.2}] m3

# GLOBAL CHANNEL
# Supplies at its edges, the filter's nets at the top so that the resistor's two trunks share a column.
set channel_nets [ordered [lsort -unique [concat [nets [concat $array_rows $pair_rows $load_rows [list $switch_row $bias_row $replica_row] $sense_rows]] vdd]]]
foreach net {sg vout vdd} {
    set channel_nets [lsearch -all -inline -not $channel_nets $net]
    lappend channel_nets $net
}
set y [expr {max($top_array, $plate_top + 3.0) + 2.0}]
set channel_bottom $y
foreach net $channel_nets {
    set h [expr {$net in {vss vdd} ? 1.6 : 0.38}]
    set level($net) [expr {$y + $h / 2.0}]
    set size($net) $h
    set y [expr {$y + $h + 0.2}]
}
set channel_top $y

# TOP ROW
set ybot [expr {$channel_top + 2.0}]
lassign [block nfet [expr {$array_left + 2.0}] $ybot [list $switch_row $bias_row] vss] left right top_small
lassign [block pfet [expr {$right + 3.0}] $ybot [concat $load_rows [list $replica_row]] vdd] left right top_pmos
rect nwell [expr {$left - 1.4}] [expr {$ybot - 0.5}] [expr {$right + 0.7}] [expr {$top_pmos + 0.5}]

# The resistor stands at the left edge, its ends below and above the channel.
set res [string map {. p} "dtr_core_xhigh_$rf_l"]
load $res
box values 0 0 0 0
set parameters [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults]
dict set parameters l $rf_l
dict set parameters guard 0
sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $parameters
load dtr_core_drawn
set rx 1.0
set ry [expr {($channel_bottom + $channel_top) / 2.0}]
getcell $res child 0 0 parent [um $rx] [um $ry]
set reach [expr {$rf_l / 2.0 + 1.0}]
foreach {net side} {gate -1 sg 1} {
    set ey [expr {$ry + $side * $reach}]
    rect m1 [expr {$rx - 0.2}] [expr {$ey - 0.5}] [expr {$rx + 0.2}] [expr {$ey + 0.5}]
    drop $net $rx $ey m1
}

# TRUNKS
set trunks {}
foreach drop $drops {
    lassign $drop net x y
    dict lappend trunks [list $net $x] $y
}
set spans {}
dict for {key ys} $trunks {
    lassign $key net x
    set ys [lsort -real [concat $ys $level($net)]]
    set tw [lookup $widths $net 0.4]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    foreach span $spans {
        lassign $span other ox ow olow ohigh
        if {$other ne $net && abs($x - $ox) < ($tw + $ow) / 2.0 + 0.3 && $low < $ohigh + 0.5 && $high > $olow - 0.5} {
            error "trunks of $net and $other cross at x = $x"
        }
    }
    lappend spans [list $net $x $tw $low $high]
    rect m3 [expr {$x - $tw / 2.0}] [expr {$low - 0.2}] [expr {$x + $tw / 2.0}] [expr {$high + 0.2}]
    via 2 $x $level($net) [expr {$tw - 0.1}] [expr {$size($net) - 0.1}]
    lappend ends($net) [expr {$x - $tw / 2.0}] [expr {$x + $tw / 2.0}]
}
foreach net $channel_nets {
    set xs [lsort -real $ends($net)]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$level($net) - $size($net) / 2.0}] [expr {[lindex $xs end] + 0.2}] [expr {$level($net) + $size($net) / 2.0}]
}

# PORTS
set index 0
foreach net {vdd vss vref fb gate vout ibias ntail en c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b} {
    set xs [lsort -real $ends($net)]
    set lx [expr {[lindex $xs 0] - 0.1}]
    box values [um $lx] [um $level($net)] [um $lx] [um $level($net)]
    label $net c metal2
    port make [incr index]
}

# The GDS is written flat: hierarchical output draws the thick-oxide marker (HVI) apart in the
# device cells and in the taps around them, and Magic reports the two as disagreeing.
select top cell
flatten dtr_core
load dtr_core
select top cell
file mkdir build/layout
gds write build/layout/dtr_core.gds
lassign [lmap value [box values] { expr {$value * 0.005} }] left bottom right top
puts [format "dtr_core: %.1f x %.1f um" [expr {$right - $left}] [expr {$top - $bottom}]]
quit -noprompt
