# Package index for lew
package ifneeded lew 0.1 [list source [file join $dir lew.tcl]]
