# caparray_cds_ring with every unit of the array deleted, the guard rings and wiring left
for {set row 0} {$row < 7} {incr row} {
    for {set col 0} {$col < 9} {incr col} {
        select cell u_${row}_${col}
        delete
    }
}
