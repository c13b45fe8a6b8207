# LNA core from a sizing file

# Read the sizing of the core and draw it
# Drawing the core is not built yet, so the command stops after the sizing
# file has been read and checked rather than leave an empty cell behind.
proc ::lew::block {args} {
    set command lew::block
    set table {
        -kit  {kit}
        -from {file}
    }
    if {[wants_help $args] || [wants_help [lrange $args 1 end]]} {
        puts "usage: lew::block NAME -kit KIT -from SIZING_FILE"
        return [help $command $table {-from {a sizing file of the kit, such as sizing/lna_sky130.tcl}}]
    }
    set args [lassign $args name]
    set options [options $command $table $args]
    dict with options {}
    check_name $command NAME $name
    read_sizing ${-from} ${-kit}
    error "$command: ${-from} was read, but drawing the core is not built yet (signoff/pending lewrfcells:primitive:block)"
}
