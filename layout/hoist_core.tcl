# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hoist_core.tcl
# Sizes come from the leaf netlists that xschem writes (HOIST_NETLISTS,
# default build/xschem), and the GDS goes to HOIST_OUT (default build/layout).

set netlist_dir [expr {[info exists env(HOIST_NETLISTS)] ? $env(HOIST_NETLISTS) : "build/xschem"}]
set out_dir [expr {[info exists env(HOIST_OUT)] ? $env(HOIST_OUT) : "build/layout"}]
file mkdir $out_dir
snap internal
drc off

# LEAF NETLISTS
# One entry a device: instance name, nodes, model and a dict of its sizes.
proc leaf_devices {cell} {
    global netlist_dir
    set handle [open [file join $netlist_dir $cell.spice]]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set devices {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set params {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } elseif {$model eq "" && [string match sky130_fd_pr__* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nodes $word
            }
        }
        if {$model eq ""} {
            error "leaf_devices: no kit model in '$line' of $cell"
        }
        lappend devices [list [lindex $words 0] $nodes $model $params]
    }
    if {$devices eq {}} {
        error "leaf_devices: no devices in $cell"
    }
    return $devices
}

proc leaf_device {cell name} {
    foreach device [leaf_devices $cell] {
        if {[string equal -nocase [lindex $device 0] $name]} {
            return $device
        }
    }
    error "leaf_device: $name not found in $cell"
}

