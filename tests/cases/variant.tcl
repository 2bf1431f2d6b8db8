# A built cell from $env(SOURCE_GDS), edited by the case in $env(EDIT), written as $env(CELL).gds
crashbackups stop
if {[catch {
    drc off
    gds read $env(SOURCE_GDS)
    load $env(CELL)
    source $env(EDIT)
    select top cell
    gds write $env(CELL).gds
} message]} {
    puts stderr "case: $message"
    exit 1
}
quit -noprompt
