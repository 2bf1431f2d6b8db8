# caparray_cds with the metal3 link from the inner dummy at row 3, column 1 to the ring cut
box values 4.5um 34.86um 5.5um 37.26um
erase m3
