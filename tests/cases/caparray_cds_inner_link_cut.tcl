# caparray_cds from $env(SOURCE_GDS) with the metal3 link from the inner dummy at row 3, column 1 to the ring cut
crashbackups stop
if {[catch {
    drc off
    gds read $env(SOURCE_GDS)
    load caparray_cds
    box values 4.5um 34.86um 5.5um 37.26um
    erase m3
    select top cell
    gds write caparray_cds.gds
} message]} {
    puts stderr "case: $message"
    exit 1
}
quit -noprompt
