# Gallery layout build

# Read the kit and the output folder from the environment
set kit $env(LEW_KIT)
set out $env(LEW_BUILD)
lappend auto_path [file normalize lew]
package require lew

# Draw every gallery cell and write its views
source [file join layout gallery_$kit.tcl]
file mkdir [file join $out mag] [file join $out gds] [file join $out lef]
set failed 0
foreach {cell device ring} $gallery {
    puts "layout: $cell"
    if {[catch {
        lew::rfmos -kit $gallery_kit {*}$device -name ${cell}_device
        lew::ring -kit $gallery_kit {*}$ring -around ${cell}_device -name $cell
        load $cell
        gds write [file join $out gds $cell]
        lef write [file join $out lef $cell]
        set here [pwd]
        cd [file join $out mag]
        foreach name [list ${cell}_device $cell] {
            load $name
            save $name
        }
        cd $here
    } message]} {
        puts stderr "layout: $cell failed: $message\n$::errorInfo"
        set failed 1
        break
    }
}
if {$failed} {
    exit 1
}
puts "layout: [expr {[llength $gallery] / 3}] cells written to $out"
quit -noprompt
