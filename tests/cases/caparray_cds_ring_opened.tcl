# caparray_cds with the bottom-row metal3 links left of column 3 and right of column 5 cut
box values 24.5um -1.2um 25.5um 1.2um
erase m3
box values 54.5um -1.2um 55.5um 1.2um
erase m3
