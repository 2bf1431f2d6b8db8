# caparray_cds from $env(SOURCE_GDS) with the ring dummy at row 0, column 4 deleted
crashbackups stop
if {[catch {
    drc off
    gds read $env(SOURCE_GDS)
    load caparray_cds
    select cell u_0_4
    delete
    select top cell
    gds write caparray_cds.gds
} message]} {
    puts stderr "case: $message"
    exit 1
}
quit -noprompt
