# caparray_cds from $env(SOURCE_GDS) with the metal3 link between the bottom-row dummies of columns 3 and 4 cut
crashbackups stop
if {[catch {
    drc off
    gds read $env(SOURCE_GDS)
    load caparray_cds
    box values 34.5um -1.2um 35.5um 1.2um
    erase m3
    select top cell
    gds write caparray_cds.gds
} message]} {
    puts stderr "case: $message"
    exit 1
}
quit -noprompt
