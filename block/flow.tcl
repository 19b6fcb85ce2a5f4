set platform $::env(PLATFORM_DIR)
set out $::env(BLOCK_OUT)
set design $::env(BLOCK_DESIGN)

foreach lef $::env(BLOCK_LEF) {
    read_lef $lef
}
read_verilog block/$design.v
link_design $design

# rows: per row, instance and master pairs from left to right; bias_nets: the VBIAS net of each row
source block/$design.tcl

# FLOORPLAN
# One strap pitch of margin each side and one row height above and below, for the pins and straps.
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set row_height [expr {double([[[ord::get_db] findMaster [lindex $rows 0 1]] getHeight]) / $dbu}]
set margin_x 15.36
set margin_y $row_height
set widest 0
foreach row $rows {
    set length 0
    foreach {inst master} $row {
        set length [expr {$length + [[[ord::get_db] findMaster $master] getWidth]}]
    }
    set widest [expr {max($widest, $length)}]
}
set core_width [expr {double($widest) / $dbu}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {[llength $rows] * $row_height + 2 * $margin_y}]
initialize_floorplan -site CMLSite -die_area "0 0 $die_width $die_height" \
    -core_area "$margin_x $margin_y [expr {$die_width - $margin_x}] [expr {$die_height - $margin_y}]"
source $platform/make_tracks.tcl

# PLACEMENT
# Cells abut, so that each row's VBIAS and VDD tracks run through; the second row is flipped to share VCC.
set row_ends {}
set y $margin_y
set orient R0
foreach row $rows {
    set x $margin_x
    foreach {inst master} $row {
        place_inst -name $inst -location "$x $y" -orientation $orient -status FIRM
        set x [expr {$x + double([[[ord::get_db] findMaster $master] getWidth]) / $dbu}]
    }
    lappend row_ends $x
    set y [expr {$y + $row_height}]
    set orient MX
}

# SUPPLY AND BIAS NETS
# Each row's VBIAS is a special net joined by abutment alone, so the router leaves it and avoids its track.
set block [ord::get_db_block]
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net VDD -pin_pattern {^VDD$}
foreach row $rows name $bias_nets {
    set insts [join [dict keys $row] |]
    add_global_connection -net $name -inst_pattern "^($insts)\$" -pin_pattern {^VBIAS$}
}
global_connect
foreach name $bias_nets {
    set net [$block findNet $name]
    $net setSpecial
    $net setSigType ANALOG
}

# POWER GRID
set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name grid -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid grid -layer Metal1 -width 1.0 -followpins -nets {VCC VEE}
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch 15.36 -offset 7.68 -nets {VCC VEE}
add_pdn_stripe -grid grid -layer Metal5 -width 2.0 -pitch 15.12 -offset 3.0 -nets {VCC VEE}
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen

# VDD
# The detailed router does not route a power pin and pdngen reaches no Metal3 track, so the VDD track of the row
# that holds CML2CMOS_X1, as its LEF pin gives it, is drawn on to the right edge as special wiring, with the
# block's VDD pin at its end.
set vdd_row [lsearch -regexp $rows {CML2CMOS_X1}]
set converter [[ord::get_db] findMaster CML2CMOS_X1]
foreach mpin [[$converter findMTerm VDD] getMPins] {
    foreach box [$mpin getGeometry] {
        if {[[$box getTechLayer] getName] eq "Metal3"} {
            set pin_low [$box yMin]
            set pin_high [$box yMax]
        }
    }
}
set row_y [expr {round(($margin_y + $vdd_row * $row_height) * $dbu)}]
if {$vdd_row % 2} {
    set track_low [expr {$row_y + [$converter getHeight] - $pin_high}]
    set track_high [expr {$row_y + [$converter getHeight] - $pin_low}]
} else {
    set track_low [expr {$row_y + $pin_low}]
    set track_high [expr {$row_y + $pin_high}]
}
set metal3 [[ord::get_db_tech] findLayer Metal3]
set vdd [$block findNet VDD]
$vdd setSpecial
$vdd setSigType POWER
set wire [odb::dbSWire_create $vdd ROUTED]
odb::dbSBox_create $wire $metal3 [expr {round([lindex $row_ends $vdd_row] * $dbu)}] $track_low \
    [expr {round($die_width * $dbu)}] $track_high STRIPE
set bterm [odb::dbBTerm_create $vdd VDD]
$bterm setIoType INOUT
$bterm setSigType POWER
set bpin [odb::dbBPin_create $bterm]
odb::dbBox_create $bpin $metal3 [expr {round(($die_width - 2.0) * $dbu)}] $track_low \
    [expr {round($die_width * $dbu)}] $track_high
$bpin setPlacementStatus FIRM

# PINS AND ROUTING
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal5
global_route
set_thread_count $::env(BLOCK_THREADS)
detailed_route -output_drc $out/$design.drc.rpt
if {[detailed_route_num_drvs] > 0} {
    error "detailed routing left [detailed_route_num_drvs] violations (see $out/$design.drc.rpt)"
}
write_def $out/$design.def
write_db $out/$design.odb
