# pin access of one cell in one row orientation, run by checks/access.tcl;
# the lines for the driver start with otkeep-access

proc access_stop {message} {
    puts "otkeep-access error: $message"
    exit 1
}

foreach name {PDK_ROOT OTKEEP_ACCESS_CELL OTKEEP_ACCESS_LEF OTKEEP_ACCESS_ORIENT OTKEEP_ACCESS_DANGLING} {
    if {![info exists ::env($name)]} {
        access_stop "$name is not set"
    }
}
set cell $::env(OTKEEP_ACCESS_CELL)
set orient_name $::env(OTKEEP_ACCESS_ORIENT)
set dangling $::env(OTKEEP_ACCESS_DANGLING)
if {![dict exists {N R0 FS MX} $orient_name]} {
    access_stop "orientation '$orient_name' is not N or FS"
}
set orient [dict get {N R0 FS MX} $orient_name]

# kit and cell views
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
read_lef [file join $kit techlef sky130_fd_sc_hd__nom.tlef]
read_lef [file join $kit lef sky130_fd_sc_hd.lef]
read_lef $::env(OTKEEP_ACCESS_LEF)

set db [ord::get_db]
set master [$db findMaster $cell]
if {$master eq "NULL"} {
    access_stop "$::env(OTKEEP_ACCESS_LEF) has no macro $cell"
}
set site [$master getSite]
if {$site eq "NULL" || [$site getName] ne "unithd" || [$master getHeight] != 2720} {
    access_stop "$cell is not a cell of the 2.72 um unithd row"
}

set signals {}
foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
        lappend signals [$mterm getName]
    }
}
set signals [lsort $signals]
foreach pin $dangling {
    if {$pin ni $signals} {
        access_stop "$cell has no signal pin $pin to leave unconnected"
    }
}
foreach pin $signals {
    puts "otkeep-access signal $pin"
}

# one row of three row heights of die, kit cells abutted on both sides
set left [$db findMaster sky130_fd_sc_hd__inv_1]
set right [$db findMaster sky130_fd_sc_hd__nand2_1]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip access]
$block setDefUnits 1000
set width [expr {[$left getWidth] + [$master getWidth] + [$right getWidth]}]
set margin [expr {4 * [$site getWidth]}]
$block setDieArea [odb::new_Rect 0 0 [expr {$width + 2 * $margin}] [expr {3 * 2720}]]
odb::dbRow_create $block row $site 0 2720 $orient HORIZONTAL \
    [expr {($width + 2 * $margin) / [$site getWidth]}] [$site getWidth]

set x $margin
foreach name {left dut right} part [list $left $master $right] {
    set inst [odb::dbInst_create $block $part $name]
    $inst setOrient $orient
    $inst setLocation $x 2720
    $inst setPlacementStatus PLACED
    set x [expr {$x + [$part getWidth]}]

    # pin access skips pins without a net
    foreach iterm [$inst getITerms] {
        set pin [[$iterm getMTerm] getName]
        if {[$iterm getSigType] in {POWER GROUND} || ($name eq "dut" && $pin in $dangling)} {
            continue
        }
        $iterm connect [odb::dbNet_create $block $name.$pin]
    }
}

# the kit's tech LEF gives the same pitches and offsets as the ORFS platform
foreach layer [[$db getTech] getLayers] {
    if {[$layer getType] eq "ROUTING"} {
        make_tracks [$layer getName]
    }
}

# signal layers met1 to met5, as in the ORFS sky130hd platform
set_routing_layers -signal met1-met5

if {[catch {pin_access} message]} {
    access_stop "pin_access stopped: $message"
}
set dut [$block findInst dut]
if {[$dut getPinAccessIdx] < 0} {
    access_stop "pin_access left dut without access points"
}

# access points of the cell's pins; dut is its one instance
set counts [dict create]
foreach pin $signals {
    dict set counts $pin 0
}
foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin eq "NULL"} {
        continue
    }
    set mterm [$mpin getMTerm]
    if {[[$mterm getMaster] getName] eq $cell && [dict exists $counts [$mterm getName]]} {
        dict incr counts [$mterm getName]
    }
}
foreach pin $signals {
    if {$pin ni $dangling} {
        puts "otkeep-access count $pin [dict get $counts $pin]"
    }
}
puts "otkeep-access done $cell $orient_name"
