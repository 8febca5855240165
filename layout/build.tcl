# batch entry: draw the leaf named by CELL, and stop with its Tcl trace if the script fails
if {[catch {source [file join layout $::env(CELL).tcl]}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
