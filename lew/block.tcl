# LNA core from a sizing file

# Read the sizing of the core and draw it
# The drawing of the core waits for the stack, mirror, decap and res
# primitives, so the command stops after the sizing file has been read and
# checked rather than leave an empty cell behind.
proc ::lew::block {name args} {
    set command lew::block
    set table {
        -kit  {kit {}}
        -from {file {}}
    }
    set options [options $command $table $args]
    dict with options {}
    check_name $command NAME $name
    read_sizing ${-from} ${-kit}
    error "$command: ${-from} was read, but drawing the core is not built yet (signoff/pending lewrfcells:primitive:block)"
}
