# caparray_cds with the ring dummy at row 0, column 4 deleted
select cell u_0_4
delete