# GEOMETRY IN MICRONS
proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc set_box {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Bounding box of an instance, in microns.
proc instance_box {instance} {
    select cell $instance
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# Via stack between two metals, each cut with 0.1 um of metal around it.
proc via_stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    set sizes {0.26 0.28 0.32 1.18}
    for {set level [expr {$from - 1}]} {$level < $to - 1} {incr level} {
        set half [expr {[lindex $sizes $level] / 2.0}]
        foreach metal [lrange $metals $level [expr {$level + 1}]] {
            paint_box $metal [expr {$x - $half - 0.1}] [expr {$y - $half - 0.1}] \
                [expr {$x + $half + 0.1}] [expr {$y + $half + 0.1}]
        }
        paint_box [lindex $vias $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# KIT DEVICES
# A MOS is drawn from the kit's generator with the netlist's total W split
# into nf fingers; extra generator options may follow.
proc draw_mos {model instance x y params args} {
    set width [expr {[dict get $params W] / double([dict get $params nf])}]
    set_box $x $y $x $y
    magic::gencell sky130::$model $instance w $width l [dict get $params L] \
        nf [dict get $params nf] m 1 {*}$args
    return $instance
}

proc write_cell {cell} {
    global out_dir
    load $cell
    gds write [file join $out_dir $cell.gds]
}

# SENSING GROUP
# The leakage array, the precharge switch and the MIM capacitor, and the
# shielded cell that joins them on SENSE.

# Tap ring 0.41 um wide on its outer box, contacted all round to li and met1.
proc sense_ring {x1 y1 x2 y2 tap contact} {
    set width 0.41
    set inset 0.12
    set clear [expr {$width + 0.2}]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides direction {x x y y} {
        lassign $side a1 b1 a2 b2
        paint_box $tap $a1 $b1 $a2 $b2
        paint_box m1 $a1 $b1 $a2 $b2
        set a1 [expr {$a1 + $inset}]
        set b1 [expr {$b1 + $inset}]
        set a2 [expr {$a2 - $inset}]
        set b2 [expr {$b2 - $inset}]
        paint_box li $a1 $b1 $a2 $b2

        # Contacts stop short of the corners, where the strips overlap.
        if {$direction eq "x"} {
            set cut [list [expr {$x1 + $clear}] $b1 [expr {$x2 - $clear}] $b2]
        } else {
            set cut [list $a1 [expr {$y1 + $clear}] $a2 [expr {$y2 - $clear}]]
        }
        paint_box $contact {*}$cut
        paint_box mcon {*}$cut
    }
}

# Boxes that the cell above finds again through sense_port.
proc sense_mark {cell name x1 y1 x2 y2} {
    global sense_boxes
    set sense_boxes($cell,$name) [list $x1 $y1 $x2 $y2]
}

proc sense_label {cell name layer x1 y1 x2 y2} {
    port_label $name $layer $x1 $y1 $x2 $y2
    sense_mark $cell $name $x1 $y1 $x2 $y2
}

# Shifts the recorded ports and diffusion of a finished cell so that they
# count from its bounding box's lower left corner, as sense_place puts it.
proc sense_finish {cell} {
    global sense_boxes
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x y
    select clear
    foreach key [array names sense_boxes $cell,*] {
        lassign $sense_boxes($key) x1 y1 x2 y2
        set sense_boxes($key) [list [expr {$x1 - $x}] [expr {$y1 - $y}] [expr {$x2 - $x}] [expr {$y2 - $y}]]
    }
}

# A recorded box of an instance's cell, moved to where the instance sits.
proc sense_port {instance cell name} {
    global sense_boxes
    lassign [instance_box $instance] x y
    lassign $sense_boxes($cell,$name) x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# Moves an instance so that its bounding box starts at x y.
proc sense_place {instance x y} {
    select cell $instance
    move to [um $x]i [um $y]i
    select clear
}

# LEAKAGE ARRAY
# Fingers run vertically, the widest centred on y = 0. Drains rise in li to
# a SENSE bar above the row; sources and the bottom gate contacts join the
# VSS ring below it.
proc draw_hoist_array {} {
    load hoist_array
    set rules $sky130::ruleset
    set column [expr {[dict get $rules contact_size] + 2 * [dict get $rules diff_surround]}]
    set poly_gap [dict get $rules diff_poly_space]
    set gate_end [dict get $rules gate_extension]
    set devices [leaf_devices hoist_array]

    # DEVICES IN ONE ROW
    # A device that ends on a drain shares it with the next one if their
    # fingers match.
    set half 0
    foreach device $devices {
        set params [lindex $device 3]
        set half [expr {max($half, [dict get $params W] / double([dict get $params nf]) / 2.0)}]
    }
    set gate_row [expr {-$half - [dict get $rules gate_to_polycont]}]
    set poly_top [expr {$half + $gate_end}]
    set poly_bottom [expr {$gate_row - 0.165}]
    set x 0
    set previous 0  ;# finger of a drain that the next device may share
    set drains {}
    set sources {}
    set bottoms {}
    foreach device $devices {
        lassign $device name nodes model params
        set nf [dict get $params nf]
        set finger [expr {[dict get $params W] / double($nf)}]
        if {$previous != 0 && $previous != $finger} {
            set x [expr {$x + $column + [dict get $rules diff_spacing]}]
        }
        # Contacts cover a fifth of a wide finger, and never less than 0.34 um.
        set cover [expr {min(100, max(20, round(34.0 / $finger)))}]
        draw_mos $model $name 0 0 $params guard 0 topc 0 diffcov $cover viasrc $cover viadrn 0
        lassign [instance_box $name] bx1 by1 bx2 by2
        sense_place $name $x $poly_bottom

        # Narrow fingers leave the generator's outline set by its contacts,
        # so centre the diffusion itself on y = 0.
        lassign [comparator_diffusion_centre hoist_array $name ndiff] - centre_y
        comparator_shift $name 0 [expr {-$centre_y}]
        select clear
        lappend bottoms [lindex [instance_box $name] 1]
        set pitch [expr {($bx2 - $bx1 - $column) / $nf}]
        set middle [expr {$finger / 2.0 - $half}]
        for {set j 0} {$j <= $nf} {incr j} {
            set centre [list [expr {$x + $column / 2.0 + $j * $pitch}] $middle]
            if {$j % 2 == 0} {lappend drains $centre} else {lappend sources $centre}
        }
        set right [expr {$x + $bx2 - $bx1}]
        if {$nf % 2 == 0} {
            set x [expr {$right - $column}]
            set previous $finger
        } else {
            set x [expr {$right + [dict get $rules diff_spacing]}]
            set previous 0
        }
    }
    set drains [lsort -real -index 0 -unique $drains]

    # The gate contact row as drawn, which the ring and dummies follow.
    set poly_bottom [tcl::mathfunc::min {*}$bottoms]
    set gate_row [expr {$poly_bottom + 0.165}]

    # DUMMY POLY
    # One gate length wide at each end, clear of the diffusion, and tied to
    # VSS through a bottom contact like the real gates.
    set first [dict get [lindex $devices 0 3] L]
    set last [dict get [lindex $devices end 3] L]
    set dummies [list [expr {-$poly_gap - $first}] $first [expr {$right + $poly_gap}] $last]
    foreach {start length} $dummies {
        set centre [expr {$start + $length / 2.0}]
        set pad [expr {max($length / 2.0, 0.25)}]
        paint_box poly $start $poly_bottom [expr {$start + $length}] $poly_top
        paint_box poly [expr {$centre - $pad}] $poly_bottom [expr {$centre + $pad}] [expr {$gate_row + 0.165}]
        set contact [list [expr {$centre - $pad + 0.08}] [expr {$gate_row - 0.085}] \
            [expr {$centre + $pad - 0.08}] [expr {$gate_row + 0.085}]]
        paint_box li {*}$contact
        paint_box pc {*}$contact
        paint_box mcon {*}$contact
    }

    # GUARD RING ON VSS
    set ring_x1 [expr {-$poly_gap - $first - 0.61}]
    set ring_x2 [expr {$right + $poly_gap + $last + 0.61}]
    set ring_y1 [expr {$poly_bottom - 0.61}]
    set ring_y2 [expr {$half + 1.01}]
    sense_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 psd psc

    # SOURCES AND GATES TO VSS
    paint_box m1 $ring_x1 $ring_y1 $ring_x2 [expr {$gate_row + 0.115}]
    foreach source $sources {
        lassign $source centre middle
        paint_box m1 [expr {$centre - 0.115}] [expr {-$half - 0.2}] [expr {$centre + 0.115}] $middle
    }

    # DRAINS TO SENSE
    # Contacts cover a fifth of each finger and the drains join in li above
    # the row, with no met1 beside the gates: this takes the array's share of
    # the SENSE wiring from 65 fF to 22 fF. Met1 and met2 start past the last
    # drain.
    set end [lindex $drains end 0]
    set bar_y1 [expr {$half + 0.2}]
    set bar_y2 [expr {$half + 0.37}]
    foreach drain $drains {
        lassign $drain centre middle
        paint_box li [expr {$centre - 0.085}] $middle [expr {$centre + 0.085}] $bar_y2
    }
    paint_box li [expr {[lindex $drains 0 0] - 0.085}] $bar_y1 [expr {$end + 0.35}] $bar_y2
    paint_box mcon [expr {$end + 0.1}] $bar_y1 [expr {$end + 0.27}] $bar_y2
    paint_box m1 [expr {$end + 0.04}] [expr {$half + 0.14}] [expr {$end + 0.6}] [expr {$half + 0.46}]
    paint_box via1 [expr {$end + 0.3}] [expr {$half + 0.17}] [expr {$end + 0.56}] [expr {$half + 0.43}]

    # PORTS
    # The ring's p+ implant reaches 0.125 um past the tap in the GDS, so the
    # port shapes go as far to meet the cell's outline.
    set edge_x [expr {$ring_x2 + 0.125}]
    set edge_y [expr {$ring_y1 - 0.125}]
    paint_box m2 [expr {$end + 0.25}] [expr {$half + 0.14}] $edge_x [expr {$half + 0.46}]
    paint_box m1 $ring_x1 $edge_y $ring_x2 $ring_y1
    sense_label hoist_array SENSE m2 [expr {$edge_x - 0.5}] [expr {$half + 0.14}] $edge_x [expr {$half + 0.46}]
    sense_label hoist_array VSS m1 $ring_x1 $edge_y $ring_x2 [expr {$ring_y1 + 0.41}]
    sense_mark hoist_array diffusion 0 [expr {-$half}] $right $half
    sense_finish hoist_array
}

# PRECHARGE SWITCH
# The generator's n+ guard ring is the well tap, joined to the source in li.
proc draw_hoist_switch {} {
    load hoist_switch
    lassign [leaf_device hoist_switch XM1] name nodes model params
    set gate_row [expr {[dict get $params W] / 2.0 + 0.32}]  ;# the pfet generator's gate contact offset

    # The generator centres its core, gate contact included, in the guard
    # ring; shift it so that the channel sits on the origin.
    draw_mos $model $name 0 0 $params botc 0
    lassign [instance_box $name] x1 y1 x2 y2
    set shift [expr {($gate_row + 0.165 - [dict get $params W] / 2.0 - [dict get $sky130::ruleset gate_extension]) / 2.0}]
    sense_place $name [expr {-($x2 - $x1) / 2.0}] [expr {$shift - ($y2 - $y1) / 2.0}]
    lassign [instance_box $name] x1 y1 x2 y2
    set drain [expr {-[dict get $sky130::ruleset gate_to_diffcont] - [dict get $params L] / 2.0}]
    set source [expr {-$drain}]

    # SOURCE TO WELL TAP
    paint_box li $source -0.085 [expr {$x2 - 0.18}] 0.085

    # PORTS
    paint_box m1 $x1 -0.15 $drain 0.15
    paint_box m1 $x1 $y1 [expr {$x1 + 0.32}] 0.15
    paint_box m1 $source -0.115 [expr {$x2 - 0.23}] 0.115
    paint_box m1 [expr {$x2 - 0.55}] -0.115 [expr {$x2 - 0.23}] $y2
    paint_box m1 -0.16 [expr {$gate_row - 0.115}] 0.16 $y2

    sense_label hoist_switch PRE_N m1 -0.16 [expr {$y2 - 0.3}] 0.16 $y2
    sense_label hoist_switch VREF m1 [expr {$x2 - 0.55}] [expr {$y2 - 0.3}] [expr {$x2 - 0.23}] $y2
    sense_label hoist_switch SENSE m1 $x1 $y1 [expr {$x1 + 0.32}] [expr {$y1 + 0.3}]
    set reach [expr {-$drain + [dict get $sky130::ruleset contact_size] / 2.0 + [dict get $sky130::ruleset diff_surround]}]
    sense_mark hoist_switch diffusion [expr {-$reach}] [expr {-[dict get $params W] / 2.0}] $reach [expr {[dict get $params W] / 2.0}]
    sense_finish hoist_switch
}

# MIM CAPACITOR
# SENSE leaves the top plate on met4 to a met3 island above the capacitor,
# VSS leaves the bottom plate through a met3 tab below it.
proc draw_hoist_cap {} {
    load hoist_cap
    lassign [leaf_device hoist_cap XC1] name nodes model params
    set width [dict get $params W]
    set length [dict get $params L]
    set_box 0 0 0 0
    magic::gencell sky130::$model $name w $width l $length
    lassign [instance_box $name] x1 y1 x2 y2
    sense_place $name 0 0
    lassign [instance_box $name] x1 y1 x2 y2
    set plate [list [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + 0.2 + $width}] [expr {$y1 + 0.2 + $length}]]
    set centre [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]

    # TOP PLATE TO SENSE
    # Other met3 keeps 1.34 um from the MIM (capm.11).
    set island_y [expr {[lindex $plate 3] + 1.4 + 0.4}]
    paint_box m4 [expr {$centre - 0.4}] [expr {[lindex $plate 3] - 0.5}] [expr {$centre + 0.4}] [expr {$island_y + 0.4}]
    paint_box m3 [expr {$centre - 0.4}] [expr {$island_y - 0.4}] [expr {$centre + 0.4}] [expr {$island_y + 0.4}]
    paint_box m2 [expr {$centre - 0.4}] [expr {$island_y - 0.4}] [expr {$centre + 0.4}] [expr {$island_y + 0.4}]
    via_stack $centre $island_y 2 4

    # BOTTOM PLATE TO VSS
    paint_box m3 $x1 [expr {$y1 - 0.6}] $x2 $y1
    paint_box m2 [expr {$x1 + 0.1}] [expr {$y1 - 0.6}] [expr {$x2 - 0.1}] [expr {$y1 - 0.1}]
    paint_box via2 [expr {$x1 + 0.2}] [expr {$y1 - 0.5}] [expr {$x2 - 0.2}] [expr {$y1 - 0.2}]

    sense_label hoist_cap SENSE m2 [expr {$centre - 0.4}] [expr {$island_y - 0.4}] [expr {$centre + 0.4}] [expr {$island_y + 0.4}]
    sense_label hoist_cap VSS m2 [expr {$x1 + 0.1}] [expr {$y1 - 0.6}] [expr {$x2 - 0.1}] [expr {$y1 - 0.1}]
    sense_finish hoist_cap
}

# SHIELDED SENSING CELL
# SENSE runs on met2 from the array's drain bar, under the switch's drain
# and over the capacitor's island, to the right edge, where the comparator
# sits. The switch stands just above that line so that it passes clear of
# the gate. VSS leaves at the bottom, PRE_N and VREF at the top, VDD at the
# left.
proc draw_hoist_sense {} {
    load hoist_sense
    set margin 10.0  ;# shield overlap of the diffusion
    set well 1.5     ;# width of the VDD well ring

    # PLACEMENT
    foreach {instance cell} {xarray hoist_array xswitch hoist_switch xcap hoist_cap} {
        set_box 0 0 0 0
        getcell $cell
        identify $instance
    }
    sense_place xarray 0 0
    lassign [instance_box xarray] ax1 ay1 ax2 ay2
    set sense [sense_port xarray hoist_array SENSE]
    set sense_y [expr {([lindex $sense 1] + [lindex $sense 3]) / 2.0}]

    sense_place xswitch [expr {$ax2 + 0.6}] [expr {$sense_y - 0.15}]
    lassign [instance_box xswitch] sx1 sy1 sx2 sy2

    # VDD WELL RING
    # Clear of the VSS ring by 0.5 um and of the switch's VREF well by 1.4 um.
    set wx1 [expr {$ax1 - 0.5 - $well}]
    set wy1 [expr {min($ay1 - 0.5, $sy1 - 1.4) - $well}]
    set wx2 [expr {$sx2 + 1.4 + $well}]
    set wy2 [expr {max($ay2 + 0.5, $sy2 + 1.4) + $well}]
    paint_box nwell $wx1 $wy1 $wx2 [expr {$wy1 + $well}]
    paint_box nwell $wx1 [expr {$wy2 - $well}] $wx2 $wy2
    paint_box nwell $wx1 $wy1 [expr {$wx1 + $well}] $wy2
    paint_box nwell [expr {$wx2 - $well}] $wy1 $wx2 $wy2
    set inset [expr {($well - 0.41) / 2.0}]
    sense_ring [expr {$wx1 + $inset}] [expr {$wy1 + $inset}] [expr {$wx2 - $inset}] [expr {$wy2 - $inset}] nsd nsc

    # CAPACITOR
    set island [sense_port xcap hoist_cap SENSE]
    lassign [instance_box xcap] cx1 cy1 cx2 cy2
    set island_y [expr {([lindex $island 1] + [lindex $island 3]) / 2.0}]
    sense_place xcap [expr {$wx2 + 1.0}] [expr {$cy1 + $sense_y - $island_y}]
    lassign [instance_box xcap] cx1 cy1 cx2 cy2

    # SHIELD OUTLINE
    # Also the cell's outline, which every port reaches.
    lassign [sense_port xarray hoist_array diffusion] x1 y1 x2 y2
    lassign [sense_port xswitch hoist_switch diffusion] a1 b1 a2 b2
    set x1 [expr {min($x1, $a1) - $margin}]
    set y1 [expr {min($y1, $b1, $cy1 + $margin - 2.0) - $margin}]
    set x2 [expr {max($x2, $a2, $cx2 - $margin + 2.0) + $margin}]
    set y2 [expr {max($y2, $b2) + $margin}]

    # SENSE
    paint_box m2 [lindex $sense 0] [expr {$sense_y - 0.15}] $x2 [expr {$sense_y + 0.15}]
    lassign [sense_port xswitch hoist_switch SENSE] a1 b1 a2 b2
    paint_box via1 [expr {$a1 + 0.03}] [expr {$sense_y - 0.13}] [expr {$a1 + 0.29}] [expr {$sense_y + 0.13}]
    sense_label hoist_sense SENSE m2 [expr {$x2 - 0.5}] [expr {$sense_y - 0.15}] $x2 [expr {$sense_y + 0.15}]

    # PRE_N AND VREF
    foreach name {PRE_N VREF} {
        lassign [sense_port xswitch hoist_switch $name] a1 b1 a2 b2
        paint_box via1 $a1 $b1 $a2 [expr {$b1 + 0.26}]
        paint_box m2 $a1 $b1 $a2 $y2
        sense_label hoist_sense $name m2 $a1 [expr {$y2 - 0.5}] $a2 $y2
    }

    # VSS
    # A via stack from the guard ring to the shield at each device; the one
    # nearest the capacitor also takes VSS down to the port and the plate.
    lassign [sense_port xarray hoist_array diffusion] a1 b1 a2 b2
    set ring [sense_port xarray hoist_array VSS]
    set ring_y [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    set devices [llength [leaf_devices hoist_array]]
    for {set index 0} {$index < $devices} {incr index} {
        set drop [expr {[um [expr {$a1 + ($index + 0.5) * ($a2 - $a1) / $devices}]] / 200.0}]
        via_stack $drop $ring_y 1 5
    }
    lassign [sense_port xcap hoist_cap VSS] a1 b1 a2 b2
    set strap_y [expr {min($wy1, $b1) - 1.0}]
    paint_box m2 [expr {$drop - 0.25}] $y1 [expr {$drop + 0.25}] $ring_y
    paint_box m2 $a1 [expr {$strap_y - 0.25}] $a2 $b2
    paint_box m2 [expr {$drop - 0.25}] [expr {$strap_y - 0.25}] $a2 [expr {$strap_y + 0.25}]
    sense_label hoist_sense VSS m2 [expr {$drop - 0.25}] $y1 [expr {$drop + 0.25}] [expr {$y1 + 0.5}]

    # VDD
    paint_box m1 $x1 -0.25 [expr {$wx1 + $inset + 0.41}] 0.25
    sense_label hoist_sense VDD m1 $x1 -0.25 [expr {$x1 + 0.5}] 0.25

    # SHIELD
    paint_box m5 $x1 $y1 $x2 $y2
    sense_mark hoist_sense shield $x1 $y1 $x2 $y2
    sense_finish hoist_sense

    # ORIGIN AT THE LOWER LEFT CORNER
    set_box $x1 $y1 $x2 $y2
    select area
    move to 0 0
    select clear
}

# DIVIDER DRAWING AIDS
proc divider_place {instance x y} {
    lassign [instance_box $instance] x1 y1
    move e [um [expr {$x - $x1}]]
    move n [um [expr {$y - $y1}]]
    select clear
}

proc divider_via1 {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Contacts stop short of the corners so that the two sides never meet in one cut array.
proc divider_ring {x1 y1 x2 y2} {
    set tap 0.41
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $tap}] $x1 [expr {$y2 - $tap}] $x2 $y2] {
        paint_box psd $a $b $c $d
        paint_box psc [expr {$a + 0.6}] [expr {$b + 0.12}] [expr {$c - 0.6}] [expr {$d - 0.12}]
        paint_box li [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + $tap}] $y2 [expr {$x2 - $tap}] $y1 $x2 $y2] {
        paint_box psd $a $b $c $d
        paint_box psc [expr {$a + 0.12}] [expr {$b + 0.6}] [expr {$c - 0.12}] [expr {$d - 0.6}]
        paint_box li [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

# A met1 landing on the ring's li, centred on x y and running along the ring.
proc divider_ring_tap {x y direction} {
    if {$direction eq "horizontal"} {
        paint_box mcon [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$x + 0.2}] [expr {$y + 0.085}]
        paint_box m1 [expr {$x - 0.26}] [expr {$y - 0.115}] [expr {$x + 0.26}] [expr {$y + 0.115}]
    } else {
        paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
        paint_box m1 [expr {$x - 0.115}] [expr {$y - 0.26}] [expr {$x + 0.115}] [expr {$y + 0.26}]
    }
}

# Two-colour the series chain: a strip's two nodes sit at opposite ends, and
# MID is put on the south end.
proc divider_ends {strips} {
    set side [dict create MID south]
    set opposite [dict create south north north south]
    set changed 1
    while {$changed} {
        set changed 0
        foreach strip $strips {
            lassign $strip name a b
            if {$a eq "VSS" && $b eq "VSS"} continue
            foreach {p q} [list $a $b $b $a] {
                if {[dict exists $side $p] && ![dict exists $side $q]} {
                    dict set side $q [dict get $opposite [dict get $side $p]]
                    set changed 1
                }
            }
        }
    }
    foreach strip $strips {
        lassign $strip name a b
        if {$a eq "VSS" && $b eq "VSS"} continue
        if {![dict exists $side $a] || [dict get $side $a] eq [dict get $side $b]} {
            error "divider_ends: $name does not sit in one series chain"
        }
    }
    return $side
}

# CELL
proc draw_hoist_divider {} {
    load hoist_divider
    box values 0 0 0 0

    set strips {}
    foreach device [leaf_devices hoist_divider] {
        lassign $device name nodes model params
        set name [string range $name 1 end]
        if {[string match *res_high_po* $model]} {
            lappend strips [list $name [lindex $nodes 0] [lindex $nodes 1] $model $params]
        } elseif {[string match *nfet* $model]} {
            set switch [list $name $nodes $model $params]
        }
    }
    lassign $switch switch_name switch_nodes switch_model switch_params
    set foot [lindex $switch_nodes 0]
    set side [divider_ends $strips]

    # Devices
    set index 0
    foreach strip $strips {
        lassign $strip name a b model params
        set options [list l [dict get $params L] nx 1 guard 0]
        if {[dict exists $params W]} {
            lappend options w [dict get $params W]
        }
        set_box [expr {$index * 5.0}] 100 [expr {$index * 5.0}] 100
        magic::gencell sky130::$model $name {*}$options
        select clear
        incr index
    }
    draw_mos $switch_model $switch_name 0 -20 $switch_params guard 0 viagate 0
    select clear

    lassign [instance_box [lindex $strips 0 0]] x1 y1 x2 y2
    set strip_width [expr {$x2 - $x1}]
    set strip_height [expr {$y2 - $y1}]
    set pitch [expr {$strip_width + 0.48}]
    lassign [instance_box $switch_name] x1 y1 x2 y2
    set switch_width [expr {$x2 - $x1}]
    set switch_height [expr {$y2 - $y1}]

    # Floorplan
    # The tap's implant overhangs its diffusion by 0.125, so the ring sits that far in from the boundary.
    set rim 0.125
    set switch_bottom [expr {$rim + 1.26}]
    set switch_top [expr {$switch_bottom + $switch_height}]
    set south [expr {$switch_top + 2.0}]
    set north [expr {$south + $strip_height}]
    set west [expr {$rim + 0.41 + 0.6 + $strip_width / 2.0}]
    set centres {}
    set position [dict create]
    set index 0
    foreach strip $strips {
        lassign $strip name a b
        set x [expr {$west + $index * $pitch}]
        lappend centres $x
        divider_place $name [expr {$x - $strip_width / 2.0}] $south
        if {$a ne "VSS" || $b ne "VSS"} {
            dict lappend position [dict get $side $a],$a $x
            dict lappend position [dict get $side $b],$b $x
        }
        incr index
    }
    set foot_x [lindex [dict get $position south,$foot] 0]
    set switch_left [expr {$foot_x - $switch_width / 2.0}]
    divider_place $switch_name $switch_left $switch_bottom
    set east [expr {max([lindex $centres end] + $strip_width / 2.0, $switch_left + $switch_width + 0.6) + 0.6 + 0.41 + $rim}]
    set top [expr {$north + 1.25 + 0.41 + $rim}]

    # Guard ring
    divider_ring $rim $rim [expr {$east - $rim}] [expr {$top - $rim}]

    # Series straps
    # Neighbours are bridged at the contacts; longer spans take a met1 lane
    # beyond the strip ends, clear of the bridges they enclose.
    set spans {}
    dict for {key places} $position {
        lassign [split $key ,] end node
        if {$node in [list VREF MID $foot]} continue
        if {[llength $places] != 2} {
            error "divider: $node joins [llength $places] strips"
        }
        set places [lsort -real $places]
        lassign $places xa xb
        if {$end eq "south"} {
            set pad [expr {$south + 1.0}]
            set lane [list [expr {$south - 0.65}] [expr {$south - 0.35}]]
            set bridge [list [expr {$south + 0.8}] [expr {$south + 1.3}]]
        } else {
            set pad [expr {$north - 1.0}]
            set lane [list [expr {$north + 0.35}] [expr {$north + 0.65}]]
            set bridge [list [expr {$north - 1.3}] [expr {$north - 0.8}]]
        }
        if {$xb - $xa < 1.5 * $pitch} {
            paint_box m1 $xa [lindex $bridge 0] $xb [lindex $bridge 1]
            continue
        }
        foreach span $spans {
            lassign $span other oa ob
            if {$other eq $end && $xa < $ob && $xb > $oa} {
                error "divider: the strap of $node crosses another"
            }
        }
        lappend spans [list $end $xa $xb]
        foreach x $places {
            paint_box m1 [expr {$x - 0.15}] [expr {min($pad, [lindex $lane 0])}] [expr {$x + 0.15}] [expr {max($pad, [lindex $lane 1])}]
        }
        paint_box m1 [expr {$xa - 0.15}] [lindex $lane 0] [expr {$xb + 0.15}] [lindex $lane 1]
    }

    # Dummies
    set index 0
    foreach strip $strips {
        lassign $strip name a b
        if {$a eq "VSS" && $b eq "VSS"} {
            set x [lindex $centres $index]
            set ring_x [expr {$x < $east / 2.0 ? $rim + 0.205 : $east - $rim - 0.205}]
            foreach y [list [expr {$south + 1.05}] [expr {$north - 1.05}]] {
                divider_ring_tap $ring_x $y vertical
                paint_box m1 [expr {min($x, $ring_x)}] [expr {$y - 0.3}] [expr {max($x, $ring_x)}] [expr {$y + 0.3}]
            }
        }
        incr index
    }

    # MID on met2
    set mid_low [expr {$south - 1.2}]
    set mid_high [expr {$south - 0.88}]
    set mid_places [dict get $position south,MID]
    foreach x $mid_places {
        paint_box m1 [expr {$x - 0.15}] $mid_low [expr {$x + 0.15}] [expr {$south + 1.0}]
        divider_via1 $x [expr {($mid_low + $mid_high) / 2.0}]
    }
    paint_box m2 0 $mid_low [expr {[tcl::mathfunc::max {*}$mid_places] + 0.15}] $mid_high

    # VREF
    set vref_low [expr {$south - 1.75}]
    set vref_high [expr {$south - 1.45}]
    set vref_x [lindex [dict get $position south,VREF] 0]
    paint_box m1 [expr {$vref_x - 0.15}] $vref_low [expr {$vref_x + 0.15}] [expr {$south + 1.0}]
    paint_box m1 0 $vref_low [expr {$vref_x + 0.15}] $vref_high

    # Foot switch
    # The gate contacts alternate top and bottom at short L, so both rows are
    # joined in li around the east end. Even stripes go to VSS below, odd ones
    # to FOOT above.
    set fingers [dict get $switch_params nf]
    set switch_right [expr {$switch_left + $switch_width}]
    set stripe_pitch [expr {($switch_width - 0.29) / $fingers}]
    set gate_top [expr {$switch_top - 0.165}]
    set gate_bottom [expr {$switch_bottom + 0.165}]
    set gate_east [expr {$switch_right + 0.25}]
    foreach y [list $gate_top $gate_bottom] {
        paint_box li $switch_left [expr {$y - 0.085}] [expr {$gate_east + 0.35}] [expr {$y + 0.085}]
    }
    paint_box li $gate_east [expr {$gate_bottom - 0.085}] [expr {$gate_east + 0.35}] [expr {$gate_top + 0.085}]
    set switch_middle [expr {($switch_top + $switch_bottom) / 2.0}]
    set en_x [expr {$gate_east + 0.175}]
    paint_box mcon [expr {$en_x - 0.085}] [expr {$switch_middle - 0.085}] [expr {$en_x + 0.085}] [expr {$switch_middle + 0.085}]
    paint_box m1 $gate_east [expr {$switch_middle - 0.175}] $east [expr {$switch_middle + 0.175}]

    set vss_comb [list [expr {$switch_bottom - 0.35}] [expr {$switch_bottom - 0.05}]]
    set foot_comb [list [expr {$switch_top + 0.05}] [expr {$switch_top + 0.35}]]
    # Stripe centres sit 0.145 in from the diffusion edge: half a contact plus its surround.
    set stripes {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend stripes [expr {$switch_left + 0.145 + $k * $stripe_pitch}]
    }
    set feet {}
    set sources {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [lindex $stripes $k]
        if {$k % 2} {
            lappend feet $x
            paint_box m1 [expr {$x - 0.115}] $switch_middle [expr {$x + 0.115}] [lindex $foot_comb 1]
        } else {
            lappend sources $x
            paint_box m1 [expr {$x - 0.115}] [lindex $vss_comb 0] [expr {$x + 0.115}] $switch_middle
        }
    }
    paint_box m1 [expr {[lindex $sources 0] - 0.115}] [lindex $vss_comb 0] [expr {[lindex $sources end] + 0.115}] [lindex $vss_comb 1]
    paint_box m1 [expr {min([lindex $feet 0] - 0.115, $foot_x - 0.15)}] [lindex $foot_comb 0] [expr {max([lindex $feet end] + 0.115, $foot_x + 0.15)}] [lindex $foot_comb 1]
    paint_box m1 [expr {$foot_x - 0.15}] [lindex $foot_comb 0] [expr {$foot_x + 0.15}] [expr {$south + 1.0}]

    set vss_x [lindex $sources 0]
    divider_ring_tap $vss_x [expr {$rim + 0.205}] horizontal
    paint_box m1 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] [lindex $vss_comb 1]

    # Ports
    port_label VREF m1 0 $vref_low 0.4 $vref_high
    port_label MID m2 0 $mid_low 0.4 $mid_high
    port_label EN m1 [expr {$east - 0.4}] [expr {$switch_middle - 0.175}] $east [expr {$switch_middle + 0.175}]
    port_label VSS m1 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] 0.4
    select clear
}

# COMPARATOR DRAWING AIDS

proc comparator_rule {name} {
    return [dict get $sky130::ruleset $name]
}

# Finger geometry of one netlist device
proc comparator_geometry {name} {
    lassign [leaf_device hoist_comparator X$name] - - model params
    set w [expr {[dict get $params W] / double([dict get $params nf])}]
    set l [dict get $params L]
    set reach [expr {[comparator_rule gate_to_diffcont] + [comparator_rule contact_size] / 2.0 \
        + [comparator_rule diff_surround]}]
    # The pfet generators move the poly contact out to 0.32 um.
    set pad [expr {[string match *pfet* $model] ? 0.32 : [comparator_rule gate_to_polycont]}]
    return [dict create model $model params $params w $w l $l nf [dict get $params nf] \
        pitch [expr {$l + 2 * [comparator_rule gate_to_diffcont]}] reach $reach \
        pad [expr {$w / 2.0 + $pad}]]
}

# Moves the instance, or the selection when instance is empty
proc comparator_shift {instance dx dy} {
    if {$instance ne ""} {
        select cell $instance
    }
    set dx [um $dx]
    set dy [um $dy]
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
}

# Device centred on x y; a turned device has its strips horizontal and its
# gate contacts at the sides.
proc comparator_device {name instance x y {turn 0} args} {
    set device [comparator_geometry $name]
    draw_mos [dict get $device model] $instance 0 0 [dict get $device params] \
        guard 0 viagate 0 {*}$args
    if {$turn} {
        select cell $instance
        clockwise 90
    }
    lassign [instance_box $instance] x1 y1 x2 y2
    comparator_shift $instance [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    return $device
}

# Centre of an instance's diffusion. With one poly contact left out, the
# generator shifts the device inside its cell, so read it from the cell.
proc comparator_diffusion_centre {parent instance layer} {
    lassign [instance_box $instance] x1 y1
    load [instance list celldef $instance]
    select top cell
    lassign [box values] d1 d2
    select area $layer
    lassign [select bbox] g1 g2 g3 g4
    load $parent
    return [list [expr {$x1 + ($g1 + $g3) / 400.0 - $d1 / 200.0}] \
        [expr {$y1 + ($g2 + $g4) / 400.0 - $d2 / 200.0}]]
}

proc comparator_vline {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc comparator_hline {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc comparator_via {x y} {
    paint_box m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc comparator_mcon {x y} {
    paint_box m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Metal1 on a gate contact, long enough for the minimum area
proc comparator_pad {x y {turned 0}} {
    set dx [expr {$turned ? 0.115 : 0.185}]
    set dy [expr {$turned ? 0.185 : 0.115}]
    paint_box m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Metal1 along a ring side, contacted to its local interconnect
proc comparator_rail {y x1 x2 {width 0.5}} {
    paint_box mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    comparator_hline m1 $y [expr {$x1 - 0.085}] [expr {$x2 + 0.085}] $width
}

# A metal1 drop from a terminal to its net's channel track
proc comparator_drop {net x y} {
    global comparator_track comparator_track_x
    set track [dict get $comparator_track $net]
    comparator_vline m1 $x $y $track
    comparator_via $x $track
    dict lappend comparator_track_x $net $x
}

# CELL

proc draw_hoist_comparator {} {
    global comparator_track comparator_track_x
    set cell hoist_comparator
    load $cell
    box values 0 0 0 0

    # CHANNEL TRACKS
    # Metal2 tracks to the right of the pair, top to bottom.
    set comparator_track {}
    set comparator_track_x {}
    set y 2.45
    foreach net {TAIL PB EN X CMP ENB OUT NM} {
        dict set comparator_track $net $y
        set y [expr {$y - 0.7}]
    }
    set track_top [dict get $comparator_track TAIL]
    set track_bottom [dict get $comparator_track NM]

    # INPUT PAIR
    # M2 M1 M1 M2 repeated, one generated device a finger. Neighbours share
    # their diffusion, so the drains of M2 (NM) fall at both ends and OUT
    # keeps the three inner drains. The strips stay on local interconnect,
    # with metal1 only where a bus lands: metal1 along the drains doubled the
    # gate to OUT coupling, which the pair's gain multiplies at INM.
    set a [comparator_geometry M1]
    set w [dict get $a w]
    set pitch [dict get $a pitch]
    set span [expr {[dict get $a l] + 2 * [dict get $a reach]}]
    set fingers [expr {2 * [dict get $a nf]}]
    set step [expr {$span + [comparator_rule diff_spacing]}]
    set pad_y [dict get $a pad]
    set bus [dict create TAIL [expr {$w / 3.0}] OUT 0.0 NM [expr {-$w / 3.0}]]
    set drain [dict create M1 OUT M2 NM]

    set pair {left_dummy right_dummy}
    set order {}
    set gates [dict create M1 {} M2 {}]
    for {set i 0} {$i < $fingers} {incr i} {
        set name [lindex {M2 M1 M1 M2} [expr {$i % 4}]]
        lappend order $name
        set finger [comparator_geometry $name]
        set x [expr {$step + $i * $pitch}]
        set contacts [expr {$name eq "M1" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        draw_mos [dict get $finger model] ${name}_$i 0 0 \
            [dict create W [dict get $finger w] L [dict get $finger l] nf 1] \
            guard 0 viagate 0 viasrc 0 viadrn 0 {*}$contacts
        lassign [comparator_diffusion_centre $cell ${name}_$i pdiff] cx cy
        comparator_shift ${name}_$i [expr {$x - $cx}] [expr {-$cy}]
        dict lappend gates $name $x
        comparator_pad $x [expr {$name eq "M1" ? -$pad_y : $pad_y}]
        lappend pair ${name}_$i
    }
    set last [expr {$step + ($fingers - 1) * $pitch}]

    # Dummies at both ends, gate, diffusion and well all on TAIL
    set dummies [list 0.0 [expr {$last + $step}]]
    foreach x $dummies side {-1 1} {
        set instance [lindex $pair [expr {$side > 0}]]
        draw_mos [dict get $a model] $instance 0 0 [dict create W $w L [dict get $a l] nf 1] \
            guard 0 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0
        lassign [comparator_diffusion_centre $cell $instance pdiff] cx cy
        comparator_shift $instance [expr {$x - $cx}] [expr {-$cy}]
        foreach strip [list [expr {$x - $pitch / 2.0}] [expr {$x + $pitch / 2.0}]] {
            comparator_mcon $strip [dict get $bus TAIL]
            comparator_via $strip [dict get $bus TAIL]
        }
        comparator_pad $x $pad_y
        set outer [expr {$x + $side * $pitch / 2.0}]
        comparator_vline m1 $outer [dict get $bus TAIL] [expr {$pad_y + 0.115}]
        comparator_hline m1 $pad_y $outer $x 0.23
    }

    # Shared diffusion strips
    set reach_x [dict create]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$step - $pitch / 2.0 + $k * $pitch}]
        if {$k == 0} {
            set net [dict get $drain [lindex $order 0]]
        } elseif {$k == $fingers} {
            set net [dict get $drain [lindex $order end]]
        } elseif {[lindex $order $k-1] eq [lindex $order $k]} {
            set net [dict get $drain [lindex $order $k]]
        } else {
            set net TAIL
        }
        comparator_mcon $x [dict get $bus $net]
        comparator_via $x [dict get $bus $net]
        dict lappend reach_x $net $x
    }

    # Pair well and its TAIL ring
    set ring_left [expr {-$span / 2.0 - 0.75}]
    set ring_right [expr {$last + $step + $span / 2.0 + 0.75}]
    set ring_y [expr {$pad_y + 0.75}]
    set_box $ring_left -$ring_y $ring_right $ring_y
    sky130::nwell_draw
    foreach x [list $ring_left $ring_right] {
        comparator_mcon $x [dict get $bus TAIL]
        comparator_via $x [dict get $bus TAIL]
    }

    # Gate bars: INM on metal1 along the bottom contacts, INP along the top
    set inm_right [expr {[tcl::mathfunc::max {*}[dict get $gates M1]] + 0.145}]
    set inp_left [tcl::mathfunc::min {*}[dict get $gates M2]]
    comparator_hline m1 [expr {-$pad_y}] $ring_left $inm_right 0.23
    comparator_hline m1 $pad_y [expr {$inp_left - 0.145}] \
        [expr {[tcl::mathfunc::max {*}[dict get $gates M2]] + 0.145}] 0.23
    comparator_via $inp_left $pad_y

    # Pair buses and their metal2 jogs into the channel. The NM jog comes
    # before the OUT jog so that the OUT track never runs beside the NM bus.
    foreach net {TAIL NM OUT} offset {1.0 1.7 2.4} {
        set x [expr {$ring_right + $offset}]
        set start [expr {$net eq "TAIL" ? $ring_left : [tcl::mathfunc::min {*}[dict get $reach_x $net]]}]
        comparator_hline m2 [dict get $bus $net] $start $x
        comparator_vline m2 $x [dict get $bus $net] [dict get $comparator_track $net] 0.2
        dict lappend comparator_track_x $net $x
    }

    # ROW HEIGHTS
    set large_v {MT MB M6}
    set large_n {M4 M3}
    set small_v {MH MU MI2 M8}
    set small_n {MC M5 MS MI1 M7}
    set well_left [expr {$ring_right + 3.3}]

    set half_v 0.0
    foreach name [concat $large_v $small_v] {
        set g [comparator_geometry $name]
        set half [expr {$name in $large_v ? [dict get $g pad] + 0.165 : [dict get $g l] / 2.0 + [dict get $g reach]}]
        set half_v [expr {max($half_v, $half)}]
    }
    set half_n 0.0
    foreach name [concat $large_n $small_n] {
        set g [comparator_geometry $name]
        set half [expr {$name in $large_n ? [dict get $g pad] + 0.165 : [dict get $g l] / 2.0 + [dict get $g reach]}]
        set half_n [expr {max($half_n, $half)}]
    }
    set row_v [expr {$track_top + 0.6 + $half_v + 0.75}]
    set row_n [expr {$track_bottom - 0.6 - $half_n - 0.75}]
    set vdd_y [expr {$row_v + $half_v + 0.75}]
    set vss_y [expr {$row_n - $half_n - 0.75}]

    # ROWS
    # From the pair outwards: the OUT column (MC, MH over M5), then the
    # mirrors, then the enable and output columns. This keeps the OUT track
    # short, which sets the delay.
    set x [expr {$well_left + 0.9}]
    set sequence {{"" MC} {MH M5} large {MU MS} {MI2 MI1} {M8 M7}}
    foreach item $sequence {
        if {$item eq "large"} {
            set right $x
            foreach names [list $large_v $large_n] row [list $row_v $row_n] rail [list $vdd_y $vss_y] \
                side {1 -1} {
                set cx $x
                foreach name $names {
                    set g [comparator_geometry $name]
                    set nf [dict get $g nf]
                    set half [expr {$nf * [dict get $g pitch] / 2.0 + [dict get $g reach]}]
                    set cx [expr {$cx + $half}]
                    comparator_device $name $name $cx $row
                    lassign [lindex [leaf_device hoist_comparator X$name] 1] d_net g_net
                    set edge [expr {$row + $side * [dict get $g w] / 2.0}]
                    set gate_y [expr {$row - $side * [dict get $g pad]}]
                    # Drains on the even strips when nf is odd, so that a
                    # single finger turns its drain towards the pair.
                    for {set k 0} {$k <= $nf} {incr k} {
                        set sx [expr {$cx + ($k - $nf / 2.0) * [dict get $g pitch]}]
                        if {($k + $nf) % 2 == 0} {
                            comparator_vline m1 $sx [expr {$edge - $side * 0.1}] $rail
                        } else {
                            comparator_drop $d_net $sx [expr {2 * $row - $edge + $side * 0.1}]
                        }
                    }
                    for {set j 0} {$j < $nf} {incr j} {
                        set gx [expr {$cx + ($j - ($nf - 1) / 2.0) * [dict get $g pitch]}]
                        comparator_pad $gx $gate_y
                        comparator_drop $g_net $gx $gate_y
                    }
                    set cx [expr {$cx + $half + 0.6}]
                }
                set right [expr {max($right, $cx)}]
            }
            set x [expr {$right + 0.6}]
            continue
        }

        # Turned devices, pfet over nfet. A column's drains meet on one
        # metal1 line; pfet gates drop on the left, nfet gates rise on the right.
        lassign $item pname name
        set cx [expr {$x + 1.1}]
        set x [expr {$x + 2.2}]
        set last_column $cx
        set g [comparator_geometry $name]
        set s [expr {[dict get $g pitch] / 2.0}]
        comparator_device $name $name $cx $row_n 1
        lassign [lindex [leaf_device hoist_comparator X$name] 1] d_net g_net s_net
        set top [expr {$row_n + $s}]
        comparator_pad [expr {$cx + [dict get $g pad]}] $row_n 1
        comparator_drop $g_net [expr {$cx + [dict get $g pad]}] $row_n
        if {$s_net eq "VSS"} {
            comparator_vline m1 $cx [expr {$row_n - $s}] $vss_y
        } else {
            set source_x $cx
            set source_y [expr {$row_n - $s}]
            comparator_via $cx $source_y
        }
        if {$pname eq ""} {
            comparator_drop $d_net $cx $top
            continue
        }
        set p [comparator_geometry $pname]
        set ps [expr {[dict get $p pitch] / 2.0}]
        comparator_device $pname $pname $cx $row_v 1
        lassign [lindex [leaf_device hoist_comparator X$pname] 1] pd_net pg_net
        if {$pd_net ne $d_net} {
            error "comparator: $pname and $name do not share a drain"
        }
        comparator_pad [expr {$cx - [dict get $p pad]}] $row_v 1
        comparator_drop $pg_net [expr {$cx - [dict get $p pad]}] $row_v
        comparator_vline m1 $cx [expr {$row_v + $ps}] $vdd_y
        comparator_vline m1 $cx [expr {$row_v - $ps}] $top
        comparator_via $cx [dict get $comparator_track $d_net]
        dict lappend comparator_track_x $d_net $cx
        set well_right [expr {$cx + [dict get $p pad] + 0.95}]
    }

    # Channel tracks over their drops
    dict for {net xs} $comparator_track_x {
        comparator_hline m2 [dict get $comparator_track $net] \
            [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    }

    # VDD well with its ring and rail
    set_box $well_left [expr {$row_v - $half_v - 0.75}] $well_right $vdd_y
    sky130::nwell_draw
    comparator_rail $vdd_y $well_left $well_right

    # SUBSTRATE GUARD RING
    set guard_left [expr {$ring_left - 1.4}]
    set guard_right [expr {max($well_right, $last_column + 1.7) + 1.4}]
    set guard_top [expr {max($vdd_y, $ring_y) + 1.4}]
    set guard_bottom [expr {min($vss_y, -$ring_y - 1.4)}]
    set_box $guard_left $guard_bottom $guard_right $guard_top
    sky130::subconn_guard_draw
    comparator_rail $guard_bottom $guard_left $guard_right

    # PORTS
    # Port shapes run to the edges; then the cell moves to the origin.
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    set vdd_x [expr {($well_left + $well_right) / 2.0}]
    set ports [dict create \
        INP [list m2 $x1 [expr {$pad_y - 0.1}] [expr {$x1 + 1.0}] [expr {$pad_y + 0.1}]] \
        INM [list m1 $x1 [expr {-$pad_y - 0.115}] [expr {$x1 + 1.0}] [expr {-$pad_y + 0.115}]] \
        EN [list m2 [expr {$x2 - 1.0}] [expr {[dict get $comparator_track EN] - 0.1}] \
            $x2 [expr {[dict get $comparator_track EN] + 0.1}]] \
        IBIAS [list m2 [expr {$source_x - 0.16}] $y1 [expr {$source_x + 0.16}] [expr {$y1 + 1.0}]] \
        CMP [list m2 [expr {$x2 - 1.0}] [expr {[dict get $comparator_track CMP] - 0.1}] \
            $x2 [expr {[dict get $comparator_track CMP] + 0.1}]] \
        VDD [list m1 [expr {$vdd_x - 0.5}] [expr {$y2 - 1.0}] [expr {$vdd_x + 0.5}] $y2] \
        VSS [list m1 [expr {$guard_left + 1.0}] $y1 [expr {$guard_left + 3.0}] [expr {$y1 + 0.4}]]]
    comparator_hline m2 $pad_y $x1 $inp_left
    foreach net {EN CMP} {
        comparator_hline m2 [dict get $comparator_track $net] \
            [tcl::mathfunc::max {*}[dict get $comparator_track_x $net]] $x2
    }
    comparator_hline m1 [expr {-$pad_y}] $x1 $ring_left 0.23
    comparator_vline m2 $source_x $y1 $source_y 0.32
    comparator_vline m1 $vdd_x $vdd_y $y2 1.0

    # Selecting an area takes paint and labels but not the devices here.
    select top cell
    select clear
    select area
    comparator_shift "" [expr {-$x1}] [expr {-$y1}]
    foreach instance [concat $pair $large_v $large_n $small_v $small_n] {
        comparator_shift $instance [expr {-$x1}] [expr {-$y1}]
    }
    select clear
    dict for {name shape} $ports {
        lassign $shape layer p1 p2 p3 p4
        port_label $name $layer [expr {$p1 - $x1}] [expr {$p2 - $y1}] [expr {$p3 - $x1}] [expr {$p4 - $y1}]
    }
    select top cell
    puts "hoist_comparator: [lmap value [box values] {expr {$value / 200.0}}]"
}

# TOP LEVEL

# A port's label box in a cell, from the cell's lower left corner.
proc core_cell_port {cell name} {
    load $cell
    select top cell
    lassign [box values] cx cy
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [lmap value [list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]] \
        {expr {$value / 200.0}}]
}

# The same box where an instance of the cell is placed.
proc core_port {instance cell name} {
    global core_ports
    if {![info exists core_ports($cell,$name)]} {
        set core_ports($cell,$name) [core_cell_port $cell $name]
        load hoist_core
    }
    lassign [instance_box $instance] x y
    lassign $core_ports($cell,$name) x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc core_centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc core_place {instance cell x y} {
    set_box 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    move to [um $x]i [um $y]i
    select clear
    return [instance_box $instance]
}

# Wire of a given width along x or y, centred on the line.
proc core_hline {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc core_vline {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc core_pin {name layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    port_label $name $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw_hoist_core {} {
    cellname create hoist_core
    load hoist_core
    set gap 4.0    ;# between the sensing group and the comparator, for MID and SENSE
    set rail -2.25 ;# VSS rail on met3 below the parts

    # PLACEMENT
    # The comparator's INM lines up with the sensing group's SENSE, so that
    # SENSE crosses the gap in one straight met2 strap.
    lassign [core_place xsense hoist_sense 0 0] sx1 sy1 sx2 sy2
    lassign [core_centre [core_port xsense hoist_sense SENSE]] - sense_y
    set inm [core_cell_port hoist_comparator INM]
    load hoist_core
    set cy [expr {$sense_y - ([lindex $inm 1] + [lindex $inm 3]) / 2.0}]
    lassign [core_place xcomparator hoist_comparator [expr {$sx2 + $gap}] $cy] cx1 cy1 cx2 cy2
    set dx [expr {$sx2 + 2.0}]
    set dy [expr {max($sy2, $cy2) + 2.0}]
    lassign [core_place xdivider hoist_divider $dx $dy] dx1 dy1 dx2 dy2

    # SENSE
    lassign [core_port xcomparator hoist_comparator INM] a1 b1 a2 b2
    core_hline m2 $sense_y $sx2 [expr {$a1 + 0.6}]
    via_stack [expr {$a1 + 0.6}] $sense_y 1 2
    core_pin SENSE m2 [expr {$sx2 + 0.5}] $sense_y

    # MID
    # Down the gap on met3 from the divider's tap lane to the comparator's INP.
    set mid_x [expr {$sx2 + 1.0}]
    lassign [core_port xdivider hoist_divider MID] a1 b1 a2 b2
    set lane_y [expr {($b1 + $b2) / 2.0}]
    core_hline m2 $lane_y [expr {$mid_x - 0.25}] [expr {$a1 + 0.3}] [expr {$b2 - $b1}]
    via_stack $mid_x $lane_y 2 3
    lassign [core_centre [core_port xcomparator hoist_comparator INP]] inp_x inp_y
    core_vline m3 $mid_x $inp_y $lane_y 0.4
    via_stack $mid_x $inp_y 2 3
    core_hline m2 $inp_y $mid_x $inp_x 0.2
    core_pin MID m2 [expr {$mid_x + 1.2}] $inp_y 0.2

    # VREF
    # Up from the sensing group's top edge and across to the divider's top end.
    lassign [core_port xsense hoist_sense VREF] a1 b1 a2 b2
    set vref_x [expr {($a1 + $a2) / 2.0}]
    lassign [core_port xdivider hoist_divider VREF] c1 c2 c3 c4
    set vref_y [expr {($c2 + $c4) / 2.0}]
    core_vline m2 $vref_x $sy2 [expr {$vref_y + 0.15}] [expr {$a2 - $a1}]
    core_hline m1 $vref_y [expr {$sx2 + 0.4}] [expr {$c1 + 0.3}] [expr {$c4 - $c2}]
    core_hline m2 $vref_y $vref_x [expr {$sx2 + 0.4}]
    via_stack [expr {$sx2 + 0.4}] $vref_y 1 2
    core_pin VREF m2 $vref_x [expr {$sy2 + 1.0}] [expr {$a2 - $a1}]

    # PRE_N
    lassign [core_port xsense hoist_sense PRE_N] a1 b1 a2 b2
    set pre_x [expr {($a1 + $a2) / 2.0}]
    core_vline m2 $pre_x $sy2 [expr {$vref_y + 2.0}] [expr {$a2 - $a1}]
    core_pin PRE_N m2 $pre_x [expr {$vref_y + 1.7}] [expr {$a2 - $a1}]

    # EN
    # Out of the comparator's right side and over to the divider's east edge on met3.
    lassign [core_centre [core_port xcomparator hoist_comparator EN]] - en_y
    set en_x [expr {$cx2 + 2.0}]
    core_hline m2 $en_y [expr {$cx2 - 0.5}] $en_x 0.2
    via_stack $en_x $en_y 2 3
    lassign [core_centre [core_port xdivider hoist_divider EN]] - divider_en_y
    set drop_x [expr {$dx2 + 1.0}]
    core_hline m1 $divider_en_y [expr {$dx2 - 0.3}] $drop_x 0.35
    via_stack $drop_x $divider_en_y 1 3
    core_vline m3 $en_x $en_y [expr {$divider_en_y + 0.2}] 0.4
    core_hline m3 $divider_en_y $drop_x [expr {$en_x + 0.2}] 0.4
    core_pin EN m2 [expr {$cx2 + 1.0}] $en_y 0.2

    # CMP
    lassign [core_centre [core_port xcomparator hoist_comparator CMP]] - cmp_y
    core_hline m2 $cmp_y [expr {$cx2 - 0.5}] [expr {$cx2 + 4.0}] 0.2
    core_pin CMP m2 [expr {$cx2 + 3.5}] $cmp_y 0.2

    # IBIAS
    lassign [core_centre [core_port xcomparator hoist_comparator IBIAS]] ibias_x -
    core_vline m2 $ibias_x [expr {$cy1 + 0.5}] [expr {$rail - 2.0}] 0.32
    core_pin IBIAS m2 $ibias_x [expr {$rail - 1.7}] 0.32

    # VSS
    # A met3 rail under the parts takes the three VSS ports.
    set right [expr {$cx2 + 4.0}]
    core_hline m3 $rail $sx1 $right 1.0
    lassign [core_centre [core_port xsense hoist_sense VSS]] x -
    core_vline m2 $x $sy1 $rail 0.5
    via_stack $x $rail 2 3
    lassign [core_port xcomparator hoist_comparator VSS] a1 b1 a2 b2
    core_vline m1 [expr {($a1 + $a2) / 2.0}] [expr {$b1 + 0.2}] $rail [expr {$a2 - $a1}]
    via_stack [expr {($a1 + $a2) / 2.0}] $rail 1 3
    lassign [core_centre [core_port xdivider hoist_divider VSS]] x y
    core_vline m1 $x [expr {$dy1 + 0.2}] [expr {$dy1 - 1.0}] 0.4
    via_stack $x [expr {$dy1 - 0.8}] 1 3
    core_vline m3 $x [expr {$dy1 - 0.8}] $rail 0.4
    core_pin VSS m3 [expr {$sx1 + 1.0}] $rail 0.8

    # VDD
    # From the comparator's top edge on met4 to the sensing group's well ring.
    lassign [core_centre [core_port xcomparator hoist_comparator VDD]] x -
    set vdd_y [expr {$cy2 + 0.9}]
    core_vline m1 $x [expr {$cy2 - 0.3}] $vdd_y 0.4
    via_stack $x $vdd_y 1 4
    lassign [core_centre [core_port xsense hoist_sense VDD]] - ring_y
    set left [expr {$sx1 - 3.0}]
    core_hline m4 $vdd_y $left $x 0.6
    via_stack $left $vdd_y 3 4
    core_vline m3 $left $ring_y $vdd_y 0.4
    via_stack $left $ring_y 1 3
    core_hline m1 $ring_y [expr {$left - 0.5}] [expr {$sx1 + 0.3}] 0.5
    core_pin VDD m1 [expr {$left - 0.2}] $ring_y 0.4

    # SHIELD
    # The sensing group's plate carries on over the SENSE strap and the comparator.
    paint_box m5 $sx1 $sy1 $cx2 [expr {max($sy2, $cy2)}]
}

# BUILD
foreach cell {hoist_array hoist_switch hoist_cap hoist_sense hoist_divider hoist_comparator} {
    draw_$cell
}
draw_hoist_core
write_cell hoist_core
quit -noprompt
