# Centroid fixture: three 6.92 um units, group a at (0, 0) and (30, 0), group b at (10, 12)
crashbackups stop
if {[catch {
    drc off
    snap internal
    load centroid_fixture -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 6.92 l 6.92 nx 1 ny 1
    set unit [instance list celldef unit]
    select cell unit
    delete

    foreach {name x y} {a0 0 0 a1 30 0 b0 10 12} {
        box position ${x}um ${y}um
        getcell $unit child 0 0
        identify $name
        select clear
    }

    # group a: top plates joined on metal4 above, bottom plates on metal3 below
    foreach x {0 30} {
        box values [expr {$x - 1}]um 3um [expr {$x + 1}]um 20um
        paint m4
        box values [expr {$x - 1}]um -12um [expr {$x + 1}]um -3um
        paint m3
    }
    box values -1um 18um 31um 20um
    paint m4
    label a_top c m4
    box values -1um -12um 31um -10um
    paint m3
    label a_bot c m3

    select top cell
    gds write centroid_fixture.gds
} message]} {
    puts stderr "case: $message"
    exit 1
}
quit -noprompt
