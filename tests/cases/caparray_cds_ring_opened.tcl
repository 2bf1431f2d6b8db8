# caparray_cds from $env(SOURCE_GDS) with the bottom-row metal3 links left of column 3 and right of column 5 cut
crashbackups stop
if {[catch {
    drc off
    gds read $env(SOURCE_GDS)
    load caparray_cds
    box values 24.5um -1.2um 25.5um 1.2um
    erase m3
    box values 54.5um -1.2um 55.5um 1.2um
    erase m3
    select top cell
    gds write caparray_cds.gds
} message]} {
    puts stderr "case: $message"
    exit 1
}
quit -noprompt
