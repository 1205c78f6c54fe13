# The primitive library: one proc a file, all in namespace bricks, loaded in a fixed order.
namespace eval bricks {
    variable libdir [file dirname [file normalize [info script]]]
    # Metal2 rails of every primitive: wider than a via1 pad (via.1a + 2 x m2.4 = 0.26) to keep
    # their resistance low, m2.2 and more apart.
    variable rail_width 0.30
    variable rail_pitch 0.50
}
foreach f {
    rules number ongrid rect via portlabel netlabel netlist write_text check_mos read_options
    centroid_pattern pattern_units pattern_text mosrow_plan mosrow gate_connector rail_link
    guardring device_ring rail_ports tapstrip mirror_devices mirror_params mirror_netlist mirror
    diffpair_params diffpair_pattern diffpair_units diffpair_netlist diffpair
    resarray_params resarray_netlist resarray guarded
    mimarray_pattern mimarray_params mimarray_netlist mimarray
    switchrow_params switchrow_netlist switchrow
    ladder_params ladder_netlist ladder
    read_sweep build_cell
} {
    source [file join $bricks::libdir $f.tcl]
}
unset f
package provide bricks 0.1
