# Device cells from the kit generators

# Read the job list
if {![info exists env(LLASIZE_CELL_JOBS)]} {
    puts stderr "draw_devices.tcl: LLASIZE_CELL_JOBS is not set"
    quit -noprompt
}
source $env(LLASIZE_CELL_JOBS)

# Draw each cell and write its GDS
set drawn 0
foreach job $jobs {
    lassign $job cell draw defaults parameters
    load $cell
    box values 0 0 0 0
    set merged [dict merge [$defaults] $parameters]
    $draw $merged
    select top cell
    gds write [file join $output_folder $cell.gds]
    incr drawn
    puts stdout "drew $cell"
}

puts stdout "draw_devices.tcl: $drawn cells"
quit -noprompt
