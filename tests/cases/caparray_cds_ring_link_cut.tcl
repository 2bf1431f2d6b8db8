# caparray_cds with the metal3 link between the bottom-row dummies of columns 3 and 4 cut
box values 34.5um -1.2um 35.5um 1.2um
erase m3
